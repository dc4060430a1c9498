#!/usr/bin/env python3
# ------------------------------------------------------------------
# mismatch_summary.py: table of the mismatch split by block
# ------------------------------------------------------------------

import csv
import re
import statistics
import sys
from pathlib import Path

import datafile
from datafile import MeasureError

VARIANTS = (
    ("all",      "Every block"),
    ("buffer",   "Buffers"),
    ("core",     "RCPF core"),
    ("outstage", "Output stages"),
    ("bias",     "Bias"),
    ("none",     "No block"),
)
FIGURES = ("irr_10m", "irr_min")
SAMPLE  = re.compile(r"tt sample (\d+)")


def read_values(path, samples):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    wanted = {f"{figure}_{variant}" for figure in FIGURES for variant, _ in VARIANTS}
    values = {name: {} for name in wanted}
    with open(path, newline="") as stream:
        for number, row in enumerate(csv.DictReader(stream), start=2):
            if row.get("row") not in wanted:
                continue
            match = SAMPLE.fullmatch(row.get("where") or "")
            if not match:
                raise MeasureError(f"{path}: line {number} is not a sample at tt: '{row.get('where')}'")
            try:
                value = float(row["value"])
            except (TypeError, ValueError):
                raise MeasureError(f"{path}: line {number} holds no number") from None
            sample = int(match.group(1))
            if sample in values[row["row"]]:
                raise MeasureError(f"{path}: {row['row']} has sample {sample} twice")
            values[row["row"]][sample] = value

    expected = set(range(1, samples + 1))
    for name in sorted(wanted):
        found = set(values[name])
        if not found:
            raise MeasureError(f"{path}: no values of {name}")
        if found != expected:
            missing = sorted(expected - found)
            extra = sorted(found - expected)
            words = []
            if missing:
                words.append(f"{len(missing)} missing (first {missing[0]})")
            if extra:
                words.append(f"{len(extra)} beyond {samples} (first {extra[0]})")
            raise MeasureError(f"{path}: {name} has {len(found)} samples of {samples}, " + ", ".join(words))
    return values


# With every block's mismatch off the figures can't depend on the
# seed. A spread there means a device kept its mismatch.
def check_none(values):
    for figure in FIGURES:
        numbers = set(values[f"{figure}_none"].values())
        if len(numbers) != 1:
            raise MeasureError(f"{figure}_none takes {len(numbers)} values over the samples, "
                               "so some device kept its mismatch with every block off")


def summary(values):
    rows = []
    for variant, label in VARIANTS:
        row = [label, len(values[f"irr_10m_{variant}"])]
        for figure in FIGURES:
            numbers = list(values[f"{figure}_{variant}"].values())
            row += [min(numbers), statistics.median(numbers)]
        rows.append(row)
    return rows


def table(rows):
    heads = ["Mismatch on", "Samples", "10 MHz worst", "10 MHz median", "Band worst", "Band median"]
    cells = [heads] + [[row[0], str(row[1]), *(f"{value:.2f}" for value in row[2:])] for row in rows]
    widths = [max(len(line[column]) for line in cells) for column in range(len(heads))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(text.ljust(width) for text, width in zip(heads, widths)).rstrip(), rule]
    lines += ["  ".join(text.ljust(width) for text, width in zip(line, widths)).rstrip() for line in cells[1:]]
    return "\n".join(lines + [rule])


def measure(argv):
    parser = datafile.ArgumentParser(prog="mismatch_summary.py")
    parser.add_argument("rundir")
    parser.add_argument("--samples", type=int, required=True)
    options = parser.parse_args(argv)
    if options.samples < 2:
        raise MeasureError("--samples takes 2 or more")

    values = read_values(datafile.run_folder(options.rundir) / "values.csv", options.samples)
    check_none(values)
    print(f"Image rejection in dB, worse output port, {options.samples} samples at tt")
    print(table(summary(values)))
    return 0


def main(argv=None):
    return datafile.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
