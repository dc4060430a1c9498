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
SPOT  = 10e6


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
# Ideal networks from element values
# ------------------------------------------------------------------

# Nodal solution of an RCPF cascade. Each stage joins phase p of its
# input to phase p of its output through R and phase p - 1 through C,
# so the sequence in which Q leads passes. Each port is a differential
# EMF behind its source resistance per side (none when zero), each
# output has its load to ground, and port 2's EMF is drive2 times port
# 1's, which enters a stimulus error.
def network(frequency, stages, drive2=1.0, source=200.0, load=0.5e-12):
    first = 4 if source else 0
    count = 4 + first + 4 * len(stages)
    transfers = np.empty((4, len(frequency)), dtype=complex)
    for index, hertz in enumerate(frequency):
        s = 2j * np.pi * hertz
        admittance = np.zeros((count, count), dtype=complex)

        def branch(one, other, value):
            admittance[[one, other], [one, other]] += value
            admittance[one, other] -= value
            admittance[other, one] -= value

        for phase in range(4):
            if source:
                branch(phase, first + phase, 1 / source)
            admittance[count - 4 + phase, count - 4 + phase] += s * load
        for stage, (resistance, capacitance) in enumerate(stages):
            base = first + 4 * stage
            for phase in range(4):
                branch(base + phase, base + 4 + phase, 1 / resistance)
                branch(base + (phase - 1) % 4, base + 4 + phase, s * capacitance)

        for port, emf in ((0, 1.0), (1, drive2)):
            fixed = np.zeros(4, dtype=complex)
            fixed[port], fixed[port + 2] = emf / 2, -emf / 2
            free = np.linalg.solve(admittance[4:, 4:], -admittance[4:, :4] @ fixed)
            transfers[2 * port, index] = free[-4] - free[-2]
            transfers[2 * port + 1, index] = free[-3] - free[-1]
    return tuple(transfers)


ONE_STAGE  = ((2.0e3, 8.0e-12),)
TWO_STAGES = ((2.49e3, 8.0e-12), (4.02e3, 3.16e-12))
NETWORKS   = {"one_stage": ONE_STAGE, "two_stages": TWO_STAGES}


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
# Band 2, 14 to 28 MHz and its spot at 20 MHz
# ------------------------------------------------------------------

BAND2_POLES = tuple(2 * pole for pole in POLES)


# The band-1 floor scaled by two, under the band-2 spot figure's name
def test_band2_three_stage(tmp_path, capsys):
    write_pair(tmp_path, GRID, *ideal(GRID, BAND2_POLES))
    code, figures, _ = run(capsys, tmp_path, "--band", "2")
    assert code == 0
    assert list(figures) == list(superposition.figure_names(20e6))
    assert "irr_10m_db" not in figures
    assert figures["irr_min_db"] == pytest.approx(44.93, abs=0.05)
    assert figures["irr_20m_db"] == pytest.approx(figures["irr_20m_port2_db"], abs=1e-3)
    assert figures["gain_min_db"] == pytest.approx(8.23, abs=0.02)
    assert figures["gain_max_db"] == pytest.approx(8.52, abs=0.02)
    assert figures["out_phase_deg"] == pytest.approx(90.0, abs=1e-3)


# ngspice's one stage with its pole at 20 MHz. Band 2 reads 15.07 dB,
# (1 + 0.7)/(1 - 0.7) at 14 MHz. Band 1 reads the same section as
# (1 + 0.5)/(1 - 0.5) at 10 MHz, 9.54 dB, and (1 + 0.35)/(1 - 0.35) at
# 7 MHz, 6.35 dB.
def test_band2_one_stage_ngspice_case(capsys):
    code, figures, _ = run(capsys, CASES / "one_stage_20m", "--band", "2")
    assert code == 0
    assert figures["irr_20m_db"] > 60
    assert figures["irr_min_db"] == pytest.approx(15.07, abs=0.02)
    assert figures["gain_max_db"] == pytest.approx(3.01, abs=0.01)

    code, figures, _ = run(capsys, CASES / "one_stage_20m")
    assert code == 0
    assert figures["irr_10m_db"] == pytest.approx(9.54, abs=0.01)
    assert figures["irr_min_db"] == pytest.approx(6.35, abs=0.02)


@pytest.mark.parametrize("worse", [1, 2])
def test_band2_worse_port(tmp_path, capsys, worse):
    bad, good = factor(1.0, 1.0), factor(1.0, 0.0)
    factors = (bad, good) if worse == 1 else (good, bad)
    write_pair(tmp_path, GRID, *imbalanced(GRID, *factors))
    code, figures, _ = run(capsys, tmp_path, "--band", "2")
    assert code == 0
    assert figures["irr_20m_db"] == pytest.approx(39.96, abs=0.01)
    assert figures[f"irr_20m_port{worse}_db"] == pytest.approx(39.96, abs=0.01)
    assert figures[f"irr_20m_port{3 - worse}_db"] == pytest.approx(46.06, abs=0.01)


# The stimulus fit runs over band 2, so its reference must reach 28 MHz
def test_band2_fit_needs_reference_over_band2(tmp_path, capsys):
    stages = ((1.2e3, 3.3e-12), (2.0e3, 1.6e-12))
    write_pair(tmp_path / "run", GRID, *network(GRID, stages, drive2=factor(0.5, -3.5)))
    write_pair(tmp_path / "reference", GRID, *network(GRID, stages))
    code, figures, _ = run(capsys, tmp_path / "run", "--band", "2", "--reference", str(tmp_path / "reference"))
    assert code == 0
    assert figures["fit_amp_pct"] == pytest.approx(0.5, abs=0.05)
    assert figures["fit_phase_deg"] == pytest.approx(-3.5, abs=0.05)

    grid = np.geomspace(5e6, 20e6, 241)
    write_pair(tmp_path / "reference", grid, *network(grid, stages))
    code, figures, _ = run(capsys, tmp_path / "run", "--reference", str(tmp_path / "reference"))
    assert code == 0
    code, figures, error = run(capsys, tmp_path / "run", "--band", "2", "--reference", str(tmp_path / "reference"))
    assert code != 0 and figures == {}
    assert "does not cover" in error


def test_band2_short_sweep_fails(tmp_path, capsys):
    frequency = np.geomspace(1e6, 30e6, 201)
    write_pair(tmp_path, frequency, *ideal(frequency, BAND2_POLES))
    code, figures, error = run(capsys, tmp_path, "--band", "2")
    assert code != 0 and figures == {}
    assert "does not cover" in error


def test_unknown_band_fails(capsys):
    code, figures, error = run(capsys, CASES / "one_stage", "--band", "3")
    assert code != 0 and figures == {}
    assert error.startswith("error: ") and "--band" in error


# ------------------------------------------------------------------
# Residual stimulus error
# ------------------------------------------------------------------

# The nodal networks reject as the product of (1 + w RC)/|1 - w RC|
# over their stages, whatever the source and load, and never above
# 35 dB over the band.
@pytest.mark.parametrize("name", NETWORKS)
def test_test_networks_reject_little(name):
    stages = NETWORKS[name]
    result = superposition.analyse(GRID, *network(GRID, stages))
    products = [2 * np.pi * SPOT * resistance * capacitance for resistance, capacitance in stages]
    expected = 20 * np.log10(np.prod([(1 + x) / abs(1 - x) for x in products]))
    assert result["irr_10m_db"] == pytest.approx(expected, abs=0.01)
    assert result["irr_min_db"] < 35
    assert result["out_phase_deg"] == pytest.approx(90.0, abs=1e-3)


@pytest.mark.parametrize("name", NETWORKS)
def test_exact_stimulus_fits_zero(name):
    transfers = network(GRID, NETWORKS[name])
    result = superposition.analyse(GRID, *transfers, reference=(GRID, *transfers))
    assert result["fit_amp_pct"] == pytest.approx(0.0, abs=0.05)
    assert result["fit_phase_deg"] == pytest.approx(0.0, abs=0.05)
    assert result["fit_residual_pct"] < 1e-6


@pytest.mark.parametrize("name", NETWORKS)
@pytest.mark.parametrize("amplitude, phase", [
    (0.5, 0.0), (-0.5, 0.0), (0.0, 3.5), (0.0, -3.5),
    (0.5, 3.5), (-0.5, -3.5), (0.5, -3.5), (-0.5, 3.5),
])
def test_entered_error_recovered(tmp_path, capsys, name, amplitude, phase):
    stages = NETWORKS[name]
    write_pair(tmp_path / "run", GRID, *network(GRID, stages, drive2=factor(amplitude, phase)))
    write_pair(tmp_path / "reference", GRID, *network(GRID, stages))
    code, figures, _ = run(capsys, tmp_path / "run", "--reference", str(tmp_path / "reference"))
    assert code == 0
    assert figures["fit_amp_pct"] == pytest.approx(amplitude, abs=0.05)
    assert figures["fit_phase_deg"] == pytest.approx(phase, abs=0.05)
    for port in (1, 2):
        assert figures[f"fit_amp_port{port}_pct"] == pytest.approx(amplitude, abs=0.05)
        assert figures[f"fit_phase_port{port}_deg"] == pytest.approx(phase, abs=0.05)
    assert figures["fit_residual_pct"] < 1e-4


# A path loss common to both ports is no stimulus error, and a
# reference simulated on its own grid is resampled onto the band.
def test_common_scale_and_own_grid():
    measured = [0.8 * np.exp(0.3j) * vector for vector in network(GRID, TWO_STAGES, drive2=factor(-0.5, 3.5))]
    grid = np.geomspace(5e6, 20e6, 241)
    result = superposition.analyse(GRID, *measured, reference=(grid, *network(grid, TWO_STAGES)))
    assert result["fit_amp_pct"] == pytest.approx(-0.5, abs=0.05)
    assert result["fit_phase_deg"] == pytest.approx(3.5, abs=0.05)


# A reference with stage 1's C 5 % high is another filter, not a
# stimulus error. Both ports' drives see it alike, so the combined fit
# stays at 0, while the output ports disagree and the residual shows it.
def test_other_filter_leaves_residual():
    measured = network(GRID, TWO_STAGES)
    other = network(GRID, ((2.49e3, 8.4e-12), (4.02e3, 3.16e-12)))
    result = superposition.analyse(GRID, *measured, reference=(GRID, *other))
    assert result["fit_amp_pct"] == pytest.approx(0.0, abs=0.05)
    assert result["fit_phase_deg"] == pytest.approx(0.0, abs=0.05)
    assert result["fit_amp_port1_pct"] == pytest.approx(-0.59, abs=0.05)
    assert result["fit_amp_port2_pct"] == pytest.approx(0.60, abs=0.05)
    assert result["fit_residual_pct"] == pytest.approx(0.39, abs=0.05)


# ngspice's own run of the one-stage case against its ideal network,
# the element values of tests/cases/one_stage/one_stage.sp
def test_ngspice_case_against_ideal_network(capsys, tmp_path):
    frequency, *_ = superposition.read_ac_pair(CASES / "one_stage")
    write_pair(tmp_path, frequency, *network(frequency, ((3.2e3, 4.97359197e-12),), source=0, load=0))
    code, figures, _ = run(capsys, CASES / "one_stage", "--reference", str(tmp_path))
    assert code == 0
    assert figures["fit_amp_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["fit_phase_deg"] == pytest.approx(0.0, abs=1e-3)
    assert figures["fit_residual_pct"] < 1e-3


def test_fit_recovers_reference_error(tmp_path, capsys):
    write_pair(tmp_path / "run", GRID, *imbalanced(GRID, 1 / factor(0.5, 3.5), 1 / factor(0.2, 0.0)))
    write_pair(tmp_path / "reference", GRID, *imbalanced(GRID, 1.0, 1.0))
    code, figures, _ = run(capsys, tmp_path / "run", "--reference", str(tmp_path / "reference"))
    assert code == 0
    assert figures["fit_amp_port1_pct"] == pytest.approx(0.5, abs=1e-4)
    assert figures["fit_phase_port1_deg"] == pytest.approx(3.5, abs=1e-4)
    assert figures["fit_amp_port2_pct"] == pytest.approx(0.2, abs=1e-4)
    assert figures["fit_phase_port2_deg"] == pytest.approx(0.0, abs=1e-4)


def test_fit_on_three_stage():
    t11, t21, t12, t22 = ideal(GRID, POLES)
    error = factor(1.0, -1.0)
    result = superposition.analyse(GRID, t11, t21, error * t12, error * t22, reference=(GRID, t11, t21, t12, t22))
    assert result["fit_amp_pct"] == pytest.approx(1.0, abs=1e-4)
    assert result["fit_phase_deg"] == pytest.approx(-1.0, abs=1e-4)


# The ac bench has no reference, so it prints no fit at all
def test_no_fit_without_reference(capsys):
    code, figures, _ = run(capsys, CASES / "one_stage")
    assert code == 0
    assert list(figures) == list(superposition.FIGURES)
    assert not any(name.startswith("fit_") for name in figures)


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


def reference_case(tmp_path):
    write_pair(tmp_path / "run", GRID, *network(GRID, TWO_STAGES))
    return write_pair(tmp_path / "reference", GRID, *network(GRID, TWO_STAGES))


def run_with_reference(capsys, tmp_path):
    return run(capsys, tmp_path / "run", "--reference", str(tmp_path / "reference"))


def test_missing_reference_fails(tmp_path, capsys):
    (reference_case(tmp_path) / "ac_port2.dat").unlink()
    code, figures, error = run_with_reference(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "reference/ac_port2.dat: file not found" in error


def test_absent_reference_folder_fails(tmp_path, capsys):
    write_pair(tmp_path / "run", GRID, *network(GRID, TWO_STAGES))
    code, figures, error = run_with_reference(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert error.startswith("error: run folder") and "reference" in error


def test_garbled_reference_fails(tmp_path, capsys):
    path = reference_case(tmp_path) / "ac_port1.dat"
    lines = path.read_text().splitlines()
    lines[150] = lines[150].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run_with_reference(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "reference/ac_port1.dat: line 151 holds a non-numeric field" in error


def test_reference_short_of_band_fails(tmp_path, capsys):
    write_pair(tmp_path / "run", GRID, *network(GRID, TWO_STAGES))
    grid = np.geomspace(8e6, 20e6, 101)
    write_pair(tmp_path / "reference", grid, *network(grid, TWO_STAGES))
    code, figures, error = run_with_reference(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "does not cover" in error


def test_zero_reference_fails(tmp_path, capsys):
    write_pair(tmp_path / "run", GRID, *network(GRID, TWO_STAGES))
    write_pair(tmp_path / "reference", GRID, *([np.zeros(len(GRID), dtype=complex)] * 4))
    code, figures, error = run_with_reference(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "reference response is zero" in error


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
