# ------------------------------------------------------------------
# test_superposition.py: image rejection by superposition
# ------------------------------------------------------------------

import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import datafile
import superposition
from measured import run_main

ROOT = Path(__file__).resolve().parents[1]

CASES = ROOT / "tests" / "cases"
POLES = (5.97e6, 9.84e6, 16.23e6)


def run(capsys, folder, *options):
    return run_main(superposition.main, capsys, folder, *options)


# ------------------------------------------------------------------
# Ideal filters
# ------------------------------------------------------------------

# Passband H = prod (1 - j s RC)/(1 + s RC) and image G, the same with
# +j, on s = j w. Output port 2 repeats port 1 rotated by +90 degrees.
def ideal(frequency, poles):
    ratio = np.asarray(frequency)[:, None] / np.asarray(poles)[None, :]
    wanted = np.prod((1 + ratio) / (1 + 1j * ratio), axis=1)
    image = np.prod((1 - ratio) / (1 + 1j * ratio), axis=1)
    t11 = (wanted + image) / 2
    t12 = (wanted - image) / 2j
    return t11, -t12, t12, t11


# A filter with no image at all, whose Q drive is then scaled by 1/c
# at each port, so the image is that of a stimulus error c.
def imbalanced(frequency, factor1, factor2, scale1=1.0, scale2=1.0):
    t11 = np.full(len(frequency), 0.5 * scale1, dtype=complex)
    t12 = -1j * t11 / factor1
    t22 = np.full(len(frequency), 0.5 * scale2, dtype=complex)
    t21 = 1j * t22
    return t11, t21, t12, t22 / factor2


def write_pair(folder, frequency, t11, t21, t12, t22):
    folder.mkdir(parents=True, exist_ok=True)
    datafile.write_table(folder / "ac_port1.dat", "frequency", frequency, [("out_i", t11), ("out_q", t21)])
    datafile.write_table(folder / "ac_port2.dat", "frequency", frequency, [("out_i", t12), ("out_q", t22)])
    return folder


def factor(amplitude_pct, phase_deg):
    return (1 + amplitude_pct / 100) * np.exp(1j * np.radians(phase_deg))


GRID = np.geomspace(1e6, 40e6, 321)


# ------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------

def test_stimulus_image_figures():
    assert superposition.stimulus_rejection_db(0.01, 1.0) == pytest.approx(40.0, abs=0.05)
    assert superposition.stimulus_rejection_db(0.01, 0.0) == pytest.approx(46.1, abs=0.05)
    assert superposition.stimulus_rejection_db(0.0, 1.0) == pytest.approx(41.2, abs=0.05)
    assert superposition.stimulus_rejection_db(-0.01, -1.0) == pytest.approx(40.0, abs=0.1)


def test_one_stage_nulls_at_pole(tmp_path, capsys):
    write_pair(tmp_path, GRID, *ideal(GRID, [10e6]))
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["irr_10m_db"] > 100

    # Band edge 7 MHz: (1 + 0.7)/(1 - 0.7), 15.07 dB, lower than 14 MHz
    assert figures["irr_min_db"] == pytest.approx(15.07, abs=0.01)
    assert figures["gain_max_db"] == pytest.approx(3.01, abs=0.01)
    assert figures["out_phase_deg"] == pytest.approx(90.0, abs=1e-3)


def test_one_stage_ngspice_case(capsys):
    code, figures, _ = run(capsys, CASES / "one_stage")
    assert code == 0
    assert figures["irr_10m_db"] > 60
    assert figures["irr_min_db"] == pytest.approx(15.07, abs=0.02)
    assert figures["gain_max_db"] == pytest.approx(3.01, abs=0.01)
    assert figures["out_phase_deg"] == pytest.approx(90.0, abs=0.01)


def test_three_stage_floor():
    frequency = np.geomspace(1e6, 40e6, 2001)
    result = superposition.analyse(frequency, *ideal(frequency, POLES), band=(5.5e6, 17.6e6))
    assert result["irr_min_db"] == pytest.approx(44.9, abs=0.1)


def test_three_stage_command(tmp_path, capsys):
    write_pair(tmp_path, GRID, *ideal(GRID, POLES))
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["irr_min_db"] == pytest.approx(44.93, abs=0.05)
    assert figures["irr_min_port1_db"] == pytest.approx(figures["irr_min_port2_db"], abs=1e-3)
    assert figures["gain_min_db"] == pytest.approx(8.23, abs=0.02)
    assert figures["gain_max_db"] == pytest.approx(8.52, abs=0.02)
    assert figures["out_phase_deg"] == pytest.approx(90.0, abs=1e-3)


# ------------------------------------------------------------------
# Residual stimulus error
# ------------------------------------------------------------------

def test_fit_recovers_reference_error(tmp_path, capsys):
    write_pair(tmp_path, GRID, *imbalanced(GRID, factor(0.5, 3.5), factor(0.2, 0.0)))
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["fit_amp_pct"] == pytest.approx(0.5, abs=1e-4)
    assert figures["fit_phase_deg"] == pytest.approx(3.5, abs=1e-4)
    assert figures["fit_amp_port2_pct"] == pytest.approx(0.2, abs=1e-4)
    assert figures["fit_phase_port2_deg"] == pytest.approx(0.0, abs=1e-4)


def test_fit_on_three_stage():
    t11, t21, t12, t22 = ideal(GRID, POLES)
    result = superposition.analyse(GRID, t11, t21, t12 / factor(1.0, -1.0), t22)
    assert result["fit_amp_port1_pct"] == pytest.approx(1.0, abs=0.05)
    assert result["fit_phase_port1_deg"] == pytest.approx(-1.0, abs=0.05)


# ------------------------------------------------------------------
# Worse port, both orders
# ------------------------------------------------------------------

@pytest.mark.parametrize("worse", [1, 2])
def test_worse_port(tmp_path, capsys, worse):
    bad, good = factor(1.0, 1.0), factor(1.0, 0.0)
    factors = (bad, good) if worse == 1 else (good, bad)
    scales = (0.8, 1.0) if worse == 1 else (1.0, 0.8)
    write_pair(tmp_path, GRID, *imbalanced(GRID, *factors, *scales))
    code, figures, _ = run(capsys, tmp_path)
    other = 3 - worse

    assert code == 0
    assert figures["irr_min_db"] == pytest.approx(39.96, abs=0.01)
    assert figures["irr_10m_db"] == pytest.approx(39.96, abs=0.01)
    assert figures[f"irr_min_port{worse}_db"] == pytest.approx(39.96, abs=0.01)
    assert figures[f"irr_min_port{other}_db"] == pytest.approx(46.06, abs=0.01)
    assert figures["fit_amp_pct"] == pytest.approx(1.0, abs=1e-4)
    assert figures["fit_phase_deg"] == pytest.approx(1.0, abs=1e-4)

    # Wanted tone is 0.5 |1 + 1/c| times the port's scale
    assert figures["gain_min_db"] == pytest.approx(20 * math.log10(0.4 * abs(1 + 1 / factors[worse - 1])), abs=1e-3)
    assert figures["gain_max_db"] == pytest.approx(20 * math.log10(0.5 * abs(1 + 1 / factors[other - 1])), abs=1e-3)


# ------------------------------------------------------------------
# Sign and order faults
# ------------------------------------------------------------------

def test_wrong_shift_sign(tmp_path, capsys):
    t11, t21, t12, t22 = ideal(GRID, POLES)
    write_pair(tmp_path, GRID, t11, -t21, -t12, t22)
    _, figures, _ = run(capsys, tmp_path)
    assert figures["irr_min_db"] < -40
    assert figures["irr_10m_db"] < -40
    assert figures["gain_max_db"] < -30


def test_reversed_q_output(tmp_path, capsys):
    t11, t21, t12, t22 = ideal(GRID, POLES)
    write_pair(tmp_path, GRID, t11, -t21, t12, -t22)
    code, figures, error = run(capsys, tmp_path)
    assert code == 0
    assert figures["out_phase_deg"] == pytest.approx(-90.0, abs=1e-3)
    assert figures["irr_min_db"] == pytest.approx(44.93, abs=0.05)
    assert error.startswith("warning: ") and "Q output" in error
    assert error.count("\n") == 1


def test_phase_drift_beyond_slack(tmp_path, capsys):
    t11, t21, t12, t22 = ideal(GRID, POLES)
    skew = np.exp(1j * np.radians(35 * (GRID > 12e6)))
    write_pair(tmp_path, GRID, t11, t21 * skew, t12, t22 * skew)
    code, _, error = run(capsys, tmp_path)
    assert code == 0
    assert error.startswith("warning: ") and "125.0 degrees" in error


# ------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------

@pytest.mark.parametrize("start, stop", [(1e6, 30e6), (2e6, 40e6)])
def test_short_sweep_fails(tmp_path, capsys, start, stop):
    frequency = np.geomspace(start, stop, 201)
    write_pair(tmp_path, frequency, *ideal(frequency, POLES))
    code, figures, error = run(capsys, tmp_path)
    assert code != 0
    assert figures == {}
    assert error.startswith("error: ") and "does not cover" in error


def test_missing_file_fails(tmp_path, capsys):
    write_pair(tmp_path, GRID, *ideal(GRID, POLES))
    (tmp_path / "ac_port2.dat").unlink()
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "ac_port2.dat: file not found" in error


def test_garbled_file_fails(tmp_path, capsys):
    write_pair(tmp_path, GRID, *ideal(GRID, POLES))
    path = tmp_path / "ac_port1.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "line 41 holds a non-numeric field" in error


def test_missing_column_fails(tmp_path, capsys):
    frequency = GRID
    t11, t21, t12, t22 = ideal(frequency, POLES)
    datafile.write_table(tmp_path / "ac_port1.dat", "frequency", frequency, [("out_i", t11), ("out_x", t21)])
    datafile.write_table(tmp_path / "ac_port2.dat", "frequency", frequency, [("out_i", t12), ("out_q", t22)])
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "no column named out_q" in error


def test_grids_must_match(tmp_path, capsys):
    t11, t21, t12, t22 = ideal(GRID, POLES)
    write_pair(tmp_path, GRID, t11, t21, t12, t22)
    shifted = GRID.copy()
    shifted[100] *= 1.001
    datafile.write_table(tmp_path / "ac_port2.dat", "frequency", shifted, [("out_i", t12), ("out_q", t22)])
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "one frequency grid" in error


def test_sparse_band_fails(tmp_path, capsys):
    frequency = np.geomspace(1e6, 40e6, 13)
    write_pair(tmp_path, frequency, *ideal(frequency, POLES))
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "sweep points inside" in error


def test_command_line(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "one_stage", folder)
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "superposition.py"), str(folder)],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0
    assert done.stdout.splitlines()[0].startswith("irr_min_db = ")

    (folder / "ac_port1.dat").unlink()
    done = subprocess.run([sys.executable, str(ROOT / "measure" / "superposition.py"), str(folder)],
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("error: ") and done.stderr.count("\n") == 1
