# ------------------------------------------------------------------
# test_model.py: real-number model in Verilator and Icarus
# ------------------------------------------------------------------

import importlib.util
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import model_network
import superposition

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

NONIDEAL = CASES / "model_nonideal.txt"
ROTATED  = CASES / "model_capacitor_rotated.patch"


# The runner is loaded from its file without writing bytecode beside
# it, so the source tree stays clean; a patched copy loads the same way.
def load_runner(folder, name):
    spec = importlib.util.spec_from_file_location(name, folder / "simulate.py")
    module = importlib.util.module_from_spec(spec)
    writes = sys.dont_write_bytecode
    sys.dont_write_bytecode = True
    try:
        spec.loader.exec_module(module)
    finally:
        sys.dont_write_bytecode = writes
    return module


simulate = load_runner(ROOT / "model", "simulate")


@pytest.fixture(scope="session")
def model(tmp_path_factory):
    folders = {}

    def folder(simulator):
        if simulator not in folders:
            folders[simulator] = tmp_path_factory.mktemp(simulator)
            simulate.build(simulator, folders[simulator])
        return folders[simulator]

    return folder


def runner(module, folder, simulator, scratch):
    count = [0]

    def run(params):
        count[0] += 1
        path = model_network.write(scratch / f"params_{count[0]}.txt", params)
        phasors, _ = module.run(simulator, path, folder)
        return phasors

    return run


def sequences(phasors):
    return superposition.sequences(phasors["t11"], phasors["t21"], phasors["t12"], phasors["t22"])


def rejection(phasors):
    wanted, image = sequences(phasors)
    return [float(superposition.rejection_db(wanted[port], image[port])) for port in (0, 1)]


def product_rejection_db(stages, omega):
    image = np.prod([(1 - omega * r * c) / (1 + omega * r * c) for r, c in stages])
    return -20 * math.log10(abs(image))


def read_params(path):
    params = {name: {} for name in ("r", "c", "cg", "cc", "rout", "gbuf", "fhp", "cin", "gout")}
    for line in path.read_text().splitlines():
        name, first, second, value = line.split()
        if name in model_network.SCALARS:
            params[name] = float(value)
        elif name in ("r", "c", "cc"):
            params[name][int(first), int(second)] = float(value)
        else:
            params[name][int(first)] = float(value)
    return params


# ------------------------------------------------------------------
# One ideal stage
# ------------------------------------------------------------------

IDEAL_R    = 3.2e3
IDEAL_NULL = 10e6
IDEAL_C    = 1 / (2 * math.pi * IDEAL_NULL * IDEAL_R)


# Stage 1 alone with ideal drive: wanted (1 + x)/(1 + jx) at port 1
# and j times that at port 2, image (1 - x)/(1 + jx), x = w R C.
def check_ideal_stage(run):
    phasors = run(model_network.ideal([(IDEAL_R, IDEAL_C)], IDEAL_NULL))
    wanted, _ = sequences(phasors)
    for port in (0, 1):
        assert rejection(phasors)[port] > 60
        assert 20 * math.log10(abs(wanted[port])) == pytest.approx(10 * math.log10(2), abs=0.01)
    assert math.degrees(np.angle(wanted[0])) == pytest.approx(-45, abs=0.05)
    assert math.degrees(np.angle(wanted[1])) == pytest.approx(45, abs=0.05)

    for ratio in (0.5, 2.0):
        phasors = run(model_network.ideal([(IDEAL_R, IDEAL_C)], IDEAL_NULL * ratio))
        wanted, _ = sequences(phasors)
        expected = -20 * math.log10(abs((1 - ratio) / (1 + ratio)))
        gain = 20 * math.log10(abs((1 + ratio) / (1 + 1j * ratio)))
        for port in (0, 1):
            assert rejection(phasors)[port] == pytest.approx(expected, abs=0.05)
            assert 20 * math.log10(abs(wanted[port])) == pytest.approx(gain, abs=0.05)


@pytest.mark.parametrize("simulator", simulate.SIMULATORS)
def test_ideal_stage(model, tmp_path, simulator):
    check_ideal_stage(runner(simulate, model(simulator), simulator, tmp_path))


def test_rotated_capacitor_fails_ideal_stage(tmp_path):
    shutil.copytree(ROOT / "model", tmp_path / "model", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "-d", str(tmp_path), "-i", str(ROTATED)],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stdout + done.stderr
    rotated = load_runner(tmp_path / "model", "simulate_rotated")
    rotated.build("icarus", tmp_path / "build")
    with pytest.raises(AssertionError):
        check_ideal_stage(runner(rotated, tmp_path / "build", "icarus", tmp_path))


# ------------------------------------------------------------------
# Three stages at the middle notch (design review R5)
# ------------------------------------------------------------------

# Typed in from the ppf_rcpf schematic: rppd at 260 ohm/sq, R = 260 l/w
# with w = 3 um, and cap_cmim at 1.5 fF/um2, C = 1.5 fF w l.
RCPF_STAGES = (
    (260 * 28.69 / 3, 1.5e-15 * 84.26 * 84.26),    # R10..R13 l 28.69 um, C10..C13 84.26 um square
    (260 * 40.28 / 3, 1.5e-15 * 55.45 * 55.45),    # R20..R23 l 40.28 um, C20..C23 55.45 um square
    (260 * 57.66 / 3, 1.5e-15 * 36.11 * 36.11),    # R30..R33 l 57.66 um, C30..C33 36.11 um square
)
SPOT   = 10e6
SHIFTS = (1.0, 1.01, 0.99)


def shifted(factor):
    stages = list(RCPF_STAGES)
    stages[1] = (stages[1][0], stages[1][1] * factor)
    return stages


# These element values put the middle notch at 9.885 MHz, 1.16 % under
# 10 MHz, where the review's 9.84 MHz gave -4.1 and +8.4 dB.
def test_rcpf_analytic_figures():
    omega = 2 * math.pi * SPOT
    nominal, high, low = (product_rejection_db(shifted(factor), omega) for factor in SHIFTS)
    assert nominal == pytest.approx(69.27, abs=0.01)
    assert high - nominal == pytest.approx(-5.40, abs=0.01)
    assert low - nominal == pytest.approx(17.74, abs=0.01)


# The trapezoidal step maps w to (2/h) tan(w h / 2), 8.2e-5 high at
# 0.5 ns, which is worth 0.4 dB in the -1 % case. The comparison with
# the analytic figure at 10 MHz therefore runs at 0.1 ns.
def test_rcpf_middle_capacitor_shift(model, tmp_path):
    run = runner(simulate, model("verilator"), "verilator", tmp_path)
    omega = 2 * math.pi * SPOT
    figures = []
    for factor in SHIFTS:
        phasors = run(model_network.ideal(shifted(factor), SPOT, step=0.1e-9, settle=20))
        expected = product_rejection_db(shifted(factor), omega)
        measured = rejection(phasors)
        assert measured[0] == pytest.approx(expected, abs=0.1)
        assert measured[1] == pytest.approx(expected, abs=0.1)
        figures.append((measured[0], expected))
    for measured, expected in figures[1:]:
        assert measured - figures[0][0] == pytest.approx(expected - figures[0][1], abs=0.1)


def test_rcpf_step_warps_frequency(model, tmp_path):
    run = runner(simulate, model("verilator"), "verilator", tmp_path)
    step = 0.5e-9
    warped = 2 / step * math.tan(math.pi * SPOT * step)
    for factor in SHIFTS:
        phasors = run(model_network.ideal(shifted(factor), SPOT, step=step, settle=20))
        expected = product_rejection_db(shifted(factor), warped)
        assert rejection(phasors) == pytest.approx([expected, expected], abs=0.01)


# ------------------------------------------------------------------
# Unequal phases with parasitics
# ------------------------------------------------------------------

def test_simulators_agree(model):
    results = {simulator: simulate.run(simulator, NONIDEAL, model(simulator))[0]
               for simulator in simulate.SIMULATORS}
    verilator, icarus = (rejection(results[simulator]) for simulator in simulate.SIMULATORS)
    assert icarus == pytest.approx(verilator, abs=0.1)
    assert icarus == pytest.approx(verilator, abs=1e-6)
    for name in simulate.NAMES:
        assert abs(results["icarus"][name] - results["verilator"][name]) < 1e-9 * abs(results["verilator"][name])


# The same network solved in AC at the frequency the step maps the tone
# to is what the trapezoidal model must converge on.
def test_nonideal_against_nodal_solution(model):
    params = read_params(NONIDEAL)
    phasors, _ = simulate.run("verilator", NONIDEAL, model("verilator"))
    expected = model_network.phasors(params)
    wanted, _ = sequences(expected)
    scale = min(abs(wanted[0]), abs(wanted[1]))
    for name in simulate.NAMES:
        assert abs(phasors[name] - expected[name]) < 1e-6 * scale
    assert rejection(phasors) == pytest.approx(rejection(expected), abs=0.01)

    # unequal phases show: the two ports differ
    assert abs(rejection(phasors)[0] - rejection(phasors)[1]) > 1


# Defaults at the lowest buffer corner (0.12 MHz, slow_cold) against a
# run twice as long
def test_default_settling(model, tmp_path):
    params = read_params(NONIDEAL)
    assert (params["settle"], params["window"]) == (simulate.SETTLE_PERIODS, simulate.WINDOW_PERIODS)
    assert min(params["fhp"].values()) == pytest.approx(0.12e6)
    run = runner(simulate, model("verilator"), "verilator", tmp_path)
    short = run(params)
    longer = run(dict(params, settle=2 * params["settle"], window=2 * params["window"]))
    wanted, _ = sequences(longer)
    scale = min(abs(wanted[0]), abs(wanted[1]))
    for name in simulate.NAMES:
        assert abs(short[name] - longer[name]) < 1e-6 * scale


# ------------------------------------------------------------------
# Bad parameter files
# ------------------------------------------------------------------

def edited(lines, case):
    if case == "unknown name":
        return lines + ["rq 1 0 1.000000000000e+00"]
    if case == "missing entry":
        return [line for line in lines if not line.startswith("c 2 1 ")]
    if case == "garbled value":
        return [line.replace("e-12", "x-12") if line.startswith("c 2 1 ") else line for line in lines]
    if case == "garbled index":
        return [line.replace("cin 2 0", "cin 2x 0") for line in lines]
    if case == "stage out of range":
        return lines + ["r 4 0 1.000000000000e+03"]
    if case == "entry given twice":
        return lines + [next(line for line in lines if line.startswith("rout 2 "))]
    if case == "blank line":
        return lines[:5] + [""] + lines[5:]
    if case == "fifth field":
        return [line + " 0" if line.startswith("gout 1 ") else line for line in lines]
    if case == "step over 0.5 ns":
        return [line.replace("5.000000000000e-10", "6.250000000000e-10") if line.startswith("step ") else line
                for line in lines]
    if case == "step not dividing the period":
        return [line.replace("5.000000000000e-10", "4.900000000000e-10") if line.startswith("step ") else line
                for line in lines]
    raise ValueError(case)


MESSAGES = {
    "unknown name": "unknown name 'rq'",
    "missing entry": "no entry c 2 1",
    "garbled value": "garbled entry",
    "garbled index": "garbled entry 'cin 2x 0",
    "stage out of range": "r takes a stage 1 to 3",
    "entry given twice": "rout 2 0 given twice",
    "blank line": "line 6: 0 fields",
    "fifth field": "5 fields",
    "step over 0.5 ns": "step 6.25e-10 s is outside",
    "step not dividing the period": "does not divide the period",
}


@pytest.mark.parametrize("simulator", simulate.SIMULATORS)
@pytest.mark.parametrize("case", sorted(MESSAGES))
def test_bad_file_fails(model, tmp_path, simulator, case):
    path = tmp_path / "params.txt"
    path.write_text("\n".join(edited(NONIDEAL.read_text().splitlines(), case)) + "\n")
    with pytest.raises(simulate.ModelError, match=MESSAGES[case]):
        simulate.run(simulator, path, model(simulator))
    assert not (model(simulator) / simulate.RESULTS).exists()


@pytest.mark.parametrize("simulator", simulate.SIMULATORS)
def test_missing_file_fails(model, tmp_path, simulator):
    with pytest.raises(simulate.ModelError, match="parameter file not found"):
        simulate.run(simulator, tmp_path / "absent.txt", model(simulator))


# ------------------------------------------------------------------
# Runner
# ------------------------------------------------------------------

def test_short_results_fail(tmp_path):
    path = tmp_path / "results.txt"
    path.write_text("t11 1.0 0.0\nt21 0.0 1.0\nt12 0.0 1.0\n")
    with pytest.raises(simulate.ModelError, match="3 lines where 4"):
        simulate.read_results(path)
    path.write_text("t11 1.0 0.0\nt21 0.0 1.0\nt12 0.0 1.0\nt22 nan 0.0\n")
    with pytest.raises(simulate.ModelError, match="not a finite number"):
        simulate.read_results(path)
    path.write_text("t11 1.0 0.0\nt12 0.0 1.0\nt21 0.0 1.0\nt22 1.0 0.0\n")
    with pytest.raises(simulate.ModelError, match="line 2 is not 't21 RE IM'"):
        simulate.read_results(path)
    with pytest.raises(simulate.ModelError, match="results file not written"):
        simulate.read_results(tmp_path / "absent.txt")


def test_unbuilt_and_unknown_fail(tmp_path):
    with pytest.raises(simulate.ModelError, match="not built"):
        simulate.run("icarus", NONIDEAL, tmp_path)
    with pytest.raises(simulate.ModelError, match="unknown simulator"):
        simulate.build("xcelium", tmp_path)
    with pytest.raises(simulate.ModelError, match="is not installed"):
        simulate.tool("no-such-simulator")


def test_command_line(model):
    folder = model("icarus")
    command = [sys.executable, str(ROOT / "model" / "simulate.py"), "icarus"]
    done = subprocess.run(command + [str(NONIDEAL), str(folder), "--no-build"],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split()[0] for line in lines] == [*simulate.NAMES, "seconds"]

    done = subprocess.run(command + [str(folder / "absent.txt"), str(folder), "--no-build"],
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.startswith("error: ") and "parameter file not found" in done.stderr
