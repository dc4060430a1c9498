#!/usr/bin/env python3
# ------------------------------------------------------------------
# thd.py: harmonic distortion of a bench's outputs
# ------------------------------------------------------------------

import math
import sys

import numpy as np

import bands
import datafile
import harmonics
from datafile import MeasureError

FREQUENCY = bands.BANDS[1].spot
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


def figure_name(signal):
    return f"thd_{signal.removeprefix('out_')}_dbc"


# thd_dbc is the worst of --signals. Signals named in --beside are
# printed under their own names and never judged.
def measure(argv):
    parser = datafile.ArgumentParser(prog="thd.py")
    parser.add_argument("rundir")
    bands.add_tone_options(parser)
    parser.add_argument("--signals", nargs="+", default=["out_i", "out_q"])
    parser.add_argument("--beside", nargs="+", default=[])
    options = parser.parse_args(argv)
    frequency = bands.tone(options)
    if not frequency > 0:
        raise MeasureError("--freq must be positive")
    signals = options.signals + options.beside
    names = [figure_name(signal) for signal in signals]
    if len(set(names)) != len(names):
        raise MeasureError(f"signals {' '.join(signals)} do not give distinct figure names")
    folder = datafile.run_folder(options.rundir)

    table = datafile.read_table(folder / "thd.dat", min_rows=2)
    time = datafile.increasing_scale(table, "time")
    window = harmonics.last_periods(time, frequency, PERIODS, HIGHEST, table.path)

    result = {}
    for signal in signals:
        values = table.real(signal)
        result[signal] = thd_dbc(time[window], values[window], frequency, f"{table.path}: {signal}")

    figures = [("thd_dbc", max(result[signal] for signal in options.signals))]
    figures += [(name, result[signal]) for name, signal in zip(names, signals)]
    datafile.print_figures(figures)
    return 0


def main(argv=None):
    return datafile.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
