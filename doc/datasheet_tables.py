#!/usr/bin/env python3
# ------------------------------------------------------------------
# datasheet_tables.py: datasheet tables from a sign-off run
# ------------------------------------------------------------------

import argparse
import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import numpy as np  # noqa: E402

import datafile  # noqa: E402
import nodal_montecarlo  # noqa: E402
import powerdown  # noqa: E402
from datafile import MeasureError  # noqa: E402

COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLE  = re.compile(r"^(\S+) sample (\d+)$")
FIGURE  = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*?)\s*$")

MODEL_FIGURES = (
    ("irr_model_db",            "Image rejection at 10 MHz, model in Verilator",       "dB"),
    ("irr_model_icarus_db",     "Image rejection at 10 MHz, model in Icarus Verilog",  "dB"),
    ("irr_transistor_db",       "Image rejection at 10 MHz, transistors",              "dB"),
    ("irr_error_db",            "Model against transistors",                           "dB"),
    ("sim_difference_db",       "Verilator against Icarus Verilog",                    "dB"),
    ("gain_model_min_db",       "Model passband gain, lowest",                         "dB"),
    ("gain_model_max_db",       "Model passband gain, highest",                        "dB"),
    ("gain_transistor_db",      "Passband gain at 10 MHz, transistors",                "dB"),
    ("fit_notch_error_pct",     "Worst notch of the fitted stages against the block",  "%"),
    ("model_speedup_verilator", "Speed against ngspice, Verilator",                    "times"),
    ("model_speedup_icarus",    "Speed against ngspice, Icarus Verilog",               "times"),
    ("buffer_gain_i_db",        "Buffer gain into the core at 10 MHz, port 1",         "dB"),
    ("buffer_hp_i_mhz",         "Buffer high-pass corner, port 1",                     "MHz"),
    ("buffer_rout_0_ohm",       "Buffer output resistance at 10 MHz, ph0",             "ohm"),
    ("outstage_gain_i_db",      "Output-stage gain at 10 MHz, port 1",                 "dB"),
    ("outstage_cin_0_ff",       "Output-stage input capacitance at 10 MHz, o0",        "fF"),
    ("irr_model_20m_db",        "Band 2: image rejection at 20 MHz, model in Verilator", "dB"),
    ("irr_transistor_20m_db",   "Band 2: image rejection at 20 MHz, transistors",      "dB"),
    ("irr_error_20m_db",        "Band 2: model against transistors",                   "dB"),
    ("gain2_model_min_db",      "Band 2: model passband gain, lowest",                 "dB"),
    ("gain2_model_max_db",      "Band 2: model passband gain, highest",                "dB"),
    ("gain2_transistor_db",     "Band 2: passband gain at 20 MHz, transistors",        "dB"),
    ("fit2_notch_error_pct",    "Band 2: worst notch with band 1's R against the block", "%"),
    ("bank_ron_1_ohm",          "Bank switch on resistance, stage 1",                  "ohm"),
    ("bank_ron_2_ohm",          "Bank switch on resistance, stage 2",                  "ohm"),
    ("bank_ron_3_ohm",          "Bank switch on resistance, stage 3",                  "ohm"),
    ("bank_residual_1_ff",      "Off bank's plate to ground, stage 1",                 "fF"),
    ("bank_residual_2_ff",      "Off bank's plate to ground, stage 2",                 "fF"),
    ("bank_residual_3_ff",      "Off bank's plate to ground, stage 3",                 "fF"),
)

POWERDOWN_FIGURES = (
    ("pd_current_ua",          "Supply current with pd high, settled",          "uA"),
    ("pd_current_powerup_ua",  "Supply current with pd high, after power-up",   "uA"),
    ("wake_us",                "Wake-up, latest of the three",                  "us"),
    ("wake_core_us",           "Wake-up of the core current",                   "us"),
    ("wake_irr_db",            "Image rejection, 2 us window",                  "dB"),
    ("wake_gain_error_db",     "Gain error against running, 2 us window",       "dB"),
    ("wake_irr_1us_db",        "Image rejection, 1 us window",                  "dB"),
    ("wake_gain_error_1us_db", "Gain error against running, 1 us window",       "dB"),
    ("pair_gate_peak_v",       "Highest pair gate, power-up and pd fall",       "V"),
    ("tail_vds_min_v",         "Lowest tail Vds in the 2 us after pd falls",    "V"),
)

START_FIGURES = (
    ("start_core_mv",     "Core resistor node rb",            "mV"),
    ("start_ng_mv",       "Core mirror gate ng",              "mV"),
    ("start_pg_mv",       "pg under vdd",                     "mV"),
    ("start_current_pct", "Supply current against running",   "%"),
)

NOISE_BLOCKS = (
    ("outstage", "Output stage of port 1"),
    ("rcpf",     "RCPF core"),
    ("buffer_i", "Buffer of port 1"),
    ("buffer_q", "Buffer of port 2"),
    ("bias",     "Bias"),
    ("total",    "Total"),
)
NOISE_SPOTS = ("10m", "20m")

LEAF_CONFIGS = ("signoff/ppf_buffer.toml", "signoff/ppf_outstage.toml", "signoff/ppf_bias.toml")

# Own rows of band 2, which the datasheet and the README give apart
BAND2 = {"irr_band2", "irr_mismatch2", "gain2_low", "gain2_high", "thd2", "headroom2", "noise2", "function2",
         "model_agreement2", "model_gain2_low", "model_gain2_high"}

DECIMALS = {"dB": 2, "dBc": 1, "mV": 1, "us": 2, "mW": 2, "nV/rtHz": 1, "MHz": 3,
            "deg": 2, "uA": 1, "V": 3, "um2": 0, "%": 2, "times": 1, "ohm": 1, "fF": 0, "": 3}


# ------------------------------------------------------------------
# Configuration
# ------------------------------------------------------------------

def load_config(path, root=ROOT, seen=None):
    path = Path(path)
    full = path if path.is_absolute() else root / path
    seen = set() if seen is None else seen
    if full in seen:
        raise MeasureError(f"{path}: included twice")
    seen.add(full)
    if not full.is_file():
        raise MeasureError(f"{path}: configuration not found")
    try:
        data = tomllib.loads(full.read_text())
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{path}: {error}") from None

    config = {"corners": [], "specs": [], "benches": []}
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        part = load_config(include, root, seen)
        for key in config:
            config[key] += part[key]
    config["corners"] += [corner["name"] for corner in data.get("corner", [])]
    config["specs"] += [dict(spec, source=str(path)) for spec in data.get("spec", [])]
    config["benches"] += [bench["name"] for bench in data.get("bench", [])]
    return config


# ------------------------------------------------------------------
# Run
# ------------------------------------------------------------------

def run_folder(path):
    folder = Path(path)
    if not (folder / "values.csv").is_file():
        raise MeasureError(f"{folder}: no values.csv, not a sign-off run folder")
    return folder


def read_values(folder):
    path = folder / "values.csv"
    with open(path, newline="") as stream:
        reader = csv.reader(stream)
        header = next(reader, None)
        if header != COLUMNS:
            raise MeasureError(f"{path}: header is {header}, expected {','.join(COLUMNS)}")
        rows = []
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(COLUMNS):
                raise MeasureError(f"{path}: line {number} has {len(fields)} fields, expected {len(COLUMNS)}")
            row = dict(zip(COLUMNS, fields))
            try:
                row["value"] = float(row["value"])
            except ValueError:
                raise MeasureError(f"{path}: line {number} holds a value that is not a number") from None
            if not math.isfinite(row["value"]):
                raise MeasureError(f"{path}: line {number} holds a value that is not finite")
            rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no values")
    return rows


def run_label(folder):
    digest = hashlib.sha256((folder / "values.csv").read_bytes()).hexdigest()[:8]
    label = f"sign-off run {digest}"
    report = folder.parent / "report.json"
    details = {}
    if report.is_file():
        try:
            data = json.loads(report.read_text())
        except json.JSONDecodeError:
            raise MeasureError(f"{report}: not valid JSON") from None
        details = {"version": data.get("version"), "verdict": data.get("verdict"), "checks": data.get("checks", {})}
    return label, digest, details


# Which netlist of the RCPF core a bench ran, from the cells it was
# given. signoff heads an extraction "extracted by Magic". A core with
# no substrate tap of its own has its rppd bodies on untied_substrate,
# while the banked core's NMOS ties them to vss.
def core_source(folder, bench, corner):
    cells = folder / bench / corner / "cells.spice"
    if not cells.is_file():
        raise MeasureError(f"{cells}: not found, so the netlist of the figure is unknown")
    text = cells.read_text(errors="replace")
    match = re.search(r"^\.subckt ppf_rcpf\b.*?^\.ends", text, re.S | re.M | re.I)
    if not match:
        return "schematic"
    if re.search(r"^\*\s*ppf_rcpf, extracted\b[^\n]*\n\.subckt ppf_rcpf\b", text, re.M | re.I):
        return "extracted core"
    return "extracted core" if "untied_substrate" in match.group(0) else "schematic"


def row_source(folder, spec, wheres):
    bench = spec["figure"].split(".")[0]
    if bench == "model":
        return "model"
    if bench not in {path.name for path in folder.iterdir() if path.is_dir()}:
        return "layout"
    sources = set()
    for where in wheres:
        match = SAMPLE.match(where)
        corner = f"{match.group(1)}_sample_{match.group(2)}" if match else where
        sources.add(core_source(folder, bench, corner))
    return ", ".join(sorted(sources))


# ------------------------------------------------------------------
# Figures of one row
# ------------------------------------------------------------------

# Values under 1 keep two significant digits, so a small current or
# ratio never prints as zero.
def number(value, unit):
    if value is None:
        return ""
    decimals = DECIMALS.get(unit, 3)
    if unit == "um2":
        return f"{value:,.0f}"
    if 0 < abs(value) < 1:
        decimals = max(decimals, 1 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts) + (f" {unit}" if unit and parts else "")
    return text + (" (stretch)" if spec.get("stretch") else "")


def worse(spec, values):
    return min(values) if "min" in spec else max(values)


def row_figures(spec, values, corners):
    mine = [row for row in values if row["row"] == spec["name"]]
    if not mine:
        return None
    units = {row["unit"] for row in mine}
    if spec.get("unit") and units != {spec["unit"]}:
        raise MeasureError(f"row {spec['name']}: unit {sorted(units)} in the run, {spec['unit']} in the configuration")

    if spec.get("samples"):
        samples = [row for row in mine if SAMPLE.match(row["where"])]
        if len(samples) != spec["samples"]:
            raise MeasureError(f"row {spec['name']}: {len(samples)} samples in the run, {spec['samples']} configured")
        data = np.array([row["value"] for row in samples])
        return {
            "kind": "samples",
            "count": len(data),
            "worst": worse(spec, data),
            "mean": float(np.mean(data)),
            "std": float(np.std(data, ddof=1)),
            "wheres": [row["where"] for row in samples],
            "netlist": {row["netlist"] for row in samples},
        }

    by_corner = {row["where"]: row["value"] for row in mine if row["where"] in corners}
    others = [row for row in mine if row["where"] not in corners]
    if others and by_corner:
        raise MeasureError(f"row {spec['name']}: values at {others[0]['where']!r}, which is no corner")
    if others:
        return {"kind": "single", "value": others[0]["value"], "where": others[0]["where"],
                "wheres": [], "netlist": {row["netlist"] for row in others}}
    data = list(by_corner.values())
    return {
        "kind": "corners",
        "min": min(data),
        "typ": by_corner.get("tt"),
        "max": max(data),
        "corners": [corner for corner in corners if corner in by_corner],
        "wheres": list(by_corner),
        "netlist": {row["netlist"] for row in mine},
    }


# ------------------------------------------------------------------
# reStructuredText
# ------------------------------------------------------------------

def list_table(header, rows, widths=None):
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            text = str(cell) if str(cell) else " "
            lines.append(("   * - " if index == 0 else "     - ") + text)
    lines.append("")
    return lines


def corner_span(figures, corners):
    if figures["corners"] == corners:
        return "all five" if len(corners) == 5 else "all"
    return ", ".join(figures["corners"])


def spec_table(folder, config, values, specs):
    corners = config["corners"]
    rows = []
    for spec in specs:
        unit = spec.get("unit", "")
        figures = row_figures(spec, values, corners)
        if figures is None:
            rows.append([spec.get("about", spec["name"]), limit_text(spec), "", "", "", unit,
                         "not measured in this run", ""])
            continue
        source = row_source(folder, spec, figures["wheres"])
        if figures["kind"] == "samples":
            rows.append([spec.get("about", spec["name"]), limit_text(spec),
                         f"{number(figures['worst'], unit)} (worst)", f"{number(figures['mean'], unit)} (mean)", "",
                         unit, f"{figures['count']} samples at tt, standard deviation "
                         f"{number(figures['std'], unit)} {unit}", source])
        elif figures["kind"] == "single":
            rows.append([spec.get("about", spec["name"]), limit_text(spec), "",
                         number(figures["value"], unit), "", unit, figures["where"], source])
        else:
            rows.append([spec.get("about", spec["name"]), limit_text(spec), number(figures["min"], unit),
                         number(figures["typ"], unit), number(figures["max"], unit), unit,
                         corner_span(figures, corners), source])
    return list_table(["Row", "Limit", "Min", "Typ (tt)", "Max", "Unit", "Corners", "Source"],
                      rows, widths=[34, 14, 8, 10, 8, 7, 10, 9])


def ac_nominal(folder, corner="tt"):
    path = folder / "ac" / corner / "post.log"
    figures = read_figures(path)
    if "irr_10m_db" not in figures:
        raise MeasureError(f"{path}: no irr_10m_db")
    return figures["irr_10m_db"]


def read_figures(path, names=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    figures = {}
    for number_, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        match = FIGURE.match(line)
        if not match or (names is not None and match.group(1) not in names):
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}: line {number_} gives {name} as {text!r}, not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}: line {number_} gives {name} as {text!r}, not finite")
        if name in figures and figures[name] != value:
            raise MeasureError(f"{path}: {name} is printed twice with different values")
        figures[name] = value
    return figures


def sample_values(path, row):
    values = [entry["value"] for entry in read_values(path) if entry["row"] == row and SAMPLE.match(entry["where"])]
    if len(values) < 2:
        raise MeasureError(f"{path / 'values.csv'}: {len(values)} samples of {row}")
    return np.array(values)


def mismatch_tables(folder, values, spec, rcpf_folder=None):
    lines = []
    whole = np.array([row["value"] for row in values if row["row"] == spec["name"] and SAMPLE.match(row["where"])])
    if len(whole) < 2:
        return ["The mismatch row was not measured in this run.", ""]
    result = nodal_montecarlo.run()
    nodal = nodal_montecarlo.distribution(result["irr_db"])
    columns = [nodal_montecarlo.distribution(whole, worst_of=len(whole)), nodal]
    header = ["Statistic (dB)", f"ngspice, whole filter ({len(whole)} samples)",
              f"Nodal, RCPF alone ({result['samples']} samples)"]
    nominals = [ac_nominal(folder), result["nominal_db"]]
    if rcpf_folder is not None:
        rcpf = sample_values(rcpf_folder, "irr_rcpf_mismatch")
        columns.append(nodal_montecarlo.distribution(rcpf))
        header.append(f"ngspice, RCPF alone ({len(rcpf)} samples)")
        nominals.append(None)

    def line(label, key):
        return [label] + [number(column.get(key), "dB") if column.get(key) is not None else "" for column in columns]

    rows = [
        ["Without mismatch"] + [number(value, "dB") if value is not None else "" for value in nominals],
        line("Mean", "mean"),
        line("Standard deviation", "std"),
        line("Worst sample", "worst"),
        line("Worst of 30, mean over batches of 30", "worst_of_batch_mean"),
        line("1 % quantile", "q0.01"),
        line("5 % quantile", "q0.05"),
        line("Median", "q0.5"),
        line("95 % quantile", "q0.95"),
    ]
    lines += list_table(header, rows)
    return lines


def stage_table():
    rows = []
    for row in nodal_montecarlo.stage_sigmas():
        rows.append([str(row["stage"]), f"{row['r_ohm']:.1f}", f"{1e12 * row['c_f']:.3f}",
                     f"{100 * row['sigma_r']:.3f}", f"{100 * row['sigma_c']:.4f}",
                     f"{3 * row['sigma_rc']:.2e}"])
    return list_table(["Stage", "R (ohm)", "C (pF)", "sigma R (%)", "sigma C (%)", "RC, 3 sigma"], rows)


def budget_table():
    result = nodal_montecarlo.run()
    rows = [
        ["Equiripple floor at 10 MHz", "4.8e-4", f"{result['floor']:.2e}"],
        ["R ratio mismatch, 3 sigma", "1.2e-3", f"{result['image_r']:.2e}"],
        ["C ratio mismatch, 3 sigma", "1e-4", f"{result['image_c']:.2e}"],
    ]
    return list_table(["Term, image against wanted", "Architecture budget", "Nodal analysis"], rows)


def units_table(units_folder):
    rows = []
    for row in nodal_montecarlo.unit_check(units_folder):
        rows.append([str(row["stage"]), str(row["count"]),
                     f"{100 * row['r_sigma']:.3f}", f"{100 * row['r_sigma_model']:.3f}",
                     f"{100 * row['r_mean_offset']:+.3f}",
                     f"{100 * row['c_sigma']:.4f}", f"{100 * row['c_sigma_model']:.4f}",
                     f"{100 * row['c_mean_offset']:+.4f}"])
    return list_table(["Stage", "Units", "sigma R, ngspice (%)", "sigma R, model (%)", "mean R offset (%)",
                       "sigma C, ngspice (%)", "sigma C, model (%)", "mean C offset (%)"], rows)


OPERATING = (
    ("run.log",  "i_supply_ua",   "Supply current",                              "uA"),
    ("post.log", "power_mw",      "Supply power",                                "mW"),
    ("run.log",  "i_core_ua",     "Core current",                                "uA"),
    ("run.log",  "i_follower_ua", "Buffer current source MC, each side",         "uA"),
    ("run.log",  "i_tail_ua",     "Output tail current, each side",              "uA"),
    ("run.log",  "v_cs_v",        "V_cs, vdd minus the RCPF input level",        "V"),
    ("run.log",  "tail_ir_v",     "Tail current times a 2 x 20 um rppd bar",     "V"),
)


def operating_table(folder, corners):
    rows = []
    for log, name, about, unit in OPERATING:
        cells = []
        for corner in corners:
            figures = read_figures(folder / "startup" / corner / log, {name})
            if name not in figures:
                raise MeasureError(f"{folder / 'startup' / corner / log}: no {name}")
            cells.append(f"{figures[name]:.3f}" if unit == "V" else number(figures[name], unit))
        rows.append([f"{about} ({unit})"] + cells)
    return list_table(["Quantity"] + corners, rows)


# One figure a row and one corner a column, from each corner's log of
# a bench; a bench missing from the run reads not run. absent gives the
# text of a figure that the bench leaves out by design, or None when
# its absence is a fault.
def bench_figures_table(folder, corners, bench, log, listed, absent=None):
    logs = {corner: folder / bench / corner / log for corner in corners}
    present = {corner: path for corner, path in logs.items() if path.is_file()}
    if not present:
        return [f"The {bench} bench was not run in this run, so its table reads not run.", "",
                *list_table(["Figure"] + corners, [[f"{bench.capitalize()} bench"] + ["not run"] * len(corners)])]
    names = [name for name, _, _ in listed]
    figures = {}
    for corner, path in present.items():
        figures[corner] = read_figures(path, names)
        missing = [name for name in names if name not in figures[corner]
                   and (absent is None or absent(name, figures[corner]) is None)]
        if missing:
            raise MeasureError(f"{path}: no {', '.join(missing)}")

    def cell(corner, name, unit):
        if corner not in figures:
            return "not run"
        if name not in figures[corner]:
            return absent(name, figures[corner])
        return number(figures[corner][name], unit)

    rows = []
    for name, about, unit in listed:
        rows.append([f"{about} ({unit})"] + [cell(corner, name, unit) for corner in corners])
    return list_table(["Figure"] + corners, rows)


def model_table(folder, corners):
    return bench_figures_table(folder, corners, "model", "command.log", MODEL_FIGURES)


# The bench gives no rejection for a window whose wanted tone lies more
# than its tone window from the running gain, and says so. Only the
# early window may go without one.
def early_window_absent(name, figures):
    error = figures.get("wake_gain_error_1us_db")
    if name == "wake_irr_1us_db" and error is not None and error > powerdown.TONE_WINDOW:
        return "no tone"
    return None


def powerdown_table(folder, corners):
    return bench_figures_table(folder, corners, "powerdown", "post.log", POWERDOWN_FIGURES, early_window_absent)


def powerdown_start_table(folder, corners):
    return bench_figures_table(folder, corners, "powerdown", "post.log", START_FIGURES)


def noise_table(folder, corner="tt"):
    path = folder / "noise" / corner / "post.log"
    if not path.is_file():
        return [f"The noise bench was not run at {corner} in this run.", ""]
    names = {f"noise_{block}_{spot}_nv" for block, _ in NOISE_BLOCKS for spot in NOISE_SPOTS}
    figures = read_figures(path, names)
    missing = sorted(names - set(figures))
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    rows = [[about] + [number(figures[f"noise_{block}_{spot}_nv"], "nV/rtHz") for spot in NOISE_SPOTS]
            for block, about in NOISE_BLOCKS]
    return list_table(["Block", "At 10 MHz (nV/rtHz)", "At 20 MHz (nV/rtHz)"], rows)


# A leaf's run sits beside the filter's, as signoff lays runs out
def leaf_folder(leaf_root, config_path):
    if leaf_root is None:
        return None
    folder = Path(leaf_root) / Path(config_path).stem / "spec"
    return folder if (folder / "values.csv").is_file() else None


def leaf_table(leaf_root, configs=LEAF_CONFIGS):
    rows = []
    corners = None
    for config_path in configs:
        config = load_config(config_path)
        corners = corners or config["corners"]
        if config["corners"] != corners:
            raise MeasureError(f"{config_path}: corners {config['corners']} differ from {corners}")
        cell = Path(config_path).stem
        folder = leaf_folder(leaf_root, config_path)
        if folder is None:
            rows += [[cell, spec.get("about", spec["name"]), limit_text(spec)] + ["not run"] * len(corners) + [""]
                     for spec in config["specs"]]
            continue
        values = read_values(folder)
        label, _, details = run_label(folder)
        verdict = f", {details['verdict']}" if details.get("verdict") else ""
        for spec in config["specs"]:
            unit = spec.get("unit", "")
            mine = {row["where"]: row for row in values if row["row"] == spec["name"]}
            if not mine:
                rows.append([cell, spec.get("about", spec["name"]), limit_text(spec)]
                            + ["not measured"] * len(corners) + [f"{label}{verdict}"])
                continue
            strays = sorted(set(mine) - set(corners))
            if strays:
                raise MeasureError(f"{folder / 'values.csv'}: row {spec['name']} at {strays[0]!r}, which is no corner")
            units = {row["unit"] for row in mine.values()}
            if unit and units != {unit}:
                raise MeasureError(f"row {spec['name']}: unit {sorted(units)} in {folder}, {unit} in {config_path}")
            netlists = ", ".join(sorted({row["netlist"] for row in mine.values()}))
            rows.append([cell, spec.get("about", spec["name"]), limit_text(spec)]
                        + [number(mine[corner]["value"], unit) if corner in mine else "" for corner in corners]
                        + [f"{label}{verdict}, {netlists}"])
    return list_table(["Cell", "Row", "Limit"] + corners + ["Run"], rows)


def leaf_labels(leaf_root, configs=LEAF_CONFIGS):
    labels = []
    for config_path in configs:
        cell = Path(config_path).stem
        folder = leaf_folder(leaf_root, config_path)
        if folder is not None:
            labels.append(f"{run_label(folder)[0]} ({cell})")
        else:
            labels.append(f"no run ({cell})")
    return ", ".join(labels[:-1]) + " and " + labels[-1] if len(labels) > 1 else "".join(labels)


def core_table(core_folder, core_config):
    if core_folder is None:
        rows = [[spec.get("about", spec["name"]), limit_text(spec), "not measured in this run", "", ""]
                for spec in core_config["specs"]]
        return list_table(["Row", "Limit", "Value", "Corners", "Netlist"], rows)
    values = read_values(core_folder)
    rows = []
    for spec in core_config["specs"]:
        unit = spec.get("unit", "")
        figures = row_figures(spec, values, core_config["corners"])
        if figures is None:
            rows.append([spec.get("about", spec["name"]), limit_text(spec), "not measured in this run", "", ""])
            continue
        netlist = ", ".join(sorted(figures["netlist"]))
        if figures["kind"] == "single":
            rows.append([spec.get("about", spec["name"]), limit_text(spec),
                         f"{number(figures['value'], unit)} {unit}", figures["where"], netlist])
        else:
            text = f"{number(figures['min'], unit)} to {number(figures['max'], unit)} {unit}"
            rows.append([spec.get("about", spec["name"]), limit_text(spec), text,
                         ", ".join(figures["corners"]), netlist])
    label, _, details = run_label(core_folder)
    for check in ("drc", "lvs", "pex"):
        entry = details.get("checks", {}).get(check)
        if entry:
            text = "; ".join(item["text"] for item in entry.get("items", []))
            rows.append([check.upper() if check != "pex" else "Extraction", "", f"{entry['status']}: {text}", "", "layout"])
    return list_table(["Row", "Limit", "Value", "Corners", "Netlist"], rows)


# ------------------------------------------------------------------
# File
# ------------------------------------------------------------------

def part(name, lines):
    return [f".. part {name}", ""] + lines + [f".. end {name}", ""]


def generate(folder, config_path, core_folder=None, core_config_path=None, rcpf_folder=None, units_folder=None,
             leaf_root=None):
    folder = run_folder(folder)
    config = load_config(config_path)
    values = read_values(folder)
    label, digest, details = run_label(folder)
    known = {spec["name"] for spec in config["specs"]}
    strays = sorted({row["row"] for row in values} - known)
    if strays:
        raise MeasureError(f"{folder / 'values.csv'}: rows {', '.join(strays)} are not in {config_path}")

    limits = [spec for spec in config["specs"] if "limits" in spec["source"]]
    own = [spec for spec in config["specs"] if "limits" not in spec["source"] and spec["name"] not in BAND2]
    band2 = [spec for spec in config["specs"] if spec["name"] in BAND2]
    mismatch = [spec for spec in config["specs"] if spec.get("samples") and spec["name"] not in BAND2]

    lines = [
        f".. Generated by doc/datasheet_tables.py from {label}",
        f".. ({folder}/values.csv, sha256 {digest}), with {config_path}. Do not edit.",
        "",
    ]
    version = f", signoff {details['version']}, verdict {details['verdict']}" if details else ""
    core_label = run_label(run_folder(core_folder))[0] if core_folder else "no run"
    lines += part("run", [
        f".. |run| replace:: {label}",
        f".. |run-detail| replace:: {label} (``signoff run {config_path}``{version})",
        f".. |core-run| replace:: {core_label}",
        f".. |leaf-runs| replace:: {leaf_labels(leaf_root)}",
        "",
    ])
    lines += part("specification", spec_table(folder, config, values, limits))
    lines += part("own", spec_table(folder, config, values, own))
    lines += part("band2", spec_table(folder, config, values, band2))
    lines += part("operating", operating_table(folder, config["corners"]))
    lines += part("pd start", powerdown_start_table(folder, config["corners"]))
    lines += part("powerdown", powerdown_table(folder, config["corners"]))
    lines += part("noise", noise_table(folder))
    for spec in mismatch:
        lines += part("mismatch", mismatch_tables(folder, values, spec, run_folder(rcpf_folder) if rcpf_folder else None))
    lines += part("stages", stage_table())
    lines += part("budget", budget_table())
    lines += part("units", units_table(datafile.run_folder(units_folder)) if units_folder
                  else ["The unit check was not run.", ""])
    lines += part("model", model_table(folder, config["corners"]))
    if core_config_path:
        lines += part("core", core_table(run_folder(core_folder) if core_folder else None, load_config(core_config_path)))
    lines += part("leaves", leaf_table(leaf_root))
    return "\n".join(lines).rstrip() + "\n"


def measure(argv):
    parser = datafile.ArgumentParser(prog="datasheet_tables.py")
    parser.add_argument("run", help="sign-off run folder holding values.csv")
    parser.add_argument("--config", default="signoff/polyphase.toml")
    parser.add_argument("--core-run")
    parser.add_argument("--core-config", default="signoff/ppf_rcpf.toml")
    parser.add_argument("--rcpf-mismatch-run")
    parser.add_argument("--units")
    parser.add_argument("--leaf-runs", help="folder holding each leaf's run as CELL/spec, "
                        "by default the folder two levels above the run")
    parser.add_argument("--output", default="doc/datasheet_tables.rst")
    options = parser.parse_args(argv)
    leaf_root = options.leaf_runs if options.leaf_runs else Path(options.run).resolve().parent.parent
    text = generate(options.run, options.config, options.core_run, options.core_config,
                    options.rcpf_mismatch_run, options.units, leaf_root)
    Path(options.output).write_text(text)
    print(f"wrote {options.output}")
    return 0


def main(argv=None):
    return datafile.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
