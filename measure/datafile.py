# ------------------------------------------------------------------
# datafile.py: ngspice wrdata tables and printed figures
# ------------------------------------------------------------------

import argparse
import math
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


class ArgumentParser(argparse.ArgumentParser):

    # Usage errors follow the one-line "error: ..." form of every other
    # failure instead of argparse's usage block.
    def error(self, message):
        raise MeasureError(message)


def run(measure, argv=None):
    try:
        return measure(sys.argv[1:] if argv is None else argv)
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1


def run_folder(path):
    folder = Path(path)
    if not folder.is_dir():
        raise MeasureError(f"run folder {folder} not found")
    return folder


# ------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------

def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


class Table:

    def __init__(self, path, names, values):
        self.path = path
        self.names = names
        self.values = values

    def __len__(self):
        return self.values.shape[0]

    def _positions(self, name):
        return [index for index, header in enumerate(self.names) if header == name]

    def signal_names(self):
        return list(dict.fromkeys(self.names))

    def real(self, name):
        positions = self._positions(name)
        if not positions:
            raise MeasureError(f"{self.path}: no column named {name}")
        if len(positions) != 1:
            raise MeasureError(f"{self.path}: column {name} appears {len(positions)} times, expected one real column")
        return self.values[:, positions[0]].copy()

    def complex(self, name):
        positions = self._positions(name)
        if not positions:
            raise MeasureError(f"{self.path}: no column named {name}")
        if len(positions) != 2 or positions[1] != positions[0] + 1:
            raise MeasureError(f"{self.path}: {name} is not a complex vector (needs two adjacent columns, real and imaginary)")
        return self.values[:, positions[0]] + 1j * self.values[:, positions[1]]


def read_table(path, min_rows=2):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    lines = [(number, line.split()) for number, line in
             enumerate(path.read_text(errors="replace").splitlines(), start=1) if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: file is empty")

    _, names = lines[0]
    if any(_is_number(name) for name in names):
        raise MeasureError(f"{path}: first line is not a header of column names")

    values = np.empty((len(lines) - 1, len(names)))
    for row, (number, fields) in enumerate(lines[1:]):
        if len(fields) != len(names):
            raise MeasureError(f"{path}: line {number} has {len(fields)} fields, the header names {len(names)}")
        try:
            values[row] = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}: line {number} holds a non-numeric field") from None
        if not np.all(np.isfinite(values[row])):
            raise MeasureError(f"{path}: line {number} holds a value that is not finite")

    if len(values) < min_rows:
        raise MeasureError(f"{path}: {len(values)} data rows, at least {min_rows} needed")
    return Table(path, names, values)


def increasing_scale(table, name):
    scale = table.real(name)
    if np.any(np.diff(scale) <= 0):
        raise MeasureError(f"{table.path}: {name} is not strictly increasing")
    return scale


def interpolate_at(where, scale, values, target, name, logarithmic=False):
    if not scale[0] <= target <= scale[-1]:
        raise MeasureError(f"{where}: {name} {scale[0]:.6g} to {scale[-1]:.6g} does not reach {target:.6g}")
    axis = np.log(scale) if logarithmic else scale
    point = math.log(target) if logarithmic else target
    if np.iscomplexobj(values):
        return complex(np.interp(point, axis, values.real), np.interp(point, axis, values.imag))
    return float(np.interp(point, axis, values))


# ------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------

def write_table(path, scale_name, scale, vectors):
    names = [scale_name]
    columns = [np.asarray(scale, dtype=float)]
    for name, vector in vectors:
        vector = np.asarray(vector)
        if np.iscomplexobj(vector):
            names += [name, name]
            columns += [vector.real, vector.imag]
        else:
            names.append(name)
            columns.append(vector.astype(float))
    with open(path, "w") as stream:
        stream.write(" " + "".join(f"{name:<16}" for name in names).rstrip() + "\n")
        for row in np.column_stack(columns):
            stream.write("".join(f"{value: .8e} " for value in row).rstrip() + "\n")


def warn(message):
    print(f"warning: {message}", file=sys.stderr)


def print_figures(figures):
    for name, value in figures:
        if not math.isfinite(value):
            raise MeasureError(f"{name} could not be computed (value {value})")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
