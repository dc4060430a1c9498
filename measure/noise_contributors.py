#!/usr/bin/env python3
# ------------------------------------------------------------------
# noise_contributors.py: input-referred noise by device and block
# ------------------------------------------------------------------

import math
import sys

import numpy as np

import bands
import datafile
from datafile import MeasureError

SPOTS     = (bands.BANDS[1].spot, bands.BANDS[2].spot)
TOLERANCE = 1e-3

# First instance below the DUT, and the block it belongs to
BLOCKS = {
    "xout_i": "outstage",
    "xout_q": "outstage",
    "xrcpf":  "rcpf",
    "xbuf_i": "buffer_i",
    "xbuf_q": "buffer_q",
    "xbias":  "bias",
}


# ------------------------------------------------------------------
# ngspice ASCII raw file
# ------------------------------------------------------------------

def read_raw(path):
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = path.read_text(errors="replace").splitlines()
    header = {}
    names = []
    for number, line in enumerate(lines):
        if line.startswith("Values:"):
            values_at = number + 1
            break
        if line.startswith("\t"):
            fields = line.strip("\t").split("\t")
            if len(fields) != 3 or int(fields[0]) != len(names):
                raise MeasureError(f"{path}: line {number + 1} is not a variable entry")
            names.append(fields[1])
        elif ":" in line:
            key, _, value = line.partition(":")
            header[key.strip()] = value.strip()
    else:
        raise MeasureError(f"{path}: no Values section, not an ASCII raw file")

    if header.get("Flags") != "real":
        raise MeasureError(f"{path}: flags {header.get('Flags')!r}, expected real data")
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: header lacks the variable or point count") from None
    if count != len(names) or count < 2:
        raise MeasureError(f"{path}: {len(names)} variables listed, header says {count}")

    tokens = " ".join(lines[values_at:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} values, expected {points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.array_equal(table[:, 0], np.arange(points)) or not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: garbled point index or a value that is not finite")
    return names, table[:, 1:]


# ------------------------------------------------------------------
# Contributors
# ------------------------------------------------------------------

# ngspice lists each device's total as onoise_<device> and its parts
# with a suffix (_flicker, _thermal, " 1/f noise"), so a name that
# extends another name is a part, not a device.
def device_totals(names):
    devices = [name for name in names if name.startswith("onoise_") and name != "onoise_spectrum"]
    known = set(devices)
    totals = []
    for name in devices:
        stems = [name[:index] for index, char in enumerate(name) if char in "_ "]
        if not any(stem in known for stem in stems):
            totals.append(name)
    return totals


def instance_path(name):
    device = name[len("onoise_"):]
    head, dot, rest = device.partition(".")
    if dot and len(head) == 1:
        device = rest
    return device.split(".")


def block_of(name):
    path = instance_path(name)
    if len(path) > 2 and path[0] == "xdut":
        return BLOCKS.get(path[1], path[1])
    return "bench"


def device_label(name):
    path = instance_path(name)
    if path[0] == "xdut":
        path = path[1:]
    return ".".join(path[:-1]) if len(path) > 1 else path[0]


def contributors(names, values, frequency):
    spots = values[:, names.index("frequency")]
    rows = np.flatnonzero(np.isclose(spots, frequency, rtol=1e-9))
    if len(rows) != 1:
        raise MeasureError(f"no noise point at {frequency:.4g} Hz")
    row = values[rows[0]]

    output = row[names.index("onoise_spectrum")]
    referred = row[names.index("inoise_spectrum")]
    if not output > 0 or not referred > 0:
        raise MeasureError(f"noise at {frequency:.4g} Hz is not positive")

    totals = device_totals(names)
    density = np.array([row[names.index(name)] for name in totals])
    if np.any(density < 0):
        raise MeasureError(f"a device's noise at {frequency:.4g} Hz is negative")
    total = math.sqrt(float(np.sum(density ** 2)))
    if abs(total - output) > TOLERANCE * output:
        raise MeasureError(f"device totals sum to {total:.4g} V/rtHz against {output:.4g} V/rtHz at {frequency:.4g} Hz")

    # Referred to the driven port as .noise refers inoise_spectrum
    scale = referred / output
    return [(name, 1e9 * scale * value) for name, value in zip(totals, density)], 1e9 * referred


def block_sums(devices):
    sums = {}
    for name, value in devices:
        block = block_of(name)
        sums[block] = math.sqrt(sums.get(block, 0.0) ** 2 + value ** 2)
    return sums


def rst_table(devices, total, frequency, shown):
    lines = [f"Noise at {frequency / 1e6:g} MHz referred to the driven port, by block and by device.", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Block or device", "     - nV/rtHz"]
    sums = block_sums(devices)
    for block in sorted(sums, key=sums.get, reverse=True):
        lines += [f"   * - {block}, whole", f"     - {sums[block]:.1f}"]
        members = sorted((item for item in devices if block_of(item[0]) == block), key=lambda item: -item[1])
        for name, value in members[:shown]:
            lines += [f"   * - {device_label(name)}", f"     - {value:.1f}"]
    lines += ["   * - Total", f"     - {total:.1f}"]
    return "\n".join(lines)


def measure(argv):
    parser = datafile.ArgumentParser(prog="noise_contributors.py")
    parser.add_argument("rundir")
    parser.add_argument("--table", type=int, metavar="DEVICES",
                        help="print an RST table at the band's spot with this many devices a block, not figures")
    bands.add_option(parser)
    options = parser.parse_args(argv)
    folder = datafile.run_folder(options.rundir)
    names, values = read_raw(folder / "noise_contrib.raw")
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in names:
            raise MeasureError(f"{folder / 'noise_contrib.raw'}: no variable {needed}")

    if options.table is not None:
        spot = bands.BANDS[options.band].spot
        devices, total = contributors(names, values, spot)
        print(rst_table(devices, total, spot, options.table))
        return 0

    figures = []
    for frequency in SPOTS:
        devices, total = contributors(names, values, frequency)
        sums = block_sums(devices)
        tag = bands.tag(frequency)
        for block in sorted(set(sums) - {"bench"}):
            figures.append((f"noise_{block}_{tag}_nv", sums[block]))
        figures.append((f"noise_total_{tag}_nv", total))
    datafile.print_figures(figures)
    return 0


def main(argv=None):
    return datafile.run(measure, argv)


if __name__ == "__main__":
    sys.exit(main())
