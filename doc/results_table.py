#!/usr/bin/env python3
# ------------------------------------------------------------------
# results_table.py: results table of sign-off runs by corner
# ------------------------------------------------------------------

import hashlib
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "measure"))

import datafile  # noqa: E402
from datafile import MeasureError  # noqa: E402
from datasheet_tables import BAND2, load_config, number, read_values, run_folder  # noqa: E402

CORNERS = ("tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
START   = "<!-- results table: make readme-table writes it from the sign-off run -->"
END     = "<!-- end of results table -->"

# Rows in the order of the README's results table. Decimals of None
# take the datasheet's rule, so a small current or ratio keeps two
# significant digits.
ROWS = (
    ("irr_band",          "Image rejection, 7 to 14 MHz",                                  2),
    ("irr_mismatch",      "Image rejection at 10 MHz, worst of 30 mismatch samples",       2),
    ("gain_low",          "Passband gain, 7 to 14 MHz, lowest",                            2),
    ("gain_high",         "Passband gain, 7 to 14 MHz, highest",                           2),
    ("thd",               "THD at 400 mVppd, 10 MHz",                                      1),
    ("noise",             "Input-referred noise at 10 MHz (.noise, single port)",          1),
    ("power",             "Supply power",                                                  2),
    ("startup",           "Bias start-up",                                                 2),
    ("function_tt",       "Image rejection of a 10 MHz tone from power-up, typical row",   1),
    ("function",          "Image rejection of a 10 MHz tone from power-up",                1),
    ("model_agreement",   "Model against transistors, image rejection at 10 MHz",          2),
    ("irr_band_typical",  "Image rejection, 7 to 14 MHz, typical stretch row",             2),
    ("irr_slow_hot",      "Image rejection, 7 to 14 MHz, slow_hot stretch row",            2),
    ("noise_margin",      "Noise at 10 MHz with margin for the second band (own row)",     1),
    ("rppd_noise",        "Bare rppd noise against 4kTR (own row)",                        3),
    ("gain_centred_low",  "Passband gain centred for the second band, lowest (own row)",   2),
    ("gain_centred_high", "Passband gain centred for the second band, highest (own row)",  2),
    ("model_gain_low",    "Model's passband gain at 10 MHz, lower port (own row)",         2),
    ("model_gain_high",   "Model's passband gain at 10 MHz, higher port (own row)",        2),
    ("model_fit",         "Model's fitted image notches against the block (own row)",      None),
    ("model_simulators",  "Model in Verilator against Icarus (own row)",                   None),
    ("headroom",          "Least margin above the knee at full scale (own row)",           1),
    ("output_order",      "Phase of out_q against out_i (own row)",                        0),
    ("function_order",    "Phase of out_q against out_i from power-up (own row)",          0),
    ("hp_corner",         "Input high-pass corner (own row)",                              2),
    ("core_running",      "Core current at the operating point (own row)",                 1),
    ("kick_off",          "Vbe/R kick current against the loop's (own row)",               None),
    ("pd_current",        "Supply current with pd high (own row, judged at tt)",           None),
    ("wake",              "Wake-up after pd falls (own row)",                              2),
    ("wake_irr",          "Image rejection 2 us after pd falls (own row)",                 1),
    ("wake_gain",         "Gain 2 us after pd falls, from running (own row)",              2),
    ("pair_gate",         "Pair gates under vdd + 0.1 V across both edges (own row)",      1),
    ("irr_band2",         "Band 2 image rejection, 14 to 28 MHz (own row)",                2),
    ("irr_mismatch2",     "Band 2 image rejection at 20 MHz, worst sample (own row)",      2),
    ("gain2_low",         "Band 2 passband gain, 14 to 28 MHz, lowest (own row)",          2),
    ("gain2_high",        "Band 2 passband gain, 14 to 28 MHz, highest (own row)",         2),
    ("thd2",              "Band 2 THD at 400 mVppd, 20 MHz (own row)",                     1),
    ("noise2",            "Band 2 noise at 20 MHz (.noise, single port, own row)",         1),
    ("function2",         "Band 2 rejection of a 20 MHz tone from power-up (own row)",     1),
    ("headroom2",         "Band 2 least margin above the knee at full scale (own row)",    1),
    ("model_agreement2",  "Band 2 model against transistors at 20 MHz (own row)",          2),
    ("model_gain2_low",   "Band 2 model's passband gain at 20 MHz, lower port (own row)",  2),
    ("model_gain2_high",  "Band 2 model's passband gain at 20 MHz, higher port (own row)", 2),
)

BAND2_INTRO = ("Band 2 is read in the same run, by the band-2 benches (ac2, thd2, noise2 and function2) "
               "and the model bench, with band at vdd.")


# ------------------------------------------------------------------
# Run folders
# ------------------------------------------------------------------

def read_status(folder):
    path = folder / "table.md"
    if not path.is_file():
        raise MeasureError(f"{path}: not found")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines() if line.strip()]
    if len(lines) < 3 or split_line(lines[0]) != HEADER or set(split_line(lines[1])) != {"---"}:
        raise MeasureError(f"{path}: not a signoff table with columns {', '.join(HEADER)} and at least one row")
    entries = []
    for number_, line in enumerate(lines[2:], start=3):
        cells = split_line(line)
        if len(cells) != len(HEADER) or not cells[0] or not cells[-1]:
            raise MeasureError(f"{path}: line {number_} is not a row of {len(HEADER)} cells with a status")
        entries.append(dict(zip(HEADER, cells)))
    return entries


def split_line(line):
    if not (line.startswith("|") and line.endswith("|")):
        return []
    return [cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line[1:-1])]


# Both files are written by signoff in one step, so every row with a
# figure must have its worst value in values.csv at the place named.
def read_run(folder, names):
    folder = run_folder(folder)
    values = read_values(folder)
    rows = {}
    for entry in read_status(folder):
        name = names.get(entry["Row"])
        if name is None:
            raise MeasureError(f"{folder / 'table.md'}: row {entry['Row']!r} is in no [[spec]] of the configuration")
        mine = [(row["where"], row["value"]) for row in values if row["row"] == name]
        units = {row["unit"] for row in values if row["row"] == name}
        if entry["Worst"]:
            try:
                worst = float(entry["Worst"])
            except ValueError:
                raise MeasureError(f"{folder / 'table.md'}: row {name} gives its worst as {entry['Worst']!r}") from None
            if not any(where == entry["Where"] and math.isclose(value, worst, rel_tol=1e-4, abs_tol=1e-12)
                       for where, value in mine):
                raise MeasureError(f"{folder}: row {name} is {worst:g} at {entry['Where']} in table.md, "
                                   "not so in values.csv")
        elif mine:
            raise MeasureError(f"{folder}: row {name} has figures in values.csv and none in table.md")
        if units - {entry["Unit"]}:
            raise MeasureError(f"{folder}: row {name} is in {sorted(units)} in values.csv, {entry['Unit']!r} in table.md")
        rows[name] = {"limit": entry["Limit"], "unit": entry["Unit"], "worst": entry["Where"],
                      "status": entry["Status"], "values": mine}
    strays = sorted({row["row"] for row in values} - set(rows))
    if strays:
        raise MeasureError(f"{folder / 'values.csv'}: rows {', '.join(strays)} are not in table.md")
    return rows


def read_runs(folders, config_path):
    names = {spec.get("about") or spec["name"]: spec["name"] for spec in load_config(config_path)["specs"]}
    rows = {}
    for folder in folders:
        for name, row in read_run(folder, names).items():
            if name in rows:
                raise MeasureError(f"row {name} is in more than one of the runs")
            rows[name] = row
    return rows


# ------------------------------------------------------------------
# Table
# ------------------------------------------------------------------

def corner_of(where):
    return re.sub(r" sample \d+$", "", where)


def limit_text(limit, unit):
    both = re.fullmatch(r"at least (\S+), at most (\S+)", limit)
    text = f"{both.group(1)} to {both.group(2)}" if both else limit
    return f"{text} {unit}" if unit and text else text


def figure(value, decimals, unit):
    return number(value, unit) if decimals is None else f"{value:.{decimals}f}"


# A column of several samples shows the worst where signoff named it,
# and the spread otherwise.
def cell(row, column, decimals):
    mine = [(where, value) for where, value in row["values"] if corner_of(where) == column]
    if not mine:
        return ""
    named = [value for where, value in mine if where == row["worst"]]
    if len(mine) == 1 or named:
        return figure(named[0] if named else mine[0][1], decimals, row["unit"])
    numbers = [value for _, value in mine]
    return f"{figure(min(numbers), decimals, row['unit'])} to {figure(max(numbers), decimals, row['unit'])}"


def build(rows):
    wheres = [corner_of(where) for row in rows.values() for where, _ in row["values"]]
    columns = [corner for corner in CORNERS if corner in wheres]
    columns += [where for where in dict.fromkeys(wheres) if where not in CORNERS]
    known = {name for name, _, _ in ROWS}
    listed = list(ROWS) + [(name, name, None) for name in rows if name not in known]
    body = []
    for name, label, decimals in listed:
        if name not in rows:
            body.append([label, ""] + [""] * len(columns) + ["not run"])
            continue
        row = rows[name]
        body.append([label, limit_text(row["limit"], row["unit"])]
                    + [cell(row, column, decimals) for column in columns] + [row["status"]])
    return ["Row", "Limit"] + columns + ["Status"], body


def plain(header, body):
    widths = [max(len(line[index]) for line in [header] + body) for index in range(len(header))]
    lines = ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in [header] + body]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return "\n".join(lines) + "\n"


def markdown(header, body):
    lines = ["| " + " | ".join(line) + " |" for line in [header] + body]
    lines.insert(1, "|---" * len(header) + "|")
    return "\n".join(lines) + "\n"


# The README shows band 2 as a table of its own below band 1's
def readme_tables(header, body):
    labels = {label for name, label, _ in ROWS if name in BAND2}
    first = [line for line in body if line[0] not in labels]
    second = [line for line in body if line[0] in labels]
    if not second:
        return markdown(header, first)
    return f"{markdown(header, first)}\n{BAND2_INTRO}\n\n{markdown(header, second)}"


def write_readme(path, table, folders):
    path = Path(path)
    text = path.read_text()
    if text.count(START) != 1 or text.count(END) != 1 or text.index(START) > text.index(END):
        raise MeasureError(f"{path}: needs exactly one pair of the markers {START} and {END}")
    digest = hashlib.sha256(b"".join((Path(folder) / "values.csv").read_bytes() for folder in folders)).hexdigest()[:8]
    note = f"<!-- Generated by doc/results_table.py from {', '.join(map(str, folders))} (sha256 {digest}). Do not edit. -->"
    head, rest = text.split(START)
    tail = rest.split(END)[1]
    path.write_text(f"{head}{START}\n{note}\n\n{table}\n{END}{tail}")


# ------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------

def measure(argv):
    parser = datafile.ArgumentParser(prog="results_table.py")
    parser.add_argument("runs", nargs="+", help="signoff spec folders holding values.csv and table.md")
    parser.add_argument("--config", default="signoff/polyphase.toml")
    parser.add_argument("--markdown", action="store_true")
    parser.add_argument("--readme", help="write the Markdown table into this file between its markers")
    options = parser.parse_args(argv)
    header, body = build(read_runs(options.runs, options.config))
    if options.readme:
        write_readme(options.readme, readme_tables(header, body), options.runs)
        print(f"wrote the results table into {options.readme}")
    else:
        print(markdown(header, body) if options.markdown else plain(header, body), end="")
    return 0


def main(argv=None):
    return datafile.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
