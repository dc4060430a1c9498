#!/usr/bin/env python3
# ------------------------------------------------------------------
# function_irr.py: image rejection of the whole circuit
# ------------------------------------------------------------------

import sys

import numpy as np

import bands
import datafile
import harmonics
from datafile import MeasureError
from superposition import PHASE_SLACK, gain_db, rejection_db, sequences, wrapped_deg

PERIODS   = 8
HIGHEST   = 9
PASSBAND  = 0.0
WINDOW    = 6.0


# Transfers from src to out_i and out_q over one window of a record
def window_transfers(table, time, window, frequency):
    tones = {}
    for name in ("src", "out_i", "out_q"):
        values = table.real(name)[window]
        tones[name] = harmonics.phasors(time[window], values, frequency, HIGHEST)[1]
    if not abs(tones["src"]) > 0:
        raise MeasureError(f"{table.path}: src has no tone at {frequency:.4g} Hz")
    return tones["out_i"] / tones["src"], tones["out_q"] / tones["src"]


def port_transfers(path, frequency):
    table = datafile.read_table(path, min_rows=2)
    time = datafile.increasing_scale(table, "time")
    window = harmonics.last_periods(time, frequency, PERIODS, HIGHEST, table.path)
    return window_transfers(table, time, window, frequency)


# Wanted gain and rejection of each output, port 1 out_i
def sequence_figures(t11, t21, t12, t22):
    wanted, image = sequences(t11, t21, t12, t22)
    gains = [float(gain_db(tone)) for tone in wanted]
    rejections = [float(rejection_db(wanted[port], image[port])) for port in (0, 1)]
    return wanted, gains, rejections


# Outputs whose wanted tone lies outside the window around their
# passband, one message each
def dead_outputs(gains, passbands, window):
    faults = []
    for port, (gain, passband) in enumerate(zip(gains, passbands)):
        offset = gain - passband
        if not abs(offset) <= window:
            side = "below" if offset < 0 else "above"
            faults.append(f"port {port + 1} wanted tone is {gain:.1f} dB, {abs(offset):.1f} dB {side} "
                          f"the {passband:g} dB passband")
    return faults


def measure(argv):
    parser = datafile.ArgumentParser(prog="function_irr.py")
    parser.add_argument("rundir")
    bands.add_tone_options(parser)
    parser.add_argument("--passband-db", type=float, default=PASSBAND)
    options = parser.parse_args(argv)
    frequency = bands.tone(options)
    if not frequency > 0:
        raise MeasureError("--freq must be positive")
    folder = datafile.run_folder(options.rundir)

    t11, t21 = port_transfers(folder / "function_port1.dat", frequency)
    t12, t22 = port_transfers(folder / "function_port2.dat", frequency)
    wanted, gains, rejections = sequence_figures(t11, t21, t12, t22)
    phase = float(wrapped_deg(wanted[1] / wanted[0]))

    datafile.print_figures([
        ("function_gain_db", min(gains)),
        ("function_gain_port1_db", gains[0]),
        ("function_gain_port2_db", gains[1]),
        ("function_phase_deg", phase),
    ])

    # No rejection figure without the wanted tone, so a dead or
    # unbiased circuit cannot pass on a ratio of two small residues.
    faults = dead_outputs(gains, (options.passband_db, options.passband_db), WINDOW)
    if faults:
        raise MeasureError("; ".join(faults) + f" (window {WINDOW:g} dB), irr_db not given")

    datafile.print_figures([
        ("irr_db", min(rejections)),
        ("irr_port1_db", rejections[0]),
        ("irr_port2_db", rejections[1]),
    ])

    offset = float(wrapped_deg(wanted[1] / wanted[0] * np.exp(-0.5j * np.pi)))
    if abs(offset) > PHASE_SLACK:
        datafile.warn(f"Q output is {phase:.1f} degrees from the I output, outside 90 +- {PHASE_SLACK:.0f} degrees")
    return 0


def main(argv=None):
    return datafile.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
