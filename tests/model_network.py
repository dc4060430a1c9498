# ------------------------------------------------------------------
# model_network.py: model parameter files and their AC solution
# ------------------------------------------------------------------

import math

import numpy as np

STAGES = 3
PHASES = 4
NODES  = 17
OUTPUT = 12

SCALARS = ("step", "freq", "settle", "window")


def ideal(stages, frequency, step=0.5e-9, settle=10, window=2, fhp=1.0, rout=1e-3):
    """Symmetric network of (R, C) stages with ideal drive and no parasitics;
    missing stages pass through (r tiny, c zero)."""
    stages = list(stages) + [(1e-3, 0.0)] * (STAGES - len(stages))
    return {
        "step": step, "freq": frequency, "settle": settle, "window": window,
        "r": {(s + 1, p): stages[s][0] for s in range(STAGES) for p in range(PHASES)},
        "c": {(s + 1, p): stages[s][1] for s in range(STAGES) for p in range(PHASES)},
        "cg": {}, "cc": {},
        "rout": {p: rout for p in range(PHASES)},
        "gbuf": {0: 1.0, 1: 1.0},
        "fhp": {0: fhp, 1: fhp},
        "cin": {p: 0.0 for p in range(PHASES)},
        "gout": {0: 1.0, 1: 1.0},
    }


def lines(params):
    text = [f"{name} 0 0 {params[name]:.12e}" for name in SCALARS]
    for name in ("r", "c", "cc"):
        text += [f"{name} {i} {j} {value:.12e}" for (i, j), value in sorted(params[name].items())]
    for name in ("cg", "rout", "gbuf", "fhp", "cin", "gout"):
        text += [f"{name} {i} 0 {value:.12e}" for i, value in sorted(params[name].items())]
    return text


def write(path, params):
    path.write_text("\n".join(lines(params)) + "\n")
    return path


# ------------------------------------------------------------------
# AC solution
# ------------------------------------------------------------------

def node_matrices(params):
    g = np.zeros((NODES, NODES))
    c = np.zeros((NODES, NODES))

    def stamp(matrix, a, b, value):
        matrix[a, a] += value
        if b is not None:
            matrix[b, b] += value
            matrix[a, b] -= value
            matrix[b, a] -= value

    for s in range(1, STAGES + 1):
        for p in range(PHASES):
            stamp(g, 4 * (s - 1) + p, 4 * s + p, 1 / params["r"][s, p])
            stamp(c, 4 * (s - 1) + (p + 3) % 4, 4 * s + p, params["c"][s, p])
    for node, value in params["cg"].items():
        stamp(c, node, None, value)
    for (a, b), value in params["cc"].items():
        stamp(c, a, b, value)
    for p in range(PHASES):
        stamp(g, p, None, 1 / params["rout"][p])
        stamp(c, OUTPUT + p, None, params["cin"][p])
    return g, c


def phasors(params, warped=True):
    """t11, t21, t12, t22 at the tone. warped: at the frequency that the
    trapezoidal step maps the tone to, which the model must reproduce."""
    omega = 2 * math.pi * params["freq"]
    step = params["step"]
    s = 2j / step * math.tan(omega * step / 2) if warped else 1j * omega
    g, c = node_matrices(params)
    admittance = g + s * c
    for node in range(NODES):
        if admittance[node, node] == 0:
            admittance[node, node] = 1.0

    result = {}
    for port in (0, 1):
        high_pass = s / (s + 2 * math.pi * params["fhp"][port])
        emf = params["gbuf"][port] / 2 * high_pass
        current = np.zeros(NODES, dtype=complex)
        current[port] = emf / params["rout"][port]
        current[port + 2] = -emf / params["rout"][port + 2]
        v = np.linalg.solve(admittance, current)
        result[f"t1{port + 1}"] = params["gout"][0] * (v[OUTPUT] - v[OUTPUT + 2])
        result[f"t2{port + 1}"] = params["gout"][1] * (v[OUTPUT + 1] - v[OUTPUT + 3])
    return result
