#!/usr/bin/env python3
# ------------------------------------------------------------------
# model_bench.py: model fitted at a corner, against transistors
# ------------------------------------------------------------------

import importlib.util
import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import datafile
import model_fit
import superposition
from datafile import MeasureError
from model_fit import PHASES, STAGES, TONE

ROOT       = Path(__file__).resolve().parents[1]
BENCHES    = ROOT / "benches"
OSDI       = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
SIMULATORS = ("verilator", "icarus")

STEP       = 0.5e-9
SETTLE     = 50
WINDOW     = 10
CORE_SWEEP = (2e6, 40e6)
MODEL_GRID = np.geomspace(2e6, 40e6, 521)
DECK_LIMIT = 600


class Context:

    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set; the bench runs under signoff sim")
        self.folder = datafile.run_folder(os.environ["SIGNOFF_DIR"]).resolve()
        self.header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        self.netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasureError(f"{path}: not found")


def note(message):
    print(f"model bench: {message}", file=sys.stderr)
    sys.stderr.flush()


# ------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------

# The header carries no osdi lines, so the run folder gets the kit's
# compiled models the way signoff's own init file loads them.
def write_spiceinit(folder):
    library = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for name in OSDI:
        if not (library / name).is_file():
            raise MeasureError(f"{library / name}: compiled device model not found")
        lines.append(f"osdi {library / name}")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def wrap(context, body, name, parameters=()):
    lines = (BENCHES / body).read_text().splitlines()
    deck = [lines[0], f".include {context.header}", f".include {context.netlist}"]
    deck += [f".param {key} = {value:.12e}" for key, value in parameters]
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            path = ROOT / match.group(1).replace("$ROOT/", "")
            if path.is_file():
                line = f".include {path}"
        deck.append(line)
    (context.folder / f"{name}.sp").write_text("\n".join(deck) + "\n")


FAILURE = re.compile(r"^\s*(error|fatal)|timestep too small|aborted|no such vector|not found", re.IGNORECASE)


def ngspice(context, name, outputs):
    for output in outputs:
        (context.folder / output).unlink(missing_ok=True)
    log = context.folder / f"{name}.log"
    with open(log, "w") as stream:
        try:
            done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=context.folder, stdout=stream,
                                  stderr=subprocess.STDOUT, timeout=DECK_LIMIT)
        except FileNotFoundError:
            raise MeasureError("ngspice is not installed") from None
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{name}.sp ran longer than {DECK_LIMIT} s (see {log})") from None
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise MeasureError(f"{name}.sp: ngspice exited with {done.returncode} (see {log})")
    failed = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
    if failed:
        raise MeasureError(f"{name}.sp: ngspice reported '{failed[0]}' (see {log})")
    for output in outputs:
        if not (context.folder / output).is_file():
            raise MeasureError(f"{name}.sp wrote no {output} (see {log})")
    return text


def read_ascii_raw(path):
    lines = Path(path).read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + index].split()[1].lower() for index in range(count)]
        fields = " ".join(lines[lines.index("Values:") + 1:]).split()
    except (StopIteration, ValueError, IndexError):
        raise MeasureError(f"{path}: not an ASCII raw file") from None
    if len(fields) != points * (count + 1):
        raise MeasureError(f"{path}: {len(fields)} fields, {points * (count + 1)} expected")
    vectors = {name: np.zeros(points, dtype=complex) for name in names}
    for point in range(points):
        row = fields[point * (count + 1) + 1:(point + 1) * (count + 1)]
        for name, field in zip(names, row):
            real, _, imaginary = field.partition(",")
            vectors[name][point] = complex(float(real), float(imaginary or 0))
    return vectors


def branch_current(vectors, source):
    for name in (f"i({source})", f"{source}#branch"):
        if name in vectors:
            return complex(vectors[name][0])
    raise MeasureError(f"no current of {source} in the device run")


# ------------------------------------------------------------------
# Core devices and reduction
# ------------------------------------------------------------------

def device_fixtures(keys):
    lines = []
    for number, (model, parameters) in enumerate(keys):
        text = " ".join(f"{key}={value}" for key, value in parameters)
        if model in model_fit.RESISTORS:
            for end in (1, 2):
                tag = f"r{number}_{end}"
                driven, quiet = (f"{tag}_a", f"{tag}_b") if end == 1 else (f"{tag}_b", f"{tag}_a")
                lines += [f"x{tag} {tag}_a {tag}_b {tag}_body {model} {text}",
                          f"v{tag}_drive {driven} 0 dc {{vcm}} ac 1",
                          f"v{tag}_quiet {quiet} 0 dc {{vcm}}",
                          f"v{tag}_body {tag}_body 0 dc 0"]
        else:
            tag = f"c{number}"
            lines += [f"x{tag} {tag}_a {tag}_b {model} {text}",
                      f"v{tag}_drive {tag}_a 0 dc {{vcm}} ac 1",
                      f"v{tag}_quiet {tag}_b 0 dc 0"]
    return lines


# Each rppd geometry is run twice, one end driven at a time: the
# quiet end's current gives R and the body's current the driven end's
# capacitance. A capacitor's quiet plate current gives its value.
def simulate_devices(context, keys):
    (context.folder / "model_devices.inc").write_text("\n".join(device_fixtures(keys)) + "\n")
    wrap(context, "model_devices.sp", "model_devices")
    ngspice(context, "model_devices", ["model_devices.raw"])
    vectors = read_ascii_raw(context.folder / "model_devices.raw")
    omega = 2 * math.pi * TONE

    values = {}
    for number, key in enumerate(keys):
        if key[0] in model_fit.RESISTORS:
            conductance, capacitance = [], []
            for end in (1, 2):
                tag = f"vr{number}_{end}"
                conductance.append(branch_current(vectors, f"{tag}_quiet").real)
                capacitance.append(branch_current(vectors, f"{tag}_body").imag / omega)
            if min(conductance) <= 0 or min(capacitance) < 0:
                raise MeasureError(f"{key[0]} {dict(key[1])}: device run gives G {conductance}, C {capacitance}")
            values[key] = {"r": 2 / sum(conductance), "c1": capacitance[0], "c2": capacitance[1]}
        else:
            value = branch_current(vectors, f"vc{number}_quiet").imag / omega
            if not value > 0:
                raise MeasureError(f"{key[0]} {dict(key[1])}: device run gives C {value}")
            values[key] = {"c": value}
    return values


def reduce_core(context):
    core = model_fit.read_subcircuit(context.netlist, "ppf_rcpf")
    keys = model_fit.device_keys(core)
    devices = simulate_devices(context, keys)
    reduction = model_fit.reduce_core(core, devices)
    counts = ", ".join(f"{count} {name.replace('_', ' ')}" for name, count in reduction.counts.items())
    note(f"core reduced from {counts}; substrate net {reduction.substrate or 'none'}")
    return reduction, devices


# ------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------

def core_block(context):
    wrap(context, "model_core.sp", "model_core")
    ngspice(context, "model_core", ["model_core_port1.dat", "model_core_port2.dat"])
    return model_fit.read_pair(context.folder, "model_core", sweep=CORE_SWEEP)


def corner_frequency(frequency, magnitude, where):
    level = 20 * np.log10(magnitude)
    peak = int(np.argmax(level))
    target = level[peak] - 10 * math.log10(2)
    below = np.nonzero(level[:peak] < target)[0]
    if not len(below):
        raise MeasureError(f"{where}: the response never falls 3 dB below its peak of {level[peak]:.3g} dB")
    index = below[-1]
    axis = np.log(frequency[index:index + 2])
    return float(np.exp(np.interp(target, level[index:index + 2], axis)))


def real_gain(value, where):
    if not abs(value) > 0:
        raise MeasureError(f"{where}: zero gain at the tone")
    return math.copysign(abs(value), value.real)


# The buffer's open-circuit output at the tone is gbuf times the model's
# first-order high-pass there, so the model's magnitude at 10 MHz is
# the block's.
def buffer_block(context):
    wrap(context, "model_buffer.sp", "model_buffer")
    outputs = ["model_buffer_port1.dat", "model_buffer_port2.dat", "model_buffer_rout.dat"]
    ngspice(context, "model_buffer", outputs)

    gain, corner = np.zeros(2), np.zeros(2)
    for port, column in enumerate(("out_i", "out_q")):
        table = datafile.read_table(context.folder / outputs[port], min_rows=2)
        frequency = datafile.increasing_scale(table, "frequency")
        response = table.complex(column)
        corner[port] = corner_frequency(frequency, np.abs(response), table.path)
        at_tone = datafile.interpolate_at(table.path, frequency, response, TONE, "frequency", logarithmic=True)
        high_pass = 1j * TONE / (1j * TONE + corner[port])
        gain[port] = real_gain(at_tone / high_pass, table.path)

    table = datafile.read_table(context.folder / outputs[2], min_rows=1)
    rout = np.zeros(PHASES)
    for phase in range(PHASES):
        current = 0.5 * (1 if phase < 2 else -1)
        rout[phase] = (table.complex(f"v_{90 * phase}")[0] / current).real
        if not rout[phase] > 0:
            raise MeasureError(f"{table.path}: buffer output resistance at phase {90 * phase} is {rout[phase]:.4g} ohm")
    return gain, corner, rout


def outstage_block(context):
    wrap(context, "model_outstage.sp", "model_outstage")
    outputs = ["model_outstage_port1.dat", "model_outstage_port2.dat"]
    ngspice(context, "model_outstage", outputs)

    omega = 2 * math.pi * TONE
    gain, cin = np.zeros(2), np.zeros(PHASES)
    for port, (output, drive) in enumerate((("out_i", "in_i"), ("out_q", "in_q"))):
        table = datafile.read_table(context.folder / outputs[port], min_rows=1)
        gain[port] = real_gain(table.complex(output)[0] / table.complex(drive)[0], table.path)
        for phase in (port, port + 2):
            cin[phase] = table.complex(f"y_{90 * phase}")[0].imag / omega
            if not cin[phase] > 0:
                raise MeasureError(f"{table.path}: output-stage input capacitance at phase {90 * phase} is {cin[phase]:.4g} F")
    return gain, cin


# The whole circuit as the ac bench drives it, measured by the
# superposition code itself.
def whole_circuit(context):
    wrap(context, "ac.sp", "model_ac")
    ngspice(context, "model_ac", ["ac_port1.dat", "ac_port2.dat"])
    frequency, t11, t21, t12, t22 = superposition.read_ac_pair(context.folder, sweep=superposition.SWEEP)
    result = superposition.analyse(frequency, t11, t21, t12, t22)
    spot = superposition.resample(frequency, np.array([TONE]), t11, t21, t12, t22)
    wanted, _ = superposition.sequences(*spot)
    gains = [float(superposition.gain_db(wanted[port])[0]) for port in (0, 1)]
    return result["irr_10m_db"], min(gains), max(gains)


ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


def transistor_transient(context, network):
    stop = (network.settle + network.window) / network.freq
    parameters = [("tran_step", network.step), ("tran_stop", stop), ("tran_freq", network.freq)]
    wrap(context, "model_tran.sp", "model_tran", parameters)
    text = ngspice(context, "model_tran", [])
    found = ANALYSIS_TIME.findall(text)
    peak = re.findall(r"out_i_peak\s*=\s*([0-9.eE+-]+)", text)
    if not found:
        raise MeasureError("model_tran.sp: ngspice printed no analysis time")
    if not peak or not float(peak[-1]) > 0:
        raise MeasureError("model_tran.sp: the transient shows no output at port 1")
    return float(found[-1])


# ------------------------------------------------------------------
# Model runs
# ------------------------------------------------------------------

def load_runner():
    path = ROOT / "model" / "simulate.py"
    if not path.is_file():
        raise MeasureError(f"{path.relative_to(ROOT)} is not in this tree, so the model can't be run")
    sys.path.insert(0, str(path.parent))
    specification = importlib.util.spec_from_file_location("simulate", path)
    module = importlib.util.module_from_spec(specification)
    try:
        specification.loader.exec_module(module)
    except Exception as error:
        raise MeasureError(f"{path.relative_to(ROOT)} does not load: {error}") from None
    return module


def run_model(runner, simulator, parameters, folder):
    build = folder / f"model_{simulator}"
    build.mkdir(exist_ok=True)
    try:
        runner.build(simulator, build)
        phasors, seconds = runner.run(simulator, parameters, build)
    except Exception as error:
        raise MeasureError(f"{simulator} model run failed: {error}") from None
    values = []
    for name in ("t11", "t21", "t12", "t22"):
        value = complex(phasors[name]) if name in phasors else complex("nan")
        if not (math.isfinite(value.real) and math.isfinite(value.imag)):
            raise MeasureError(f"{simulator} model gave no finite {name}")
        values.append(value)
    if not seconds > 0:
        raise MeasureError(f"{simulator} model reported {seconds} s of simulation")
    return values, float(seconds)


# ------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------

def measure(argv):
    parser = datafile.ArgumentParser(prog="model_bench.py")
    parser.parse_args(argv)
    context = Context()
    write_spiceinit(context.folder)

    # core: reduction, block response and R fit
    reduction, _ = reduce_core(context)
    frequency, t11, t21, t12, t22 = core_block(context)
    target = model_fit.block_notches(frequency, t11, t21, t12, t22)
    scales, _, start_error = model_fit.fit_stage_scales(reduction.network, target, MODEL_GRID)
    note("block notches " + " ".join(f"{value / 1e6:.5f}" for value in target) + " MHz")

    # buffers and output stages
    gbuf, fhp, rout = buffer_block(context)
    gout, cin = outstage_block(context)

    # parameter file, then the notches and AC of what it holds
    network = reduction.network.scaled(scales)
    network.rout, network.gbuf, network.fhp = rout, gbuf, fhp
    network.cin, network.gout = cin, gout
    network.step, network.freq, network.settle, network.window = STEP, TONE, SETTLE, WINDOW
    parameters = context.folder / "model.params"
    model_fit.write_parameters(parameters, network)
    network = model_fit.read_parameters(parameters)
    fit_error = 100 * float(np.max(np.abs(model_fit.network_notches(network, MODEL_GRID) / target - 1)))
    python = model_fit.figures_at_tone(*[value[0] for value in model_fit.model_response(network, [TONE])])

    irr_transistor, gain_transistor_min, gain_transistor_max = whole_circuit(context)

    figures = [("irr_transistor_db", irr_transistor),
               ("gain_transistor_db", gain_transistor_min),
               ("gain_transistor_max_db", gain_transistor_max),
               ("irr_python_db", python["irr_db"]),
               ("fit_notch_error_pct", fit_error),
               ("fit_start_error_pct", start_error)]
    figures += [(f"r_scale_{stage + 1}", scales[stage]) for stage in range(STAGES)]
    figures += [(f"buffer_gain_{port}_db", 20 * math.log10(abs(gbuf[index]))) for index, port in enumerate("iq")]
    figures += [(f"buffer_hp_{port}_mhz", fhp[index] / 1e6) for index, port in enumerate("iq")]
    figures += [(f"buffer_rout_{90 * phase}_ohm", rout[phase]) for phase in range(PHASES)]
    figures += [(f"outstage_gain_{port}_db", 20 * math.log10(abs(gout[index]))) for index, port in enumerate("iq")]
    figures += [(f"outstage_cin_{90 * phase}_ff", cin[phase] * 1e15) for phase in range(PHASES)]
    datafile.print_figures(figures)

    # the model in both simulators
    runner = load_runner()
    results, seconds = {}, {}
    for simulator in SIMULATORS:
        phasors, seconds[simulator] = run_model(runner, simulator, parameters, context.folder)
        results[simulator] = model_fit.figures_at_tone(*phasors)
    verilator, icarus = results["verilator"], results["icarus"]

    keys = ("irr_port1_db", "irr_port2_db", "gain_port1_db", "gain_port2_db")
    simulators = max(abs(verilator[key] - icarus[key]) for key in keys)
    against_python = max(abs(results[simulator][key] - python[key]) for simulator in SIMULATORS for key in keys)
    error = max(abs(results[simulator]["irr_db"] - irr_transistor) for simulator in SIMULATORS)
    datafile.print_figures([
        ("irr_model_db", verilator["irr_db"]),
        ("irr_model_icarus_db", icarus["irr_db"]),
        ("sim_difference_db", simulators),
        ("irr_error_db", error),
        ("gain_model_min_db", verilator["gain_min_db"]),
        ("gain_model_max_db", verilator["gain_max_db"]),
        ("model_ac_difference_db", against_python),
        ("model_verilator_s", seconds["verilator"]),
        ("model_icarus_s", seconds["icarus"]),
    ])

    # wall time against the transistors
    transistor_seconds = transistor_transient(context, network)
    datafile.print_figures([
        ("ngspice_tran_s", transistor_seconds),
        ("model_speedup_verilator", transistor_seconds / seconds["verilator"]),
        ("model_speedup_icarus", transistor_seconds / seconds["icarus"]),
    ])
    return 0


def main(argv=None):
    return datafile.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
