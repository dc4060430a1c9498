# ------------------------------------------------------------------
# test_thd.py: harmonic distortion of both outputs
# ------------------------------------------------------------------

import numpy as np
import pytest

import datafile
import thd
from measured import run_main

AMPLITUDE = 0.2


def run(capsys, folder, *options):
    return run_main(thd.main, capsys, folder, *options)


def tone(time, frequency, harmonics, phase=0.0):
    omega = 2 * np.pi * frequency
    values = 0.05 + AMPLITUDE * np.cos(omega * time + phase)
    for order, level_dbc in harmonics.items():
        values += AMPLITUDE * 10 ** (level_dbc / 20) * np.cos(order * omega * time + 0.3 * order)
    return values


# Four periods of a heavily distorted start, then the measured tail, so
# a window longer than 16 periods shows at once.
def write_record(folder, harmonics_i, harmonics_q, frequency=10e6, periods=20, samples=64, spoil=4):
    step = 1 / frequency / samples
    time = step * np.arange(int(round(periods * samples)) + 1)
    out_i = tone(time, frequency, harmonics_i)
    out_q = tone(time, frequency, harmonics_q, phase=-np.pi / 2)
    start = np.arange(len(time)) < spoil * samples
    out_i[start] += 0.1 * np.cos(4 * np.pi * frequency * time[start])
    out_q[start] += 0.1 * np.cos(6 * np.pi * frequency * time[start])
    datafile.write_table(folder / "thd.dat", "time", time, [("out_i", out_i), ("out_q", out_q)])
    return time


@pytest.mark.parametrize("worse", ["i", "q"])
def test_third_harmonic_both_orders(tmp_path, capsys, worse):
    strong, weak = {3: -50.0}, {3: -60.0}
    if worse == "i":
        write_record(tmp_path, strong, weak)
    else:
        write_record(tmp_path, weak, strong)
    other = "q" if worse == "i" else "i"
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(-50.0, abs=0.01)
    assert figures[f"thd_{worse}_dbc"] == pytest.approx(-50.0, abs=0.01)
    assert figures[f"thd_{other}_dbc"] == pytest.approx(-60.0, abs=0.01)


def test_harmonics_add_in_power(tmp_path, capsys):
    # -56, -53 and -60 dBc add to -50.69 dBc
    write_record(tmp_path, {2: -56.0, 5: -53.0, 9: -60.0}, {3: -70.0})
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["thd_i_dbc"] == pytest.approx(-50.69, abs=0.01)
    assert figures["thd_q_dbc"] == pytest.approx(-70.0, abs=0.01)


def test_other_fundamental(tmp_path, capsys):
    write_record(tmp_path, {3: -45.0}, {2: -52.0}, frequency=5e6)
    code, figures, _ = run(capsys, tmp_path, "--freq", "5e6")
    assert code == 0
    assert figures["thd_i_dbc"] == pytest.approx(-45.0, abs=0.01)
    assert figures["thd_q_dbc"] == pytest.approx(-52.0, abs=0.01)


def test_window_is_sixteen_periods(tmp_path, capsys):
    time = write_record(tmp_path, {}, {3: -60.0})
    table = datafile.read_table(tmp_path / "thd.dat")
    out_i = table.real("out_i")

    # A third-harmonic burst in the first period of the window only
    # counts 1/16, so 16 x -50 dBc reads -50 dBc
    first = len(time) - 16 * 64
    burst = slice(first, first + 64)
    out_i[burst] += 16 * AMPLITUDE * 10 ** (-50 / 20) * np.cos(6 * np.pi * 10e6 * time[burst])
    datafile.write_table(tmp_path / "thd.dat", "time", time, [("out_i", out_i), ("out_q", table.real("out_q"))])
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["thd_i_dbc"] == pytest.approx(-50.0, abs=0.01)


def test_too_few_periods_fails(tmp_path, capsys):
    write_record(tmp_path, {3: -50.0}, {3: -60.0}, periods=15.5, spoil=0)
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "15.50 periods" in error


def test_sixteen_periods_exactly(tmp_path, capsys):
    write_record(tmp_path, {3: -50.0}, {3: -60.0}, periods=16, spoil=0)
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(-50.0, abs=0.01)


def test_uneven_step_fails(tmp_path, capsys):
    time = write_record(tmp_path, {3: -50.0}, {3: -60.0})
    table = datafile.read_table(tmp_path / "thd.dat")
    time = time.copy()
    time[500] += 0.3 * (time[1] - time[0])
    datafile.write_table(tmp_path / "thd.dat", "time", time, [("out_i", table.real("out_i")), ("out_q", table.real("out_q"))])
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "not uniform" in error


def test_coarse_step_fails(tmp_path, capsys):
    write_record(tmp_path, {3: -50.0}, {3: -60.0}, samples=16, spoil=0)
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "samples per period" in error


def test_dead_output_fails(tmp_path, capsys):
    time = write_record(tmp_path, {3: -50.0}, {3: -60.0})
    table = datafile.read_table(tmp_path / "thd.dat")
    datafile.write_table(tmp_path / "thd.dat", "time", time,
                         [("out_i", table.real("out_i")), ("out_q", np.full(len(time), 0.6))])
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "out_q has no fundamental" in error


def test_missing_file_fails(tmp_path, capsys):
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert error.startswith("error: ") and "thd.dat: file not found" in error


# ------------------------------------------------------------------
# Band 2 at 20 MHz
# ------------------------------------------------------------------

@pytest.mark.parametrize("worse", ["i", "q"])
def test_band2_third_harmonic_both_orders(tmp_path, capsys, worse):
    strong, weak = {3: -48.0}, {3: -58.0}
    write_record(tmp_path, *((strong, weak) if worse == "i" else (weak, strong)), frequency=20e6)
    code, figures, _ = run(capsys, tmp_path, "--band", "2")
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(-48.0, abs=0.01)
    assert figures[f"thd_{worse}_dbc"] == pytest.approx(-48.0, abs=0.01)
    assert figures[f"thd_{'q' if worse == 'i' else 'i'}_dbc"] == pytest.approx(-58.0, abs=0.01)


# 20 periods of 20 MHz hold only 10 of 10 MHz, so the band-1 window
# cannot be read from a band-2 record
def test_band2_window_is_sixteen_periods_of_20_mhz(tmp_path, capsys):
    write_record(tmp_path, {2: -52.0, 9: -62.0}, {3: -66.0}, frequency=20e6)
    code, figures, _ = run(capsys, tmp_path, "--band", "2")
    assert code == 0
    assert figures["thd_i_dbc"] == pytest.approx(-51.59, abs=0.01)
    assert figures["thd_q_dbc"] == pytest.approx(-66.0, abs=0.01)

    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "10.00 periods of 1e+07 Hz, 16 needed" in error


def test_band_and_frequency_together_fail(tmp_path, capsys):
    write_record(tmp_path, {3: -50.0}, {3: -60.0}, frequency=20e6)
    code, figures, error = run(capsys, tmp_path, "--band", "2", "--freq", "20e6")
    assert code != 0 and figures == {}
    assert error.startswith("error: ") and "not allowed" in error


# ------------------------------------------------------------------
# Chosen signals, as the leaf benches use them
# ------------------------------------------------------------------

def write_sides(folder, harmonics_p, harmonics_n, harmonics_diff, frequency=10e6, periods=20, samples=64):
    step = 1 / frequency / samples
    time = step * np.arange(periods * samples + 1)
    columns = [("out_p", tone(time, frequency, harmonics_p)),
               ("out_n", tone(time, frequency, harmonics_n, phase=np.pi)),
               ("out_diff", tone(time, frequency, harmonics_diff))]
    datafile.write_table(folder / "thd.dat", "time", time, columns)


@pytest.mark.parametrize("worse", ["p", "n"])
def test_worse_side_both_orders(tmp_path, capsys, worse):
    strong, weak = {2: -40.0}, {2: -48.0}
    if worse == "p":
        write_sides(tmp_path, strong, weak, {3: -70.0})
    else:
        write_sides(tmp_path, weak, strong, {3: -70.0})
    other = "n" if worse == "p" else "p"
    code, figures, _ = run(capsys, tmp_path, "--signals", "out_p", "out_n", "--beside", "out_diff")
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert figures[f"thd_{worse}_dbc"] == pytest.approx(-40.0, abs=0.01)
    assert figures[f"thd_{other}_dbc"] == pytest.approx(-48.0, abs=0.01)
    assert figures["thd_diff_dbc"] == pytest.approx(-70.0, abs=0.01)


def test_beside_is_never_judged(tmp_path, capsys):
    write_sides(tmp_path, {3: -60.0}, {3: -62.0}, {3: -30.0})
    code, figures, _ = run(capsys, tmp_path, "--signals", "out_p", "out_n", "--beside", "out_diff")
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(-60.0, abs=0.01)
    assert figures["thd_diff_dbc"] == pytest.approx(-30.0, abs=0.01)


def test_one_signal_with_sides_beside(tmp_path, capsys):
    write_sides(tmp_path, {2: -50.0}, {2: -50.0}, {3: -65.0, 5: -75.0})
    code, figures, _ = run(capsys, tmp_path, "--signals", "out_diff", "--beside", "out_p", "out_n")
    assert code == 0
    assert figures["thd_dbc"] == pytest.approx(-64.59, abs=0.01)
    assert figures["thd_p_dbc"] == pytest.approx(-50.0, abs=0.01)
    assert set(figures) == {"thd_dbc", "thd_diff_dbc", "thd_p_dbc", "thd_n_dbc"}


def test_missing_signal_fails(tmp_path, capsys):
    write_sides(tmp_path, {2: -50.0}, {2: -50.0}, {3: -65.0})
    code, figures, error = run(capsys, tmp_path, "--signals", "out_p", "out_m")
    assert code != 0 and figures == {}
    assert "no column named out_m" in error


def test_default_signals_missing_fail(tmp_path, capsys):
    write_sides(tmp_path, {2: -50.0}, {2: -50.0}, {3: -65.0})
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "no column named out_i" in error


def test_clashing_figure_names_fail(tmp_path, capsys):
    write_sides(tmp_path, {2: -50.0}, {2: -50.0}, {3: -65.0})
    code, figures, error = run(capsys, tmp_path, "--signals", "out_p", "--beside", "out_p")
    assert code != 0 and figures == {}
    assert "distinct figure names" in error
