#!/usr/bin/env python3
# ------------------------------------------------------------------
# superposition.py: image rejection from single-port AC runs
# ------------------------------------------------------------------

import sys

import numpy as np

import datafile
from datafile import MeasureError

BAND        = (7e6, 14e6)
SWEEP       = (1e6, 40e6)
SPOT        = 10e6
BAND_POINTS = 5
PHASE_SLACK = 30.0

# ------------------------------------------------------------------
# Superposition
# ------------------------------------------------------------------

# The passband is the sequence with Q leading I by 90 degrees, as in
# equation (4) of "Measurement of Frequency Response for Fully
# Differential Polyphase Filters without Using Quadrature Oscillator".
# It is never taken as the larger response, so a reversed rotation
# shows as negative rejection.
def sequences(t11, t21, t12, t22):
    wanted = (t11 + 1j * t12, t21 + 1j * t22)
    image = (t11 - 1j * t12, t21 - 1j * t22)
    return wanted, image


def rejection_db(wanted, image):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(wanted) / np.abs(image))


def gain_db(wanted):
    with np.errstate(divide="ignore"):
        return 20 * np.log10(np.abs(wanted))


def wrapped_deg(angle):
    angle = np.degrees(np.angle(angle))
    return np.where(angle <= -180.0, angle + 360.0, angle)


# ------------------------------------------------------------------
# Stimulus imbalance
# ------------------------------------------------------------------

def stimulus_image(amplitude_error, phase_error_deg):
    factor = (1 + amplitude_error) * np.exp(1j * np.radians(phase_error_deg))
    return abs(1 - factor) / abs(1 + factor)


def stimulus_rejection_db(amplitude_error, phase_error_deg):
    return -20 * np.log10(stimulus_image(amplitude_error, phase_error_deg))


# Least-squares c for direct - j c cross = 0, the Q-drive factor that
# nulls the image. Section 5 of the same reference corrects a residual
# 3.5 degrees and 0.5 % in this sense.
def fit_imbalance(direct, cross):
    shifted = 1j * np.asarray(cross)
    power = np.sum(np.abs(shifted) ** 2)
    if not power > 0:
        raise MeasureError("cross transfer is zero over the band, no imbalance fit")
    return complex(np.sum(np.conj(shifted) * direct) / power)


def imbalance_terms(factor):
    return 100 * (abs(factor) - 1), float(np.degrees(np.angle(factor)))


# ------------------------------------------------------------------
# Data
# ------------------------------------------------------------------

def read_ac_pair(folder, sweep=None):
    transfers = []
    grids = []
    for name in ("ac_port1.dat", "ac_port2.dat"):
        table = datafile.read_table(folder / name, min_rows=2)
        frequency = datafile.increasing_scale(table, "frequency")
        if frequency[0] <= 0:
            raise MeasureError(f"{table.path}: frequency must be positive")
        if sweep and (frequency[0] > sweep[0] * (1 + 1e-6) or frequency[-1] < sweep[1] * (1 - 1e-6)):
            raise MeasureError(f"{table.path}: sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                               f"does not cover {sweep[0]:.4g} to {sweep[1]:.4g} Hz")
        grids.append(frequency)
        transfers.append((table.complex("out_i"), table.complex("out_q")))

    if len(grids[0]) != len(grids[1]) or not np.allclose(grids[0], grids[1], rtol=1e-6, atol=0):
        raise MeasureError("ac_port1.dat and ac_port2.dat do not share one frequency grid")
    (t11, t21), (t12, t22) = transfers
    return grids[0], t11, t21, t12, t22


def resample(frequency, points, *vectors):
    axis = np.log(frequency)
    target = np.log(points)
    return [np.interp(target, axis, vector.real) + 1j * np.interp(target, axis, vector.imag)
            for vector in vectors]


def band_points(frequency, band):
    inside = frequency[(frequency > band[0]) & (frequency < band[1])]
    if len(inside) < BAND_POINTS:
        raise MeasureError(f"{len(inside)} sweep points inside {band[0]:.4g} to {band[1]:.4g} Hz, "
                           f"at least {BAND_POINTS} needed")
    return np.concatenate(([band[0]], inside, [band[1]]))


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def analyse(frequency, t11, t21, t12, t22, band=BAND, spot=SPOT):
    points = band_points(frequency, band)
    if not frequency[0] <= spot <= frequency[-1]:
        raise MeasureError(f"sweep does not reach {spot:.4g} Hz")

    band_t = resample(frequency, points, t11, t21, t12, t22)
    spot_t = resample(frequency, np.array([spot]), t11, t21, t12, t22)
    wanted, image = sequences(*band_t)
    spot_wanted, spot_image = sequences(*spot_t)

    result = {"points": points}
    for port in (0, 1):
        label = f"port{port + 1}"
        result[f"irr_min_{label}_db"] = float(np.min(rejection_db(wanted[port], image[port])))
        result[f"irr_10m_{label}_db"] = float(rejection_db(spot_wanted[port], spot_image[port])[0])
        result[f"gain_min_{label}_db"] = float(np.min(gain_db(wanted[port])))
        result[f"gain_max_{label}_db"] = float(np.max(gain_db(wanted[port])))

    direct = (band_t[0], band_t[1])
    cross = (band_t[2], band_t[3])
    factors = [fit_imbalance(direct[port], cross[port]) for port in (0, 1)]
    for port, factor in enumerate(factors):
        amplitude, phase = imbalance_terms(factor)
        result[f"fit_amp_port{port + 1}_pct"] = amplitude
        result[f"fit_phase_port{port + 1}_deg"] = phase
    worse = int(np.argmax([abs(1 - factor) / abs(1 + factor) for factor in factors]))

    result["irr_min_db"] = min(result["irr_min_port1_db"], result["irr_min_port2_db"])
    result["irr_10m_db"] = min(result["irr_10m_port1_db"], result["irr_10m_port2_db"])
    result["gain_min_db"] = min(result["gain_min_port1_db"], result["gain_min_port2_db"])
    result["gain_max_db"] = max(result["gain_max_port1_db"], result["gain_max_port2_db"])
    result["fit_amp_pct"] = result[f"fit_amp_port{worse + 1}_pct"]
    result["fit_phase_deg"] = result[f"fit_phase_port{worse + 1}_deg"]

    result["out_phase_deg"] = float(wrapped_deg(spot_wanted[1] / spot_wanted[0])[0])
    band_phase = wrapped_deg(wanted[1] / wanted[0])
    offset = wrapped_deg(wanted[1] / wanted[0] * np.exp(-0.5j * np.pi))
    result["out_phase_min_deg"] = float(np.min(band_phase))
    result["out_phase_max_deg"] = float(np.max(band_phase))
    result["phase_offset"] = offset
    return result


def phase_violation(result):
    offset = result["phase_offset"]
    worst = int(np.argmax(np.abs(offset)))
    if abs(offset[worst]) <= PHASE_SLACK:
        return None
    return (f"Q output is {90 + offset[worst]:.1f} degrees from the I output at "
            f"{result['points'][worst] / 1e6:.3g} MHz, outside 90 +- {PHASE_SLACK:.0f} degrees")


FIGURES = (
    "irr_min_db", "irr_10m_db", "gain_min_db", "gain_max_db", "out_phase_deg",
    "fit_amp_pct", "fit_phase_deg",
    "irr_min_port1_db", "irr_min_port2_db", "irr_10m_port1_db", "irr_10m_port2_db",
    "gain_min_port1_db", "gain_max_port1_db", "gain_min_port2_db", "gain_max_port2_db",
    "fit_amp_port1_pct", "fit_phase_port1_deg", "fit_amp_port2_pct", "fit_phase_port2_deg",
    "out_phase_min_deg", "out_phase_max_deg",
)


def measure(argv):
    parser = datafile.ArgumentParser(prog="superposition.py")
    parser.add_argument("rundir")
    options = parser.parse_args(argv)
    folder = datafile.run_folder(options.rundir)

    frequency, t11, t21, t12, t22 = read_ac_pair(folder, sweep=SWEEP)
    result = analyse(frequency, t11, t21, t12, t22)
    datafile.print_figures([(name, result[name]) for name in FIGURES])

    # A reversed Q output is reported here and failed by the output
    # order row on out_phase_deg. Exiting non-zero would void the run,
    # and the rejection rows would then read nothing at all.
    violation = phase_violation(result)
    if violation:
        datafile.warn(violation)
    return 0


def main(argv=None):
    return datafile.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
