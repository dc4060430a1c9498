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

import bands
import datafile
import model_fit
import superposition
from datafile import MeasureError
from model_fit import BANDS, PHASES, STAGES, TONE

ROOT       = Path(__file__).resolve().parents[1]
BENCHES    = ROOT / "benches"
OSDI       = ("mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi")
SIMULATORS = ("verilator", "icarus")

# Band 2 is band 1 at twice the frequency, so its tone, core sweep and
# notch grid are doubled. Its record takes twice the periods, so both
# last 6 us and the buffers' high-pass settles alike.
STEP       = 0.5e-9
TONES      = {band: bands.BANDS[band].spot for band in BANDS}
PASSBANDS  = {band: bands.BANDS[band].edges for band in BANDS}
RECORDS    = {1: (50, 10), 2: (100, 20)}
CORE_DECKS = {1: "model_core", 2: "model_core2"}
AC_DECKS   = {1: "ac", 2: "ac2"}
SWEEPS     = {1: (2e6, 40e6), 2: (4e6, 80e6)}
GRIDS      = {band: np.geomspace(*SWEEPS[band], 521) for band in BANDS}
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


class Deck:

    def __init__(self, context, name, outputs):
        for output in outputs:
            (context.folder / output).unlink(missing_ok=True)
        self.folder = context.folder
        self.name = name
        self.outputs = outputs
        self.log = context.folder / f"{name}.log"
        self.stream = open(self.log, "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=context.folder,
                                            stdout=self.stream, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            self.stream.close()
            raise MeasureError("ngspice is not installed") from None

    def stop(self):
        if self.process.poll() is None:
            self.process.kill()
            self.process.wait()
        self.stream.close()

    def finish(self):
        try:
            returncode = self.process.wait(timeout=DECK_LIMIT)
        except subprocess.TimeoutExpired:
            raise MeasureError(f"{self.name}.sp ran longer than {DECK_LIMIT} s (see {self.log})") from None
        finally:
            self.stop()
        text = self.log.read_text(errors="replace")
        if returncode != 0:
            raise MeasureError(f"{self.name}.sp: ngspice exited with {returncode} (see {self.log})")
        failed = [line.strip() for line in text.splitlines() if FAILURE.search(line)]
        if failed:
            raise MeasureError(f"{self.name}.sp: ngspice reported '{failed[0]}' (see {self.log})")
        for output in self.outputs:
            if not (self.folder / output).is_file():
                raise MeasureError(f"{self.name}.sp wrote no {output} (see {self.log})")
        return text


def ngspice(context, name, outputs):
    return Deck(context, name, outputs).finish()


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


def rail_level(rail, band):
    if rail == "vss":
        return "0"
    if rail == "vdd":
        return "{vdd}"
    low = (rail == "band") == (band == 1)
    return "0" if low else "{vdd}"


# One fixture for each kind of bank plate, band and driven end: the
# plate's switch and hold as the core joins them, the output at the
# core's common mode, and the rails at the band's levels. The plate is
# driven through 1 F, so its DC level is the one its devices give it
# (near vdd in band 2, where the hold pulls against the off switch).
def bank_fixtures(kinds):
    lines = []
    for number, kind in enumerate(kinds):
        for band in BANDS:
            for end in ("plate", "output"):
                tag = f"b{number}_{band}_{end}"
                drive = {"plate": 0, "output": 0}
                drive[end] = 1
                lines += [f"v{tag}_plate {tag}_drive 0 dc 0 ac {drive['plate']}",
                          f"c{tag}_plate {tag}_drive {tag}_plate 1",
                          f"v{tag}_output {tag}_output 0 dc {{vcm}} ac {drive['output']}"]
                for rail in ("vdd", "band", "complement"):
                    lines.append(f"v{tag}_{rail} {tag}_{rail} 0 dc {rail_level(rail, band)}")
                for device, (model, parameters, classes) in enumerate(kind):
                    nets = ["0" if name in ("vss", "substrate") else f"{tag}_{name}" for name in classes]
                    text = " ".join(f"{key}={value}" for key, value in parameters)
                    lines.append(f"x{tag}_{device} {' '.join(nets)} {model} {text}")
    return lines


# Each rppd geometry is run twice, one end driven at a time: the
# quiet end's current gives R and the body's current the driven end's
# capacitance. A capacitor's quiet plate current gives its value.
def simulate_devices(context, keys, kinds):
    lines = device_fixtures(keys) + bank_fixtures(kinds)
    (context.folder / "model_devices.inc").write_text("\n".join(lines) + "\n")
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

    return values, bank_admittances(vectors, kinds)


# Admittances of each plate kind in each band, as reduce_core takes
# them: the driven end's source delivers kk or oo, and the held
# output's source takes ko.
def bank_admittances(vectors, kinds):
    banks = {}
    for number, kind in enumerate(kinds):
        banks[kind] = {}
        for band in BANDS:
            tag = f"vb{number}_{band}"
            banks[kind][band] = {"kk": -branch_current(vectors, f"{tag}_plate_plate"),
                                 "ko": branch_current(vectors, f"{tag}_plate_output"),
                                 "oo": -branch_current(vectors, f"{tag}_output_output")}
    return banks


def reduce_core(context):
    core = model_fit.read_subcircuit(context.netlist, "ppf_rcpf")
    keys = model_fit.device_keys(core)
    kinds = model_fit.core_topology(core).kinds()
    devices, banks = simulate_devices(context, keys, kinds)
    reductions = {band: model_fit.reduce_core(core, devices, band=band, banks=banks, tone=TONES[band])
                  for band in BANDS}
    counts = ", ".join(f"{count} {name.replace('_', ' ')}" for name, count in reductions[1].counts.items())
    note(f"core reduced from {counts}; substrate net {reductions[1].substrate or 'none'}")
    return reductions


# ------------------------------------------------------------------
# Block runs
# ------------------------------------------------------------------

def core_block(context, band):
    name = CORE_DECKS[band]
    wrap(context, f"{name}.sp", name)
    ngspice(context, name, [f"{name}_port1.dat", f"{name}_port2.dat"])
    return model_fit.read_pair(context.folder, name, sweep=SWEEPS[band])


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


def row_at(scale, frequency, where):
    found = np.nonzero(np.isclose(scale, frequency, rtol=1e-6, atol=0))[0]
    if len(found) != 1:
        raise MeasureError(f"{where}: no single row at {frequency / 1e6:.4g} MHz")
    return int(found[0])


# The buffer's open-circuit output at each band's tone is gbuf times
# the model's first-order high-pass there, so the model's magnitude at
# the tone is the block's.
def buffer_block(context):
    wrap(context, "model_buffer.sp", "model_buffer")
    outputs = ["model_buffer_port1.dat", "model_buffer_port2.dat", "model_buffer_rout.dat"]
    ngspice(context, "model_buffer", outputs)

    gain = {band: np.zeros(2) for band in BANDS}
    corner = np.zeros(2)
    for port, column in enumerate(("out_i", "out_q")):
        table = datafile.read_table(context.folder / outputs[port], min_rows=2)
        frequency = datafile.increasing_scale(table, "frequency")
        response = table.complex(column)
        corner[port] = corner_frequency(frequency, np.abs(response), table.path)
        for band, tone in TONES.items():
            at_tone = datafile.interpolate_at(table.path, frequency, response, tone, "frequency", logarithmic=True)
            high_pass = 1j * tone / (1j * tone + corner[port])
            gain[band][port] = real_gain(at_tone / high_pass, table.path)

    table = datafile.read_table(context.folder / outputs[2], min_rows=1)
    frequency = datafile.increasing_scale(table, "frequency")
    rout = {band: np.zeros(PHASES) for band in BANDS}
    for band, tone in TONES.items():
        row = row_at(frequency, tone, table.path)
        for phase in range(PHASES):
            current = 0.5 * (1 if phase < 2 else -1)
            rout[band][phase] = (table.complex(f"v_{90 * phase}")[row] / current).real
            if not rout[band][phase] > 0:
                raise MeasureError(f"{table.path}: buffer output resistance at phase {90 * phase} "
                                   f"is {rout[band][phase]:.4g} ohm at {tone / 1e6:.4g} MHz")
    return gain, corner, rout


def outstage_block(context):
    wrap(context, "model_outstage.sp", "model_outstage")
    outputs = ["model_outstage_port1.dat", "model_outstage_port2.dat"]
    ngspice(context, "model_outstage", outputs)

    gain = {band: np.zeros(2) for band in BANDS}
    cin = {band: np.zeros(PHASES) for band in BANDS}
    for port, (output, drive) in enumerate((("out_i", "in_i"), ("out_q", "in_q"))):
        table = datafile.read_table(context.folder / outputs[port], min_rows=1)
        frequency = datafile.increasing_scale(table, "frequency")
        for band, tone in TONES.items():
            row = row_at(frequency, tone, table.path)
            gain[band][port] = real_gain(table.complex(output)[row] / table.complex(drive)[row], table.path)
            for phase in (port, port + 2):
                cin[band][phase] = table.complex(f"y_{90 * phase}")[row].imag / (2 * math.pi * tone)
                if not cin[band][phase] > 0:
                    raise MeasureError(f"{table.path}: output-stage input capacitance at phase {90 * phase} "
                                       f"is {cin[band][phase]:.4g} F at {tone / 1e6:.4g} MHz")
    return gain, cin


# The whole circuit as the ac bench drives it in each band, measured by
# the superposition code itself at the band's tone. Both decks write
# ac_port1.dat and ac_port2.dat, so each pair is renamed once read.
def whole_circuit(context, band):
    name = f"model_{AC_DECKS[band]}"
    wrap(context, f"{AC_DECKS[band]}.sp", name)
    ngspice(context, name, ["ac_port1.dat", "ac_port2.dat"])
    frequency, t11, t21, t12, t22 = superposition.read_ac_pair(context.folder, sweep=superposition.SWEEP)
    for port in (1, 2):
        (context.folder / f"ac_port{port}.dat").replace(context.folder / f"{name}_port{port}.dat")
    result = superposition.analyse(frequency, t11, t21, t12, t22, band=PASSBANDS[band], spot=TONES[band])
    spot = superposition.resample(frequency, np.array([TONES[band]]), t11, t21, t12, t22)
    wanted, _ = superposition.sequences(*spot)
    gains = [float(superposition.gain_db(wanted[port])[0]) for port in (0, 1)]
    return result[f"irr_{bands.tag(TONES[band])}_db"], min(gains), max(gains)


ANALYSIS_TIME = re.compile(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)")


def start_transient(context, network):
    stop = (network.settle + network.window) / network.freq
    parameters = [("tran_step", network.step), ("tran_stop", stop), ("tran_freq", network.freq)]
    wrap(context, "model_tran.sp", "model_tran", parameters)
    return Deck(context, "model_tran", [])


def transient_seconds(deck):
    text = deck.finish()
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


def build_model(runner, simulator, folder):
    build = folder / f"model_{simulator}"
    build.mkdir(exist_ok=True)
    try:
        runner.build(simulator, build)
    except Exception as error:
        raise MeasureError(f"{simulator} model build failed: {error}") from None
    return build


def run_model(runner, simulator, parameters, build):
    try:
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

# Band 1's figures keep their names; band 2's carry a 2 or 20m
BAND_NAMES = {
    1: {"irr_transistor": "irr_transistor_db", "gain_transistor": "gain_transistor_db",
        "gain_transistor_max": "gain_transistor_max_db", "irr_python": "irr_python_db",
        "fit": "fit_notch_error_pct", "irr_model": "irr_model_db", "irr_icarus": "irr_model_icarus_db",
        "irr_error": "irr_error_db", "gain_min": "gain_model_min_db", "gain_max": "gain_model_max_db",
        "ac_difference": "model_ac_difference_db", "verilator": "model_verilator_s",
        "icarus": "model_icarus_s", "buffer": "buffer", "outstage": "outstage"},
    2: {"irr_transistor": "irr_transistor_20m_db", "gain_transistor": "gain2_transistor_db",
        "gain_transistor_max": "gain2_transistor_max_db", "irr_python": "irr_python_20m_db",
        "fit": "fit2_notch_error_pct", "irr_model": "irr_model_20m_db", "irr_icarus": "irr_model_icarus_20m_db",
        "irr_error": "irr_error_20m_db", "gain_min": "gain2_model_min_db", "gain_max": "gain2_model_max_db",
        "ac_difference": "model2_ac_difference_db", "verilator": "model2_verilator_s",
        "icarus": "model2_icarus_s", "buffer": "buffer2", "outstage": "outstage2"},
}


def stage_means(table):
    return [float(np.mean(table[stage])) for stage in range(STAGES)]


def bank_figures(networks):
    band1, band2 = networks[1], networks[2]
    if not np.any(band1.cb):
        return []
    residual = np.array([[band2.cg[model_fit.bank_node(stage, phase)] for phase in range(PHASES)]
                         for stage in range(1, STAGES + 1)])
    figures = []
    for stage, (bank, ron, residue, hold, leak) in enumerate(zip(
            stage_means(band1.cb), stage_means(band1.ron), stage_means(residual),
            stage_means(band2.rhold), stage_means(band2.roff)), start=1):
        figures += [(f"bank_cap_{stage}_pf", bank * 1e12), (f"bank_ron_{stage}_ohm", ron),
                    (f"bank_residual_{stage}_ff", residue * 1e15), (f"bank_hold_{stage}_kohm", hold / 1e3),
                    (f"bank_leak_{stage}_mohm", leak / 1e6)]
    return figures


def block_figures(band, gbuf, fhp, rout, gout, cin):
    names = BAND_NAMES[band]
    figures = [(f"{names['buffer']}_gain_{port}_db", 20 * math.log10(abs(gbuf[index])))
               for index, port in enumerate("iq")]
    if band == 1:
        figures += [(f"buffer_hp_{port}_mhz", fhp[index] / 1e6) for index, port in enumerate("iq")]
    figures += [(f"{names['buffer']}_rout_{90 * phase}_ohm", rout[phase]) for phase in range(PHASES)]
    figures += [(f"{names['outstage']}_gain_{port}_db", 20 * math.log10(abs(gout[index])))
                for index, port in enumerate("iq")]
    figures += [(f"{names['outstage']}_cin_{90 * phase}_ff", cin[phase] * 1e15) for phase in range(PHASES)]
    return figures


def measure(argv):
    parser = datafile.ArgumentParser(prog="model_bench.py")
    parser.parse_args(argv)
    context = Context()
    write_spiceinit(context.folder)

    # core: reduction and block notches in both bands; each stage's R is
    # fitted in band 1 and band 2 takes the same R
    reductions = reduce_core(context)
    targets = {}
    for band in BANDS:
        frequency, t11, t21, t12, t22 = core_block(context, band)
        targets[band] = model_fit.block_notches(frequency, t11, t21, t12, t22)
        note(f"band {band} block notches " + " ".join(f"{value / 1e6:.5f}" for value in targets[band]) + " MHz")
    scales, _, start_error = model_fit.fit_stage_scales(reductions[1].network, targets[1], GRIDS[1])

    # buffers and output stages at both tones
    gbuf, fhp, rout = buffer_block(context)
    gout, cin = outstage_block(context)

    # a parameter file a band, then the notches and AC of what each holds
    networks, files, fit_error, python = {}, {}, {}, {}
    for band in BANDS:
        network = reductions[band].network.scaled(scales)
        network.rout, network.gbuf, network.fhp = rout[band], gbuf[band], fhp
        network.cin, network.gout = cin[band], gout[band]
        network.step, network.freq = STEP, TONES[band]
        network.settle, network.window = RECORDS[band]
        files[band] = context.folder / ("model.params" if band == 1 else f"model{band}.params")
        model_fit.write_parameters(files[band], network)
        networks[band] = model_fit.read_parameters(files[band])
        notches = model_fit.network_notches(networks[band], GRIDS[band])
        fit_error[band] = 100 * float(np.max(np.abs(notches / targets[band] - 1)))
        response = model_fit.model_response(networks[band], [TONES[band]])
        python[band] = model_fit.figures_at_tone(*[value[0] for value in response])

    figures = [("fit_start_error_pct", start_error)]
    figures += [(f"r_scale_{stage + 1}", scales[stage]) for stage in range(STAGES)]
    figures += bank_figures(networks)
    transistors = {}
    for band in BANDS:
        names = BAND_NAMES[band]
        transistors[band] = whole_circuit(context, band)
        figures += [(names["irr_transistor"], transistors[band][0]),
                    (names["gain_transistor"], transistors[band][1]),
                    (names["gain_transistor_max"], transistors[band][2]),
                    (names["irr_python"], python[band]["irr_db"]),
                    (names["fit"], fit_error[band])]
        figures += block_figures(band, gbuf[band], fhp, rout[band], gout[band], cin[band])
    datafile.print_figures(figures)

    # The model in both simulators, each built once. Band 1's transient
    # on transistors, for the speed figures, runs beside them, since
    # they use no ngspice.
    runner = load_runner()
    transient = start_transient(context, networks[1])
    results, seconds = {band: {} for band in BANDS}, {band: {} for band in BANDS}
    try:
        for simulator in SIMULATORS:
            build = build_model(runner, simulator, context.folder)
            for band in BANDS:
                phasors, seconds[band][simulator] = run_model(runner, simulator, files[band], build)
                results[band][simulator] = model_fit.figures_at_tone(*phasors)
    except BaseException:
        transient.stop()
        raise

    keys = ("irr_port1_db", "irr_port2_db", "gain_port1_db", "gain_port2_db")
    simulators = max(abs(results[band]["verilator"][key] - results[band]["icarus"][key])
                     for band in BANDS for key in keys)
    figures = [("sim_difference_db", simulators)]
    for band in BANDS:
        names = BAND_NAMES[band]
        verilator, icarus = results[band]["verilator"], results[band]["icarus"]
        against_python = max(abs(results[band][simulator][key] - python[band][key])
                             for simulator in SIMULATORS for key in keys)
        error = max(abs(results[band][simulator]["irr_db"] - transistors[band][0]) for simulator in SIMULATORS)
        figures += [(names["irr_model"], verilator["irr_db"]),
                    (names["irr_icarus"], icarus["irr_db"]),
                    (names["irr_error"], error),
                    (names["gain_min"], verilator["gain_min_db"]),
                    (names["gain_max"], verilator["gain_max_db"]),
                    (names["ac_difference"], against_python),
                    (names["verilator"], seconds[band]["verilator"]),
                    (names["icarus"], seconds[band]["icarus"])]
    datafile.print_figures(figures)

    # analysis time against the transistors, band 1
    transistor_seconds = transient_seconds(transient)
    datafile.print_figures([
        ("ngspice_tran_s", transistor_seconds),
        ("model_speedup_verilator", transistor_seconds / seconds[1]["verilator"]),
        ("model_speedup_icarus", transistor_seconds / seconds[1]["icarus"]),
    ])
    return 0


def main(argv=None):
    return datafile.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
