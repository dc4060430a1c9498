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

import model_fit
import model_network
import superposition

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

ROTATED = CASES / "model_capacitor_rotated.patch"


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

# Typed in near the drawn core at typical: each R and C a few tenths of
# a percent off, bottom-plate and phase-to-phase capacitance, the
# floating substrate, and ports that differ. The buffer corner is the
# lowest over the corners (0.12 MHz at slow_cold).
R_SPREAD = ((+0.30, -0.20, +0.10, -0.40),        # percent, stage by phase
            (-0.25, +0.15, +0.35, -0.05),
            (+0.20, -0.30, -0.10, +0.25))
C_SPREAD = ((-0.10, +0.20, -0.30, +0.15),
            (+0.12, -0.18, +0.05, -0.22),
            (-0.15, +0.25, +0.10, -0.05))
LEVEL_CG = (150e-15, 342e-15, 151e-15, 66e-15)    # inputs, then bottom plates of stages 1 to 3
PHASE_CG = (1.000, 1.004, 0.997, 1.002)


def nonideal():
    params = model_network.ideal(RCPF_STAGES, SPOT, settle=simulate.SETTLE_PERIODS,
                                 window=simulate.WINDOW_PERIODS)
    for stage, (resistance, capacitance) in enumerate(RCPF_STAGES, start=1):
        for phase in range(4):
            params["r"][stage, phase] = resistance * (1 + R_SPREAD[stage - 1][phase] / 100)
            params["c"][stage, phase] = capacitance * (1 + C_SPREAD[stage - 1][phase] / 100)
    params["cg"] = {4 * level + phase: LEVEL_CG[level] * PHASE_CG[phase]
                    for level in range(4) for phase in range(4)}

    # neighbours and opposites within a level, next level, substrate
    coupling = {}
    for level in range(4):
        for phase in range(4):
            a, b = sorted((4 * level + phase, 4 * level + (phase + 1) % 4))
            coupling[a, b] = (8.1 + 0.05 * phase - 0.02 * level) * 1e-15
        coupling[4 * level, 4 * level + 2] = (1.90 + 0.01 * level) * 1e-15
        coupling[4 * level + 1, 4 * level + 3] = 1.95e-15
    for level in range(3):
        for phase in range(4):
            coupling[4 * level + phase, 4 * level + 4 + (phase + 2) % 4] = (0.6 + 0.03 * phase) * 1e-15
    for node in range(16):
        coupling[node, 16] = (9.8 + 0.1 * (node % 5)) * 1e-15
    params["cc"] = coupling

    params["rout"] = {0: 180.4, 1: 179.1, 2: 180.9, 3: 179.6}
    params["gbuf"] = {0: 0.872, 1: 0.869}
    params["fhp"]  = {0: 0.12e6, 1: 0.125e6}
    params["cin"]  = {0: 73.0e-15, 1: 73.4e-15, 2: 72.7e-15, 3: 73.2e-15}
    params["gout"] = {0: 1.262, 1: 1.257}
    return params


@pytest.fixture
def nonideal_file(tmp_path):
    return model_network.write(tmp_path / "nonideal.txt", nonideal())


def test_simulators_agree(model, nonideal_file):
    results = {simulator: simulate.run(simulator, nonideal_file, model(simulator))[0]
               for simulator in simulate.SIMULATORS}
    verilator, icarus = (rejection(results[simulator]) for simulator in simulate.SIMULATORS)
    assert icarus == pytest.approx(verilator, abs=0.1)
    assert icarus == pytest.approx(verilator, abs=1e-6)
    for name in simulate.NAMES:
        assert abs(results["icarus"][name] - results["verilator"][name]) < 1e-9 * abs(results["verilator"][name])


# The same network solved in AC at the frequency the step maps the tone
# to is what the trapezoidal model must converge on.
def test_nonideal_against_nodal_solution(model, nonideal_file):
    phasors, _ = simulate.run("verilator", nonideal_file, model("verilator"))
    expected = model_network.phasors(nonideal())
    wanted, _ = sequences(expected)
    scale = min(abs(wanted[0]), abs(wanted[1]))
    for name in simulate.NAMES:
        assert abs(phasors[name] - expected[name]) < 1e-6 * scale
    assert rejection(phasors) == pytest.approx(rejection(expected), abs=0.01)

    # unequal phases show: the two ports differ
    assert abs(rejection(phasors)[0] - rejection(phasors)[1]) > 1


# Defaults at the lowest buffer corner against a run twice as long
def test_default_settling(model, tmp_path):
    params = nonideal()
    run = runner(simulate, model("verilator"), "verilator", tmp_path)
    short = run(params)
    longer = run(dict(params, settle=2 * params["settle"], window=2 * params["window"]))
    wanted, _ = sequences(longer)
    scale = min(abs(wanted[0]), abs(wanted[1]))
    for name in simulate.NAMES:
        assert abs(short[name] - longer[name]) < 1e-6 * scale


# ------------------------------------------------------------------
# Banks and the band
# ------------------------------------------------------------------

# One stage whose capacitor is split into a fixed half and a bank half,
# null at 10 MHz with both halves in and at 20 MHz with the fixed half
# alone. Ron, the plate's capacitance, the hold and the off switch's
# leakage are near those of stage 1 at tt (model bench).
BANK_R     = 3.2e3
BANK_HALF  = 1 / (2 * math.pi * 10e6 * BANK_R) / 2
BANK_RON   = 60.0
BANK_PLATE = {1: 90e-15, 2: 56e-15}
BANK_HOLD  = 400e3
BANK_LEAK  = 26e6


def bank_stage(band, frequency, **changes):
    params = model_network.ideal([(BANK_R, BANK_HALF)], frequency, band=band,
                                 settle=10 * band, window=2 * band)
    values = dict(cb=BANK_HALF, ron=BANK_RON, roff=BANK_LEAK, rhold=BANK_HOLD, plate=BANK_PLATE[band])
    values.update(changes)
    for phase in range(4):
        params["cb"][1, phase] = values["cb"]
        params["ron" if band == 1 else "roff"][1, phase] = values["ron" if band == 1 else "roff"]
        if band == 2:
            params["rhold"][1, phase] = values["rhold"]
    params["cg"] = {model_fit.bank_node(1, phase): values["plate"] for phase in range(4)}
    return params


# Output of phase 0 for a unit input on phase 0 and 1/x on phase 270,
# x = j for the wanted sequence and -j for the image, from the output
# node's and the plate's nodal equations.
def bank_stage_output(params, omega, sequence):
    s = 1j * omega
    fixed, bank, plate = params["c"][1, 0], params["cb"][1, 0], params["cg"][model_fit.bank_node(1, 0)]
    if params["band"] == 1:
        through, hold = 1 / params["ron"][1, 0], 0.0
    else:
        through, hold = 1 / params["roff"][1, 0], 1 / params["rhold"][1, 0]
    source = 1 / sequence
    matrix = np.array([[1 / BANK_R + s * fixed + through, -through],
                       [-through, s * bank + s * plate + hold + through]])
    drive = np.array([1 / BANK_R + s * fixed * source, s * bank * source])
    return np.linalg.solve(matrix, drive)[0]


def warped(params):
    step = params["step"]
    return 2 / step * math.tan(math.pi * params["freq"] * step)


@pytest.mark.parametrize("simulator", simulate.SIMULATORS)
@pytest.mark.parametrize("band, frequency", [(1, 10e6), (2, 20e6), (2, 16e6)])
def test_bank_stage_in_each_band(model, tmp_path, simulator, band, frequency):
    run = runner(simulate, model(simulator), simulator, tmp_path)
    params = bank_stage(band, frequency)
    phasors = run(params)
    wanted, image = (bank_stage_output(params, warped(params), x) for x in (1j, -1j))
    for port in (0, 1):
        assert rejection(phasors)[port] == pytest.approx(20 * math.log10(abs(wanted) / abs(image)), abs=0.01)
        assert 20 * math.log10(abs(sequences(phasors)[0][port])) == pytest.approx(
            20 * math.log10(abs(wanted)), abs=0.001)


# With the bank switched out the zero is R times the fixed half, and
# the plate's capacitance and hold, a shunt at the ideally driven
# input, cannot move it. Ron fills band 1's null.
def test_band_moves_the_null(model, tmp_path):
    run = runner(simulate, model("verilator"), "verilator", tmp_path)
    leakless = dict(roff=1e15)
    out = rejection(run(bank_stage(2, 20e6, **leakless)))
    heavy = rejection(run(bank_stage(2, 20e6, plate=500e-15, rhold=50e3, **leakless)))
    assert min(out) > 70 and min(heavy) > 70
    assert min(rejection(run(bank_stage(2, 10e6, **leakless)))) < 10

    filled = rejection(run(bank_stage(1, 10e6)))
    ideal = rejection(run(bank_stage(1, 10e6, ron=1e-3)))
    assert 30 < min(filled) < 60 and min(ideal) > 70
    assert min(rejection(run(bank_stage(1, 20e6)))) < 10


# The unequal network with every capacitor split into halves and the
# banks' elements near the core's at tt (model bench), in both bands
RON_STAGES   = (35.5, 78.0, 194.3)
LEAK_STAGES  = (26.6e6, 58.2e6, 144.5e6)
HOLD_STAGES  = (398e3, 796e3, 1863e3)
PLATE_STAGES = {1: (88e-15, 45e-15, 23e-15), 2: (56.3e-15, 31.8e-15, 27.4e-15)}
BANK_SPREAD  = ((+0.08, -0.12, +0.05, -0.02),
                (-0.06, +0.10, -0.04, +0.09),
                (+0.11, -0.07, +0.03, -0.10))


def banked_nonideal(band):
    params = nonideal()
    params["band"] = band
    params["freq"] = 10e6 * band
    params["settle"], params["window"] = simulate.SETTLE_PERIODS * band, simulate.WINDOW_PERIODS * band
    for stage in range(1, 4):
        for phase in range(4):
            whole = params["c"][stage, phase]
            params["c"][stage, phase] = whole / 2
            params["cb"][stage, phase] = whole / 2 * (1 + BANK_SPREAD[stage - 1][phase] / 100)
            if band == 1:
                params["ron"][stage, phase] = RON_STAGES[stage - 1] * (1 + 0.01 * phase)
            else:
                params["roff"][stage, phase] = LEAK_STAGES[stage - 1] * (1 + 0.02 * phase)
                params["rhold"][stage, phase] = HOLD_STAGES[stage - 1] * (1 - 0.01 * phase)
            params["cg"][model_fit.bank_node(stage, phase)] = PLATE_STAGES[band][stage - 1] * (1 + 0.003 * phase)
            params["cc"][(4 * stage + phase, model_fit.bank_node(stage, phase))] = 0.4e-15
    return params


@pytest.mark.parametrize("band", [1, 2])
def test_banked_against_nodal_solution(model, tmp_path, band):
    params = banked_nonideal(band)
    path = model_network.write(tmp_path / "banked.txt", params)
    results = {simulator: simulate.run(simulator, path, model(simulator))[0] for simulator in simulate.SIMULATORS}
    expected = model_network.phasors(params)
    wanted, _ = sequences(expected)
    scale = min(abs(wanted[0]), abs(wanted[1]))
    for name in simulate.NAMES:
        assert abs(results["verilator"][name] - expected[name]) < 1e-6 * scale
        assert abs(results["icarus"][name] - results["verilator"][name]) < 1e-9 * scale
    assert rejection(results["verilator"]) == pytest.approx(rejection(expected), abs=0.01)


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
    if case == "band out of range":
        return [line.replace("band 0 0 1.0", "band 0 0 3.0") for line in lines]
    if case == "band 2 entry in band 1":
        return lines + ["roff 1 0 1.000000000000e+07"]
    if case == "bank without its switch":
        return [line.replace("cb 1 2 0.000000000000e+00", "cb 1 2 1.000000000000e-12") for line in lines]
    if case == "plate out of range":
        return lines + ["cg 29 0 1.000000000000e-15"]
    if case == "run too long":
        return [line.replace("5.000000000000e+01", "1.000000000000e+05") if line.startswith("settle ") else line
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
    "run too long": "take more than 10000000 steps",
    "band out of range": "band must be 1 or 2",
    "band 2 entry in band 1": "roff and rhold are no entries of band 1",
    "bank without its switch": "stage 1 phase 2 has a bank but ron is not positive",
    "plate out of range": "cg takes a node 0 to 28",
}


@pytest.mark.parametrize("simulator", simulate.SIMULATORS)
@pytest.mark.parametrize("case", sorted(MESSAGES))
def test_bad_file_fails(model, tmp_path, simulator, case):
    path = tmp_path / "params.txt"
    path.write_text("\n".join(edited(model_network.lines(nonideal()), case)) + "\n")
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


def test_unbuilt_and_unknown_fail(tmp_path, nonideal_file):
    with pytest.raises(simulate.ModelError, match="not built"):
        simulate.run("icarus", nonideal_file, tmp_path / "empty")
    with pytest.raises(simulate.ModelError, match="unknown simulator"):
        simulate.build("xcelium", tmp_path)
    with pytest.raises(simulate.ModelError, match="is not installed"):
        simulate.tool("no-such-simulator")


def test_command_line(model, nonideal_file):
    folder = model("icarus")
    command = [sys.executable, str(ROOT / "model" / "simulate.py"), "icarus"]
    done = subprocess.run(command + [str(nonideal_file), str(folder), "--no-build"],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line.split()[0] for line in lines] == [*simulate.NAMES, "seconds"]

    done = subprocess.run(command + [str(folder / "absent.txt"), str(folder), "--no-build"],
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0 and done.stdout == ""
    assert done.stderr.startswith("error: ") and "parameter file not found" in done.stderr
