#!/usr/bin/env python3
# ------------------------------------------------------------------
# powerdown.py: pd current, wake-up and the filter after pd falls
# ------------------------------------------------------------------

import sys

import numpy as np

import datafile
import function_irr
import harmonics
import settling
import superposition
from datafile import MeasureError

WINDOW       = 2e-6
POWERUP_END  = 12e-6
SIGNALS      = ("core", "out_i_cm", "out_q_cm")
GATES        = ("gate_i_p", "gate_i_n", "gate_q_p", "gate_q_n")
TAILS        = ("tail_i_p", "tail_i_n", "tail_q_p", "tail_q_n")

# Tone and the two windows, each ending this long after pd falls
FREQUENCY    = 10e6
PERIODS      = 8
JUDGED       = 2e-6
EARLY        = 1e-6

# Accepted powered-down start
START_PD     = 0.01
START_CORE   = 1e-3
START_NG     = 10e-3
START_PG     = 10e-3
START_SUPPLY = 0.01
SUPPLY_DRIFT = 0.01

GATE_ABOVE   = 0.1

# A window's wanted tone more than this far under the running gain is
# a dead output, and its rejection would be a ratio of residues.
TONE_WINDOW  = 20.0


# ------------------------------------------------------------------
# pd edge
# ------------------------------------------------------------------

# Last crossing of level * vdd by pd, from above
def falling(time, vdd, pd, level, where):
    above = pd > level * vdd
    if not above.any() or above[-1]:
        raise MeasureError(f"{where}: pd never falls below {100 * level:.0f} % of vdd to stay there")
    index = int(np.flatnonzero(above)[-1])
    excess = pd - level * vdd
    return time[index] + excess[index] / (excess[index] - excess[index + 1]) * (time[index + 1] - time[index])


# End of the power-down window (pd leaving the supply) and the moment
# pd falls through half the supply
def release(time, vdd, pd, where):
    end = falling(time, vdd, pd, 0.9, where)
    moment = falling(time, vdd, pd, 0.5, where)
    window = (time >= end - WINDOW) & (time < end)
    if time[0] > end - WINDOW or not np.all(pd[window] > 0.9 * vdd[window]):
        raise MeasureError(f"{where}: pd is not at the supply for the {1e6 * WINDOW:.3g} us before it falls")
    return end, moment


def mean_current(time, isupply, begin, end, where):
    current = settling.window_mean(time, isupply, begin, end, where)
    if not current > 0:
        raise MeasureError(f"{where}: mean isupply with pd high is {current:.3g} A, "
                           f"isupply must be the current drawn from vdd")
    return current


# ------------------------------------------------------------------
# Start from the operating point with pd high
# ------------------------------------------------------------------

def start_readings(table, running_current):
    vdd = table.real("vdd")
    supply = float(vdd[0])
    if not supply > 0:
        raise MeasureError(f"{table.path}: vdd is {supply:.3g} V at the start, not a running supply")
    drift = float(np.max(np.abs(vdd - supply)))
    if drift > SUPPLY_DRIFT * supply:
        raise MeasureError(f"{table.path}: vdd moves by {1e3 * drift:.3g} mV from its start, "
                           f"the supply must be constant in a start from the operating point")
    return {
        "start_pd_pct":      100 * abs(float(table.real("pd")[0]) - supply) / supply,
        "start_core_mv":     1e3 * float(table.real("core")[0]),
        "start_ng_mv":       1e3 * float(table.real("ng")[0]),
        "start_pg_mv":       1e3 * (supply - float(table.real("pg")[0])),
        "start_current_pct": 100 * float(table.real("isupply")[0]) / running_current,
    }


# Each reading against its bound; a start that fails one of them is
# not the powered-down state, and the bench gives no figure from it.
def check_start(table, readings):
    bounds = (
        ("start_pd_pct",      100 * START_PD,     "pd is {:.3g} % from vdd"),
        ("start_core_mv",     1e3 * START_CORE,   "the core's resistor node is at {:.3g} mV"),
        ("start_ng_mv",       1e3 * START_NG,     "ng is at {:.3g} mV"),
        ("start_pg_mv",       1e3 * START_PG,     "pg is {:.3g} mV under vdd"),
        ("start_current_pct", 100 * START_SUPPLY, "the supply current is {:.3g} % of running"),
    )
    faults = [text.format(readings[name]) for name, bound, text in bounds if not abs(readings[name]) <= bound]
    if faults:
        raise MeasureError(f"{table.path}: the start is not the powered-down state: " + ", ".join(faults))


# ------------------------------------------------------------------
# Tone after the edge
# ------------------------------------------------------------------

def window_transfers(table, time, end):
    step = harmonics.uniform_step(time, table.path)
    if end > time[-1] + 0.5 * step:
        raise MeasureError(f"{table.path}: run ends at {1e6 * time[-1]:.4g} us, "
                           f"before the window that ends at {1e6 * end:.4g} us")
    count = int(np.searchsorted(time, end + 0.5 * step))
    window = harmonics.last_periods(time[:count], FREQUENCY, PERIODS, function_irr.HIGHEST, table.path)
    return function_irr.window_transfers(table, time, window, FREQUENCY)


def running_gains(folder):
    frequency, *transfers = superposition.read_ac_pair(folder, sweep=(FREQUENCY, FREQUENCY), prefix="powerdown_ac")
    spot = superposition.resample(frequency, np.array([FREQUENCY]), *transfers)
    _, gains, _ = function_irr.sequence_figures(*(vector[0] for vector in spot))
    return gains


# Wanted gain against the running gain and image rejection of one
# window, with the worse output's figures
def window_figures(runs, after, running):
    (t11, t21), (t12, t22) = [window_transfers(table, time, moment + after) for table, time, moment in runs]
    _, gains, rejections = function_irr.sequence_figures(t11, t21, t12, t22)
    differences = [gain - reference for gain, reference in zip(gains, running)]
    worse = int(np.argmax(np.abs(differences)))
    return {
        "gains": gains,
        "rejections": rejections,
        "error": abs(differences[worse]),
        "difference": differences[worse],
        "dead": function_irr.dead_outputs(gains, running, TONE_WINDOW),
    }


def rejection_figures(result, suffix):
    return [(f"wake_irr{suffix}_db", min(result["rejections"])),
            (f"wake_irr{suffix}_port1_db", result["rejections"][0]),
            (f"wake_irr{suffix}_port2_db", result["rejections"][1])]


# ------------------------------------------------------------------
# Pair gates and tails
# ------------------------------------------------------------------

# Highest gate and least margin under vdd + 0.1 V, sample by sample
def gate_peak(table):
    vdd = table.real("vdd")
    gates = np.max([table.real(name) for name in GATES], axis=0)
    return float(np.max(gates)), float(np.min(vdd + GATE_ABOVE - gates))


def tail_minimum(table, time, moment):
    window = (time >= moment) & (time <= moment + JUDGED)
    if not window.any():
        raise MeasureError(f"{table.path}: no sample from pd falling to the end of the judged window")
    return float(np.min([table.real(name)[window] for name in TAILS]))


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def measure(argv):
    parser = datafile.ArgumentParser(prog="powerdown.py")
    parser.add_argument("rundir")
    options = parser.parse_args(argv)
    folder = datafile.run_folder(options.rundir)

    op_table = settling.operating_point(folder, "powerdown_op.dat")
    targets = {name: settling.band_target(op_table, name) for name in SIGNALS}
    running_current = float(op_table.real("isupply")[0])
    if not running_current > 0:
        raise MeasureError(f"{op_table.path}: isupply is {running_current:.3g} A with pd low, "
                           f"isupply must be the current drawn from vdd")
    running = running_gains(folder)

    # Both tone runs start from the powered-down operating point. The
    # readings are printed before the check, so a rejected start shows
    # them beside its error.
    tables = [datafile.read_table(folder / f"powerdown_port{port}.dat", min_rows=3) for port in (1, 2)]
    starts = [start_readings(table, running_current) for table in tables]
    datafile.print_figures([(name, max((start[name] for start in starts), key=abs)) for name in starts[0]])
    for table, start in zip(tables, starts):
        check_start(table, start)

    runs = []
    for port, table in enumerate(tables, start=1):
        time = datafile.increasing_scale(table, "time")
        if port == 1:
            end, moment = release(time, table.real("vdd"), table.real("pd"), table.path)
        else:
            moment = falling(time, table.real("vdd"), table.real("pd"), 0.5, table.path)
        runs.append((table, time, moment))

    # pd current and wake-up, port 1's run
    table, time, moment = runs[0]
    current = mean_current(time, table.real("isupply"), end - WINDOW, end, table.path)
    after = time >= moment
    wake = {}
    for name in SIGNALS:
        settled = settling.settled_at(time[after], table.real(name)[after], targets[name])
        wake[name] = (time[-1] if settled is None else settled) - moment

    # power-up with pd high
    powerup = datafile.read_table(folder / "powerdown_powerup.dat", min_rows=3)
    powerup_time = datafile.increasing_scale(powerup, "time")
    held = (powerup_time >= POWERUP_END - WINDOW) & (powerup_time <= POWERUP_END)
    vdd, pd = powerup.real("vdd"), powerup.real("pd")
    if not held.any() or not np.all(pd[held] > 0.9 * vdd[held]):
        raise MeasureError(f"{powerup.path}: pd is not at the supply for the {1e6 * WINDOW:.3g} us "
                           f"before {1e6 * POWERUP_END:.3g} us")
    powerup_current = mean_current(powerup_time, powerup.real("isupply"), POWERUP_END - WINDOW, POWERUP_END,
                                   powerup.path)

    judged = window_figures(runs, JUDGED, running)
    early = window_figures(runs, EARLY, running)

    peaks = [gate_peak(powerup)] + [gate_peak(table) for table, _, _ in runs]
    tail = min(tail_minimum(table, time, moment) for table, time, moment in runs)

    figures = [("pd_current_ua", 1e6 * current), ("pd_current_powerup_ua", 1e6 * powerup_current)]
    figures += [("wake_us", 1e6 * max(wake.values()))]
    figures += [(f"wake_{name}_us", 1e6 * value) for name, value in wake.items()]
    figures += [
        ("running_gain_port1_db", running[0]),
        ("running_gain_port2_db", running[1]),
        ("wake_gain_error_db", judged["error"]),
        ("wake_gain_diff_db", judged["difference"]),
        ("wake_gain_port1_db", judged["gains"][0]),
        ("wake_gain_port2_db", judged["gains"][1]),
        ("wake_gain_error_1us_db", early["error"]),
        ("wake_gain_diff_1us_db", early["difference"]),
        ("wake_gain_1us_port1_db", early["gains"][0]),
        ("wake_gain_1us_port2_db", early["gains"][1]),
        ("pair_gate_peak_v", max(peak for peak, _ in peaks)),
        ("pair_gate_peak_powerup_v", peaks[0][0]),
        ("pair_gate_peak_wake_v", max(peak for peak, _ in peaks[1:])),
        ("pair_gate_margin_mv", 1e3 * min(margin for _, margin in peaks)),
        ("tail_vds_min_v", tail),
    ]
    datafile.print_figures(figures)

    # The early window's rejection is printed only, so a dead output
    # there leaves a warning and the judged figures stand.
    if early["dead"]:
        datafile.warn("; ".join(early["dead"]) + f" 1 us after pd falls (window {TONE_WINDOW:g} dB), "
                      f"wake_irr_1us_db not given")
    else:
        datafile.print_figures(rejection_figures(early, "_1us"))

    if judged["dead"]:
        raise MeasureError("; ".join(judged["dead"]) + f" 2 us after pd falls (window {TONE_WINDOW:g} dB), "
                           f"wake_irr_db not given")
    datafile.print_figures(rejection_figures(judged, ""))
    return 0


def main(argv=None):
    return datafile.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
