#!/usr/bin/env python3
# ------------------------------------------------------------------
# headroom.py: margin above the knee at full-scale signal
# ------------------------------------------------------------------

import sys

import numpy as np

import bands
import datafile
import harmonics
from datafile import MeasureError

PERIODS   = 16

# Groups held to the headroom rule. The followers are printed for the
# operating-point table only.
RULED     = ("buffer_cs", "pair", "tail", "bias")


def margins_by_group(table):
    groups = {}
    for name in table.signal_names():
        if not name.startswith("m_"):
            continue
        group, _, index = name[2:].rpartition("_")
        if not group or not index.isdigit():
            raise MeasureError(f"{table.path}: column {name} is not of the form m_GROUP_N")
        groups.setdefault(group, []).append(table.real(name))
    return groups


def measure(argv):
    parser = datafile.ArgumentParser(prog="headroom.py")
    parser.add_argument("rundir")
    bands.add_tone_options(parser)
    options = parser.parse_args(argv)
    frequency = bands.tone(options)
    if not frequency > 0:
        raise MeasureError("--freq must be positive")
    folder = datafile.run_folder(options.rundir)

    table = datafile.read_table(folder / "headroom.dat")
    time = datafile.increasing_scale(table, "time")
    window = harmonics.last_periods(time, frequency, PERIODS, 1, table.path)

    groups = margins_by_group(table)
    missing = [group for group in RULED if group not in groups]
    if missing:
        raise MeasureError(f"{table.path}: no margin columns for {', '.join(missing)}")

    figures = []
    devices = []
    least = {}
    for group, columns in groups.items():
        margins = [1000 * float(np.min(column[window])) for column in columns]
        least[group] = min(margins)
        figures.append((f"headroom_{group}_mv", least[group]))
        devices += [(f"headroom_{group}_{index + 1}_mv", margin) for index, margin in enumerate(margins)]
    figures.insert(0, ("headroom_mv", min(least[group] for group in RULED)))

    supply = float(np.mean(table.real("supply")[window]))
    figures += [
        ("rcpf_cm_v", float(np.mean(table.real("rcpf_cm")[window]))),
        ("load_drop_v", supply - float(np.mean(table.real("output_cm")[window]))),
    ] + devices
    datafile.print_figures(figures)
    return 0


def main(argv=None):
    return datafile.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
