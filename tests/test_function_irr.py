# ------------------------------------------------------------------
# test_function_irr.py: transient image rejection of a tone
# ------------------------------------------------------------------

import numpy as np
import pytest

import datafile
import function_irr
from measured import run_main

FREQUENCY = 10e6
SOURCE    = 0.02


def run(capsys, folder, *options):
    return run_main(function_irr.main, capsys, folder, *options)


def factor(amplitude_pct, phase_deg):
    return (1 + amplitude_pct / 100) * np.exp(1j * np.radians(phase_deg))


# Image-free transfers with the Q drive of each port scaled by 1/c, as
# in the superposition tests, so each port rejects as a stimulus error c.
def transfers(factor1, factor2, level_db=0.0, level2_db=None):
    scale1 = 10 ** (level_db / 20)
    scale2 = 10 ** ((level_db if level2_db is None else level2_db) / 20)
    t11 = 0.5 * scale1
    t12 = -0.5j * scale1 / factor1
    t22 = 0.5 * scale2 / factor2
    t21 = 0.5j * scale2
    return t11, t21, t12, t22


# Ten periods at 0.5 ns, the first two carrying a start-up tail and the
# outputs a little second harmonic and offset.
def write_port(path, out_i_gain, out_q_gain, periods=10, phase=0.4, frequency=FREQUENCY):
    step = 0.5e-9
    time = step * np.arange(int(round(periods / frequency / step)) + 1)
    omega = 2 * np.pi * frequency
    carrier = SOURCE * np.exp(1j * (omega * time + phase))
    tail = np.where(time < 2 / frequency, 0.05 * np.exp(-time / 50e-9), 0.0)
    signals = [("src", carrier.real)]
    for name, gain in (("out_i", out_i_gain), ("out_q", out_q_gain)):
        wave = (gain * carrier).real + 0.6 + tail + 1e-4 * np.cos(2 * omega * time)
        signals.append((name, wave))
    datafile.write_table(path, "time", time, signals)


def write_run(folder, t11, t21, t12, t22, periods=10, frequency=FREQUENCY):
    write_port(folder / "function_port1.dat", t11, t21, periods, frequency=frequency)
    write_port(folder / "function_port2.dat", t12, t22, periods, phase=-1.1, frequency=frequency)


@pytest.mark.parametrize("worse", [1, 2])
def test_worse_port(tmp_path, capsys, worse):
    bad, good = factor(1.0, 1.0), factor(1.0, 0.0)
    factors = (bad, good) if worse == 1 else (good, bad)
    write_run(tmp_path, *transfers(*factors))
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["irr_db"] == pytest.approx(39.96, abs=0.01)
    assert figures[f"irr_port{worse}_db"] == pytest.approx(39.96, abs=0.01)
    assert figures[f"irr_port{3 - worse}_db"] == pytest.approx(46.06, abs=0.01)
    assert figures["function_phase_deg"] == pytest.approx(90.0, abs=1.0)


@pytest.mark.parametrize("low", [1, 2])
def test_lower_gain_reported(tmp_path, capsys, low):
    levels = (-2.0, 1.0) if low == 1 else (1.0, -2.0)
    write_run(tmp_path, *transfers(factor(0.0, 0.5), factor(0.0, 0.5), *levels))

    # 0.5 |1 + 1/c| at 0.5 degrees is -0.0001 dB
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["function_gain_db"] == pytest.approx(-2.0, abs=0.01)
    assert figures[f"function_gain_port{low}_db"] == pytest.approx(-2.0, abs=0.01)
    assert figures[f"function_gain_port{3 - low}_db"] == pytest.approx(1.0, abs=0.01)


def test_dead_circuit_gives_no_irr(tmp_path, capsys):
    write_run(tmp_path, *transfers(factor(1.0, 1.0), factor(1.0, 0.0), level_db=-30.0))
    code, figures, error = run(capsys, tmp_path)
    assert code != 0
    assert "irr_db" not in figures
    assert figures["function_gain_db"] == pytest.approx(-30.0, abs=0.05)
    assert "port 1 wanted tone is -30.0 dB, 30.0 dB below" in error
    assert "port 2 wanted tone is -30.0 dB" in error


def test_one_dead_port_named(tmp_path, capsys):
    write_run(tmp_path, *transfers(factor(1.0, 1.0), factor(1.0, 0.0), level_db=0.0, level2_db=-8.0))
    code, figures, error = run(capsys, tmp_path)
    assert code != 0
    assert "irr_db" not in figures
    assert "port 2 wanted tone is -8.0 dB, 8.0 dB below" in error
    assert "port 1" not in error


def test_passband_option(tmp_path, capsys):
    write_run(tmp_path, *transfers(factor(1.0, 1.0), factor(1.0, 0.0), level_db=10.0))
    code, figures, _ = run(capsys, tmp_path)
    assert code != 0 and "irr_db" not in figures

    code, figures, _ = run(capsys, tmp_path, "--passband-db", "10")
    assert code == 0
    assert figures["irr_db"] == pytest.approx(39.96, abs=0.01)


def test_reversed_q_output_warns(tmp_path, capsys):
    t11, t21, t12, t22 = transfers(factor(1.0, 1.0), factor(1.0, 0.0))
    write_run(tmp_path, t11, -t21, t12, -t22)
    code, figures, error = run(capsys, tmp_path)
    assert code == 0
    assert figures["function_phase_deg"] == pytest.approx(-90.0, abs=1.0)
    assert error.startswith("warning: ") and "Q output" in error


def test_too_few_periods_fails(tmp_path, capsys):
    write_run(tmp_path, *transfers(factor(1.0, 1.0), factor(1.0, 0.0)), periods=7.5)
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "8 needed" in error


def test_missing_file_fails(tmp_path, capsys):
    write_run(tmp_path, *transfers(factor(1.0, 1.0), factor(1.0, 0.0)))
    (tmp_path / "function_port2.dat").unlink()
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "function_port2.dat: file not found" in error


# ------------------------------------------------------------------
# Band 2 at 20 MHz
# ------------------------------------------------------------------

@pytest.mark.parametrize("worse", [1, 2])
def test_band2_worse_port(tmp_path, capsys, worse):
    bad, good = factor(1.0, 1.0), factor(1.0, 0.0)
    factors = (bad, good) if worse == 1 else (good, bad)
    write_run(tmp_path, *transfers(*factors), frequency=20e6)
    code, figures, _ = run(capsys, tmp_path, "--band", "2")
    assert code == 0
    assert figures["irr_db"] == pytest.approx(39.96, abs=0.01)
    assert figures[f"irr_port{worse}_db"] == pytest.approx(39.96, abs=0.01)
    assert figures[f"irr_port{3 - worse}_db"] == pytest.approx(46.06, abs=0.01)
    assert figures["function_phase_deg"] == pytest.approx(90.0, abs=1.0)


# Eight periods of 20 MHz are 0.4 us, so a 0.45 us record serves band 2
# and is short of the 0.8 us that band 1 needs
def test_band2_window(tmp_path, capsys):
    write_run(tmp_path, *transfers(factor(0.0, 0.5), factor(0.0, 0.5), -2.0), periods=9, frequency=20e6)
    code, figures, _ = run(capsys, tmp_path, "--band", "2")
    assert code == 0
    assert figures["function_gain_db"] == pytest.approx(-2.0, abs=0.01)

    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "8 needed" in error


def test_band2_dead_circuit_gives_no_irr(tmp_path, capsys):
    write_run(tmp_path, *transfers(factor(1.0, 1.0), factor(1.0, 0.0), level_db=-30.0), frequency=20e6)
    code, figures, error = run(capsys, tmp_path, "--band", "2")
    assert code != 0
    assert "irr_db" not in figures
    assert "port 1 wanted tone is -30.0 dB, 30.0 dB below" in error


def test_band_and_frequency_together_fail(tmp_path, capsys):
    write_run(tmp_path, *transfers(factor(1.0, 1.0), factor(1.0, 0.0)), frequency=20e6)
    code, figures, error = run(capsys, tmp_path, "--band", "2", "--freq", "20e6")
    assert code != 0 and figures == {}
    assert error.startswith("error: ") and "not allowed" in error
