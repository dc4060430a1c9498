#!/usr/bin/env python3
# ------------------------------------------------------------------
# superposition.py: image rejection from single-port AC runs
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np

import bands
import datafile
from datafile import MeasureError

BAND        = bands.BANDS[1].edges
SWEEP       = (1e6, 40e6)
SPOT        = bands.BANDS[1].spot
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


# Section 5 of the same reference changes port 2's outputs in the
# calculation until the response comes as close as it can to the
# filter's simulation. Here that is a least-squares fit against a
# reference response of the same filter: port 1 gives the common scale
# (Tk1 = a Rk1), port 2 its own (Tk2 = b Rk2), and c = b / a is port 2's
# drive against port 1's. Without a reference the filter's own finite
# rejection would be read as stimulus error.
def scale_fit(measured, reference):
    power = sum(float(np.sum(np.abs(vector) ** 2)) for vector in reference)
    if not power > 0:
        raise MeasureError("reference response is zero over the band, no stimulus fit")
    return complex(sum(np.sum(np.conj(wanted) * vector) for vector, wanted in zip(measured, reference)) / power)


def fit_stimulus(measured, reference, outputs=(0, 1)):
    port1 = scale_fit([measured[k] for k in outputs], [reference[k] for k in outputs])
    port2 = scale_fit([measured[2 + k] for k in outputs], [reference[2 + k] for k in outputs])
    if not abs(port1) > 0:
        raise MeasureError("port 1 response is zero over the band, no stimulus fit")

    # What the fitted scales leave unexplained, against the measured
    # response, shows whether the reference describes this filter at all
    left = sum(float(np.sum(np.abs(measured[k] - port1 * reference[k]) ** 2)
                     + np.sum(np.abs(measured[2 + k] - port2 * reference[2 + k]) ** 2)) for k in outputs)
    total = sum(float(np.sum(np.abs(measured[k]) ** 2) + np.sum(np.abs(measured[2 + k]) ** 2)) for k in outputs)
    return port2 / port1, 100 * np.sqrt(left / total)


def imbalance_terms(factor):
    return 100 * (abs(factor) - 1), float(np.degrees(np.angle(factor)))


# ------------------------------------------------------------------
# Data
# ------------------------------------------------------------------

def read_ac_pair(folder, sweep=None, prefix="ac"):
    transfers = []
    grids = []
    for port in (1, 2):
        table = datafile.read_table(Path(folder) / f"{prefix}_port{port}.dat", min_rows=2)
        frequency = datafile.increasing_scale(table, "frequency")
        if frequency[0] <= 0:
            raise MeasureError(f"{table.path}: frequency must be positive")
        if sweep and (frequency[0] > sweep[0] * (1 + 1e-6) or frequency[-1] < sweep[1] * (1 - 1e-6)):
            raise MeasureError(f"{table.path}: sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz "
                               f"does not cover {sweep[0]:.4g} to {sweep[1]:.4g} Hz")
        grids.append(frequency)
        transfers.append((table.complex("out_i"), table.complex("out_q")))

    if len(grids[0]) != len(grids[1]) or not np.allclose(grids[0], grids[1], rtol=1e-6, atol=0):
        raise MeasureError(f"{prefix}_port1.dat and {prefix}_port2.dat do not share one frequency grid")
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

def analyse(frequency, t11, t21, t12, t22, band=BAND, spot=SPOT, reference=None):
    points = band_points(frequency, band)
    if not frequency[0] <= spot <= frequency[-1]:
        raise MeasureError(f"sweep does not reach {spot:.4g} Hz")

    band_t = resample(frequency, points, t11, t21, t12, t22)
    spot_t = resample(frequency, np.array([spot]), t11, t21, t12, t22)
    wanted, image = sequences(*band_t)
    spot_wanted, spot_image = sequences(*spot_t)

    irr_spot = f"irr_{bands.tag(spot)}"
    result = {"points": points}
    for port in (0, 1):
        label = f"port{port + 1}"
        result[f"irr_min_{label}_db"] = float(np.min(rejection_db(wanted[port], image[port])))
        result[f"{irr_spot}_{label}_db"] = float(rejection_db(spot_wanted[port], spot_image[port])[0])
        result[f"gain_min_{label}_db"] = float(np.min(gain_db(wanted[port])))
        result[f"gain_max_{label}_db"] = float(np.max(gain_db(wanted[port])))

    result["irr_min_db"] = min(result["irr_min_port1_db"], result["irr_min_port2_db"])
    result[f"{irr_spot}_db"] = min(result[f"{irr_spot}_port1_db"], result[f"{irr_spot}_port2_db"])
    result["gain_min_db"] = min(result["gain_min_port1_db"], result["gain_min_port2_db"])
    result["gain_max_db"] = max(result["gain_max_port1_db"], result["gain_max_port2_db"])

    result["out_phase_deg"] = float(wrapped_deg(spot_wanted[1] / spot_wanted[0])[0])
    band_phase = wrapped_deg(wanted[1] / wanted[0])
    offset = wrapped_deg(wanted[1] / wanted[0] * np.exp(-0.5j * np.pi))
    result["out_phase_min_deg"] = float(np.min(band_phase))
    result["out_phase_max_deg"] = float(np.max(band_phase))
    result["phase_offset"] = offset

    if reference is not None:
        band_points(reference[0], band)
        reference_t = resample(reference[0], points, *reference[1:])
        factor, residual = fit_stimulus(band_t, reference_t)
        result["fit_amp_pct"], result["fit_phase_deg"] = imbalance_terms(factor)
        result["fit_residual_pct"] = residual
        for port in (0, 1):
            factor, _ = fit_stimulus(band_t, reference_t, outputs=(port,))
            amplitude, phase = imbalance_terms(factor)
            result[f"fit_amp_port{port + 1}_pct"] = amplitude
            result[f"fit_phase_port{port + 1}_deg"] = phase
    return result


def phase_violation(result):
    offset = result["phase_offset"]
    worst = int(np.argmax(np.abs(offset)))
    if abs(offset[worst]) <= PHASE_SLACK:
        return None
    return (f"Q output is {90 + offset[worst]:.1f} degrees from the I output at "
            f"{result['points'][worst] / 1e6:.3g} MHz, outside 90 +- {PHASE_SLACK:.0f} degrees")


def figure_names(spot=SPOT):
    irr_spot = f"irr_{bands.tag(spot)}"
    return (
        "irr_min_db", f"{irr_spot}_db", "gain_min_db", "gain_max_db", "out_phase_deg",
        "irr_min_port1_db", "irr_min_port2_db", f"{irr_spot}_port1_db", f"{irr_spot}_port2_db",
        "gain_min_port1_db", "gain_max_port1_db", "gain_min_port2_db", "gain_max_port2_db",
        "out_phase_min_deg", "out_phase_max_deg",
    )


FIGURES = figure_names()

FIT_FIGURES = (
    "fit_amp_pct", "fit_phase_deg", "fit_residual_pct",
    "fit_amp_port1_pct", "fit_phase_port1_deg", "fit_amp_port2_pct", "fit_phase_port2_deg",
)


def measure(argv):
    parser = datafile.ArgumentParser(prog="superposition.py")
    parser.add_argument("rundir")
    parser.add_argument("--reference", metavar="DIR")
    bands.add_option(parser)
    options = parser.parse_args(argv)
    band = bands.BANDS[options.band]
    folder = datafile.run_folder(options.rundir)

    frequency, t11, t21, t12, t22 = read_ac_pair(folder, sweep=SWEEP)

    # The stimulus fit needs another response of the same filter. The ac
    # bench drives exact unit sources and has none, so it prints no fit.
    reference = None
    names = figure_names(band.spot)
    if options.reference is not None:
        reference = read_ac_pair(datafile.run_folder(options.reference), sweep=band.edges)
        names += FIT_FIGURES

    result = analyse(frequency, t11, t21, t12, t22, band=band.edges, spot=band.spot, reference=reference)
    datafile.print_figures([(name, result[name]) for name in names])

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
