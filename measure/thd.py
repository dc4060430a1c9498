#!/usr/bin/env python3
# ------------------------------------------------------------------
# thd.py: harmonic distortion of both output ports
# ------------------------------------------------------------------

import math
import sys

import numpy as np

import datafile
import harmonics
from datafile import MeasureError

FREQUENCY = 10e6
PERIODS   = 16
HIGHEST   = 9


def thd_dbc(time, values, frequency, name):
    spectrum = np.abs(harmonics.phasors(time, values, frequency, HIGHEST))
    fundamental = spectrum[1]
    distortion = math.sqrt(float(np.sum(spectrum[2:] ** 2)))
    if not fundamental > 1e-12 * max(1.0, float(np.max(np.abs(values)))):
        raise MeasureError(f"{name} has no fundamental at {frequency:.4g} Hz")
    if not distortion > 0:
        raise MeasureError(f"{name} shows no harmonic at all, THD cannot be given in dB")
    return 20 * math.log10(distortion / fundamental)


def measure(argv):
    parser = datafile.ArgumentParser(prog="thd.py")
    parser.add_argument("rundir")
    parser.add_argument("--freq", type=float, default=FREQUENCY)
    options = parser.parse_args(argv)
    if not options.freq > 0:
        raise MeasureError("--freq must be positive")
    folder = datafile.run_folder(options.rundir)

    table = datafile.read_table(folder / "thd.dat", min_rows=2)
    time = datafile.increasing_scale(table, "time")
    window = harmonics.last_periods(time, options.freq, PERIODS, HIGHEST, table.path)

    result = {}
    for name in ("out_i", "out_q"):
        values = table.real(name)
        result[name] = thd_dbc(time[window], values[window], options.freq, f"{table.path}: {name}")

    datafile.print_figures([
        ("thd_dbc", max(result["out_i"], result["out_q"])),
        ("thd_i_dbc", result["out_i"]),
        ("thd_q_dbc", result["out_q"]),
    ])
    return 0


def main(argv=None):
    return datafile.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
