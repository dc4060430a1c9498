# ------------------------------------------------------------------
# test_headroom.py: margin above the knee at full-scale signal
# ------------------------------------------------------------------

import numpy as np
import pytest

import datafile
import headroom
from measured import run_main

FREQUENCY = 10e6
GROUPS    = {"buffer_cs": 2, "follower": 1, "pair": 2, "tail": 2, "bias": 3}


def run(capsys, folder, *options):
    return run_main(headroom.main, capsys, folder, *options)


# Every margin swings 20 mV about its level at the tone frequency. The
# first 4 of 20 periods hold a deep dip that the analysed window of the
# last 16 periods must not see.
def write_record(folder, levels, periods=20, samples=50, dip=None, frequency=FREQUENCY, dip_periods=(0, 4)):
    step = 1 / frequency / samples
    time = step * np.arange(periods * samples + 1)
    swing = 0.02 * np.sin(2 * np.pi * frequency * time)
    early = (time >= dip_periods[0] / frequency) & (time < dip_periods[1] / frequency)
    vectors = []
    for group, count in GROUPS.items():
        for index in range(count):
            margin = levels.get((group, index), 0.3) + swing
            if dip == (group, index):
                margin = np.where(early, -0.5, margin)
            vectors.append((f"m_{group}_{index + 1}", margin))
    vectors += [("rcpf_cm", np.full_like(time, 0.93)),
                ("output_cm", np.full_like(time, 0.9) + 0.01 * swing),
                ("supply", np.full_like(time, 1.2))]
    datafile.write_table(folder / "headroom.dat", "time", time, vectors)


@pytest.mark.parametrize("group", ["buffer_cs", "pair", "tail", "bias"])
def test_least_margin_of_each_ruled_group(tmp_path, capsys, group):
    write_record(tmp_path, {(group, 1 if group != "bias" else 2): 0.08})
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    index = 2 if group != "bias" else 3
    assert figures[f"headroom_{group}_mv"] == pytest.approx(60.0, abs=0.5)
    assert figures[f"headroom_{group}_{index}_mv"] == pytest.approx(60.0, abs=0.5)
    assert figures[f"headroom_{group}_1_mv"] == pytest.approx(280.0, abs=0.5)
    assert figures["headroom_mv"] == pytest.approx(60.0, abs=0.5)


def test_follower_is_printed_but_not_ruled(tmp_path, capsys):
    write_record(tmp_path, {("follower", 0): 0.03})
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["headroom_follower_mv"] == pytest.approx(10.0, abs=0.5)
    assert figures["headroom_mv"] == pytest.approx(280.0, abs=0.5)


def test_dip_before_the_window_is_ignored(tmp_path, capsys):
    write_record(tmp_path, {}, dip=("tail", 0))
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["headroom_tail_mv"] == pytest.approx(280.0, abs=0.5)


# ------------------------------------------------------------------
# Band 2 at 20 MHz
# ------------------------------------------------------------------

# 40 periods of 20 MHz with a dip in periods 20 to 22. Band 2's window
# (the last 16 periods, 0.8 us) misses it, while 16 periods of 10 MHz
# (1.6 us) would hold it.
@pytest.mark.parametrize("band, tail_mv", [("2", 280.0), ("1", -500.0)])
def test_band2_window(tmp_path, capsys, band, tail_mv):
    write_record(tmp_path, {("pair", 1): 0.09}, periods=40, dip=("tail", 0), frequency=20e6, dip_periods=(20, 22))
    code, figures, _ = run(capsys, tmp_path, "--band", band)
    assert code == 0
    assert figures["headroom_tail_mv"] == pytest.approx(tail_mv, abs=0.5)
    assert figures["headroom_pair_mv"] == pytest.approx(70.0, abs=0.5)
    assert figures["headroom_mv"] == pytest.approx(min(70.0, tail_mv), abs=0.5)


def test_band2_short_record_fails(tmp_path, capsys):
    write_record(tmp_path, {}, periods=15, frequency=20e6)
    code, figures, error = run(capsys, tmp_path, "--band", "2")
    assert code != 0 and figures == {}
    assert "15.00 periods of 2e+07 Hz, 16 needed" in error


def test_band_and_frequency_together_fail(tmp_path, capsys):
    write_record(tmp_path, {}, frequency=20e6)
    code, figures, error = run(capsys, tmp_path, "--band", "2", "--freq", "10e6")
    assert code != 0 and figures == {}
    assert error.startswith("error: ") and "not allowed" in error


def test_common_modes(tmp_path, capsys):
    write_record(tmp_path, {})
    _, figures, _ = run(capsys, tmp_path)
    assert figures["rcpf_cm_v"] == pytest.approx(0.93, abs=1e-6)
    assert figures["load_drop_v"] == pytest.approx(0.30, abs=1e-4)


def test_missing_group_fails(tmp_path, capsys):
    write_record(tmp_path, {})
    table = datafile.read_table(tmp_path / "headroom.dat")
    keep = [index for index, name in enumerate(table.names) if not name.startswith("m_tail_")]
    names = [table.names[index] for index in keep]
    datafile.write_table(tmp_path / "headroom.dat", "time", table.values[:, 0],
                         [(name, table.values[:, index]) for name, index in zip(names[1:], keep[1:])])
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert error.startswith("error: ") and "tail" in error


def test_short_record_fails(tmp_path, capsys):
    write_record(tmp_path, {}, periods=10)
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "periods" in error


def test_missing_and_garbled_files_fail(tmp_path, capsys):
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {} and "not found" in error
    write_record(tmp_path, {})
    path = tmp_path / "headroom.dat"
    lines = path.read_text().splitlines()
    lines[7] = lines[7].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {} and "non-numeric" in error
