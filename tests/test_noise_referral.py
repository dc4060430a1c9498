# ------------------------------------------------------------------
# test_noise_referral.py: input-referred noise at the band's spot
# ------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

import datafile
import noise_referral
from measured import run_main

ROOT = Path(__file__).resolve().parents[1]

CASES = ROOT / "tests" / "cases"

# One RCPF section with R = 3.2 kohm and its pole at 10 MHz, driven by
# an ideal EMF. Each output node sees R parallel C, so the port noise
# is 8kTR / (1 + (wRC)^2) and abs(T11) is 1/sqrt(1 + (wRC)^2). At the
# pole, onoise/abs(T11) = sqrt(4kT 2R) = 10.30 nV/rtHz at 27 C, and
# abs(P) = sqrt(2) halves it to 5.15 nV/rtHz.
DIRECT   = 10.30
COHERENT = 5.15


def run(capsys, folder, *options):
    return run_main(noise_referral.main, capsys, folder, *options)


def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "one_stage", folder)
    return folder


def scale_noise(folder, port, factor):
    path = folder / f"noise_port{port}.dat"
    table = datafile.read_table(path)
    datafile.write_table(path, "frequency", table.real("frequency"),
                         [("onoise_spectrum", factor * table.real("onoise_spectrum"))])


def test_resistor_section(capsys):
    code, figures, _ = run(capsys, CASES / "one_stage")
    assert code == 0
    assert figures["noise_nv"] == pytest.approx(DIRECT, rel=0.005)
    assert figures["noise_coherent_nv"] == pytest.approx(COHERENT, rel=0.005)
    assert figures["noise_port1_nv"] == pytest.approx(DIRECT, rel=0.005)
    assert figures["noise_port2_nv"] == pytest.approx(DIRECT, rel=0.005)


@pytest.mark.parametrize("worse", [1, 2])
def test_worse_port(tmp_path, capsys, worse):
    folder = copy_case(tmp_path)
    scale_noise(folder, worse, 1.5)
    code, figures, _ = run(capsys, folder)
    assert code == 0
    assert figures["noise_nv"] == pytest.approx(1.5 * DIRECT, rel=0.005)
    assert figures["noise_coherent_nv"] == pytest.approx(1.5 * COHERENT, rel=0.005)
    assert figures[f"noise_port{worse}_nv"] == pytest.approx(1.5 * DIRECT, rel=0.005)
    assert figures[f"noise_port{3 - worse}_nv"] == pytest.approx(DIRECT, rel=0.005)


def test_referral_uses_own_port_transfer(tmp_path, capsys):
    folder = copy_case(tmp_path)
    path = folder / "ac_port2.dat"
    table = datafile.read_table(path)
    datafile.write_table(path, "frequency", table.real("frequency"),
                         [("out_i", table.complex("out_i")), ("out_q", 2 * table.complex("out_q"))])
    code, figures, _ = run(capsys, folder)
    assert code == 0
    assert figures["noise_port1_nv"] == pytest.approx(DIRECT, rel=0.005)
    assert figures["noise_port2_nv"] == pytest.approx(DIRECT / 2, rel=0.005)


def test_missing_noise_file_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    (folder / "noise_port2.dat").unlink()
    code, figures, error = run(capsys, folder)
    assert code != 0 and figures == {}
    assert "noise_port2.dat: file not found" in error


def test_nan_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    path = folder / "noise_port1.dat"
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    lines[5] = f" {fields[0]}  nan"
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run(capsys, folder)
    assert code != 0 and figures == {}
    assert "line 6 holds a value that is not finite" in error


def test_zero_noise_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    scale_noise(folder, 1, 0.0)
    code, figures, error = run(capsys, folder)
    assert code != 0 and figures == {}
    assert "not positive" in error


def test_sweep_short_of_spot_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    path = folder / "noise_port1.dat"
    table = datafile.read_table(path)
    keep = table.real("frequency") < 9e6
    datafile.write_table(path, "frequency", table.real("frequency")[keep],
                         [("onoise_spectrum", table.real("onoise_spectrum")[keep])])
    code, figures, error = run(capsys, folder)
    assert code != 0 and figures == {}
    assert "does not reach" in error


# ------------------------------------------------------------------
# Band 2, referred at 20 MHz
# ------------------------------------------------------------------

# The direct referral is sqrt(8kTR) at every frequency, while the
# coherent one is sqrt(8kTR)/(1 + wRC). The 20 MHz section is at its
# pole at 20 MHz and at wRC = 0.5 at 10 MHz, and the 10 MHz section is
# at wRC = 2 at 20 MHz.
@pytest.mark.parametrize("case, band, coherent", [
    ("one_stage_20m", "2", COHERENT),
    ("one_stage_20m", "1", DIRECT / 1.5),
    ("one_stage", "2", DIRECT / 3),
])
def test_band_spot(capsys, case, band, coherent):
    code, figures, _ = run(capsys, CASES / case, "--band", band)
    assert code == 0
    assert figures["noise_nv"] == pytest.approx(DIRECT, rel=0.005)
    assert figures["noise_coherent_nv"] == pytest.approx(coherent, rel=0.005)


@pytest.mark.parametrize("worse", [1, 2])
def test_band2_worse_port(tmp_path, capsys, worse):
    folder = tmp_path / "run"
    shutil.copytree(CASES / "one_stage_20m", folder)
    scale_noise(folder, worse, 1.5)
    code, figures, _ = run(capsys, folder, "--band", "2")
    assert code == 0
    assert figures["noise_nv"] == pytest.approx(1.5 * DIRECT, rel=0.005)
    assert figures[f"noise_port{worse}_nv"] == pytest.approx(1.5 * DIRECT, rel=0.005)
    assert figures[f"noise_port{3 - worse}_nv"] == pytest.approx(DIRECT, rel=0.005)


# A noise sweep that stops at 15 MHz serves band 1 and fails band 2
def test_band2_sweep_short_of_spot_fails(tmp_path, capsys):
    folder = copy_case(tmp_path)
    path = folder / "noise_port2.dat"
    table = datafile.read_table(path)
    keep = table.real("frequency") < 15e6
    datafile.write_table(path, "frequency", table.real("frequency")[keep],
                         [("onoise_spectrum", table.real("onoise_spectrum")[keep])])
    code, _, _ = run(capsys, folder)
    assert code == 0
    code, figures, error = run(capsys, folder, "--band", "2")
    assert code != 0 and figures == {}
    assert "does not reach 2e+07" in error


def test_unknown_band_fails(capsys):
    code, figures, error = run(capsys, CASES / "one_stage", "--band", "0")
    assert code != 0 and figures == {}
    assert error.startswith("error: ") and "--band" in error
