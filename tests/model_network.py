# ------------------------------------------------------------------
# model_network.py: typed-in model parameters for the model tests
# ------------------------------------------------------------------

import math

import model_fit

STAGES = model_fit.STAGES
PHASES = model_fit.PHASES


def ideal(stages, frequency, step=0.5e-9, settle=10, window=2, fhp=1.0, rout=1e-3, band=1):
    """Symmetric network of (R, C) stages with ideal drive, no banks and no
    parasitics; missing stages pass through (r tiny, c zero)."""
    stages = list(stages) + [(1e-3, 0.0)] * (STAGES - len(stages))
    nothing = {(s + 1, p): 0.0 for s in range(STAGES) for p in range(PHASES)}
    return {
        "band": band, "step": step, "freq": frequency, "settle": settle, "window": window,
        "r": {(s + 1, p): stages[s][0] for s in range(STAGES) for p in range(PHASES)},
        "c": {(s + 1, p): stages[s][1] for s in range(STAGES) for p in range(PHASES)},
        "cb": dict(nothing), "ron": dict(nothing), "roff": dict(nothing), "rhold": dict(nothing),
        "cg": {}, "cc": {},
        "rout": {p: rout for p in range(PHASES)},
        "gbuf": {0: 1.0, 1: 1.0},
        "fhp": {0: fhp, 1: fhp},
        "cin": {p: 0.0 for p in range(PHASES)},
        "gout": {0: 1.0, 1: 1.0},
    }


def network(params):
    result = model_fit.Network()
    for name in ("band", "step", "freq", "settle", "window"):
        setattr(result, name, params[name])
    for name in ("r", "c", "cb", "ron", "roff", "rhold"):
        table = getattr(result, name)
        for (stage, phase), value in params[name].items():
            table[stage - 1, phase] = value
    for node, value in params["cg"].items():
        result.cg[node] = value
    for (a, b), value in params["cc"].items():
        result.add_cc(a, b, value)
    for name in ("rout", "gbuf", "fhp", "cin", "gout"):
        table = getattr(result, name)
        for index, value in params[name].items():
            table[index] = value
    return result


def lines(params):
    return model_fit.parameter_lines(network(params))


def write(path, params):
    model_fit.write_parameters(path, network(params))
    return path


def phasors(params, warped=True):
    """t11, t21, t12, t22 at the tone. warped: at the frequency that the
    trapezoidal step maps the tone to, which the model must reproduce."""
    frequency = params["freq"]
    if warped:
        frequency = math.tan(math.pi * frequency * params["step"]) / (math.pi * params["step"])
    response = model_fit.model_response(network(params), [frequency])
    return {name: complex(value[0]) for name, value in zip(("t11", "t21", "t12", "t22"), response)}
