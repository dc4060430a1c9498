#!/usr/bin/env python3
# ------------------------------------------------------------------
# noise_referral.py: input-referred noise at the band's spot
# ------------------------------------------------------------------

import sys

import bands
import datafile
from datafile import MeasureError
from superposition import read_ac_pair, sequences

SPOT = bands.BANDS[1].spot


def output_noise(folder, port, spot=SPOT):
    table = datafile.read_table(folder / f"noise_port{port}.dat", min_rows=2)
    frequency = datafile.increasing_scale(table, "frequency")
    if frequency[0] <= 0:
        raise MeasureError(f"{table.path}: frequency must be positive")
    density = table.real("onoise_spectrum")
    value = datafile.interpolate_at(table.path, frequency, density, spot, "frequency", logarithmic=True)
    if not value > 0:
        raise MeasureError(f"{table.path}: output noise at {spot:.4g} Hz is {value:.3g}, not positive")
    return value


def transfers_at_spot(folder, spot=SPOT):
    frequency, t11, t21, t12, t22 = read_ac_pair(folder)
    return [datafile.interpolate_at(folder / "ac_port1.dat", frequency, vector, spot, "frequency", logarithmic=True)
            for vector in (t11, t21, t12, t22)]


# ngspice .noise refers output noise to the one driven source, so the
# specification's figure divides by the direct transfer Tkk. The
# coherent referral divides by the passband sequence instead, which
# halves it where abs(T12) equals abs(T11).
def referral(onoise, t11, t21, t12, t22, spot=SPOT):
    wanted, _ = sequences(t11, t21, t12, t22)
    direct = (t11, t22)
    result = {}
    for port in (0, 1):
        if abs(direct[port]) == 0 or abs(wanted[port]) == 0:
            raise MeasureError(f"port {port + 1} has zero transfer at {spot:.4g} Hz, noise cannot be referred")
        result[f"noise_port{port + 1}_nv"] = 1e9 * onoise[port] / abs(direct[port])
        result[f"noise_coherent_port{port + 1}_nv"] = 1e9 * onoise[port] / abs(wanted[port])
    result["noise_nv"] = max(result["noise_port1_nv"], result["noise_port2_nv"])
    result["noise_coherent_nv"] = max(result["noise_coherent_port1_nv"], result["noise_coherent_port2_nv"])
    return result


FIGURES = (
    "noise_nv", "noise_coherent_nv",
    "noise_port1_nv", "noise_port2_nv",
    "noise_coherent_port1_nv", "noise_coherent_port2_nv",
)


def measure(argv):
    parser = datafile.ArgumentParser(prog="noise_referral.py")
    parser.add_argument("rundir")
    bands.add_option(parser)
    options = parser.parse_args(argv)
    spot = bands.BANDS[options.band].spot
    folder = datafile.run_folder(options.rundir)

    onoise = [output_noise(folder, port, spot) for port in (1, 2)]
    result = referral(onoise, *transfers_at_spot(folder, spot), spot=spot)
    datafile.print_figures([(name, result[name]) for name in FIGURES])
    return 0


def main(argv=None):
    return datafile.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
