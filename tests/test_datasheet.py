# ------------------------------------------------------------------
# test_datasheet.py: datasheet tables and plots from a run
# ------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

from datafile import MeasureError

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))

import datasheet_tables as tables  # noqa: E402
import plot_datasheet  # noqa: E402

EXTRACTED = ".subckt ppf_rcpf ph0 ph90 ph180 ph270 o0 o90 o180 o270 vss\n" \
            "X0 ph0 a0 untied_substrate rppd l=20u w=3u\n.ends ppf_rcpf\n"
SCHEMATIC = ".subckt ppf_rcpf ph0 ph90 ph180 ph270 o0 o90 o180 o270 vss\n" \
            "XR10 ph0 a0 vss rppd w=3e-6 l=28.69e-6 m=1 b=0\n.ends ppf_rcpf\n"
BANKED    = "* ppf_rcpf, extracted by Magic\n" \
            ".subckt ppf_rcpf ph0 ph90 ph180 ph270 o0 o90 o180 o270 vss vdd band\n" \
            "X6 o270 net_380_36_n22_885 vss rppd l=28.83u w=3u\n" \
            "X119 vss band bandb vss sg13_lv_nmos w=0.5u l=0.13u\n.ends ppf_rcpf\n"

CONFIG = """
[[corner]]
name = "tt"
[[corner]]
name = "slow"
[[corner]]
name = "fast"

[[spec]]
name   = "irr"
about  = "Image rejection"
figure = "ac.irr_min_db"
min    = 32
unit   = "dB"

[[spec]]
name    = "irr_mismatch"
figure  = "ac.irr_10m_db"
min     = 28
unit    = "dB"
samples = 3

[[spec]]
name   = "thd"
figure = "thd.thd_dbc"
max    = -45
unit   = "dBc"

[[spec]]
name   = "model_agreement"
figure = "model.irr_error_db"
max    = 3
unit   = "dB"
"""

MODEL_LOG = "\n".join(f"{name} = {index + 1.5}" for index, (name, _, _) in enumerate(tables.MODEL_FIGURES))


def make_run(folder, rows, cells=EXTRACTED):
    folder.mkdir(parents=True, exist_ok=True)
    lines = ["row,where,value,unit,netlist"] + [f"{row},{where},{value},{unit},schematic"
                                                for row, where, value, unit in rows]
    (folder / "values.csv").write_text("\n".join(lines) + "\n")
    for row, where, _, _ in rows:
        bench = {"irr": "ac", "irr_mismatch": "ac", "thd": "thd"}[row]
        corner = where.replace(" sample ", "_sample_")
        (folder / bench / corner).mkdir(parents=True, exist_ok=True)
        (folder / bench / corner / "cells.spice").write_text(cells)
    (folder / "ac" / "tt").mkdir(parents=True, exist_ok=True)
    (folder / "ac" / "tt" / "post.log").write_text("irr_min_db = 44.9\nirr_10m_db = 62.0\n")
    return folder


def write_config(folder):
    path = folder / "config.toml"
    path.write_text(CONFIG)
    return path


ROWS = [
    ("irr", "tt", 44.9, "dB"), ("irr", "slow", 45.5, "dB"), ("irr", "fast", 43.1, "dB"),
    ("irr_mismatch", "tt sample 1", 60.0, "dB"), ("irr_mismatch", "tt sample 2", 56.0, "dB"),
    ("irr_mismatch", "tt sample 3", 58.0, "dB"),
    ("thd", "fast", -50.0, "dBc"), ("thd", "tt", -62.0, "dBc"), ("thd", "slow", -70.0, "dBc"),
]


def spec(config, name):
    return next(entry for entry in config["specs"] if entry["name"] == name)


# ------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_corner_figures_in_both_orders(tmp_path, order):
    run = make_run(tmp_path / "run", ROWS[::order])
    config = tables.load_config(write_config(tmp_path))
    values = tables.read_values(run)
    irr = tables.row_figures(spec(config, "irr"), values, config["corners"])
    assert (irr["min"], irr["typ"], irr["max"]) == (43.1, 44.9, 45.5)
    thd = tables.row_figures(spec(config, "thd"), values, config["corners"])
    assert (thd["min"], thd["typ"], thd["max"]) == (-70.0, -62.0, -50.0)


@pytest.mark.parametrize("order", [1, -1])
def test_mismatch_worst_mean_and_deviation(tmp_path, order):
    run = make_run(tmp_path / "run", ROWS[::order])
    config = tables.load_config(write_config(tmp_path))
    figures = tables.row_figures(spec(config, "irr_mismatch"), tables.read_values(run), config["corners"])
    assert figures["worst"] == 56.0
    assert figures["mean"] == pytest.approx(58.0)
    assert figures["std"] == pytest.approx(2.0)


def test_worst_follows_the_limit_side():
    assert tables.worse({"min": 1}, [3.0, 1.0, 2.0]) == 1.0
    assert tables.worse({"max": 1}, [1.0, 3.0, 2.0]) == 3.0


def test_missing_samples_fail(tmp_path):
    run = make_run(tmp_path / "run", ROWS[:5])
    config = tables.load_config(write_config(tmp_path))
    with pytest.raises(MeasureError):
        tables.row_figures(spec(config, "irr_mismatch"), tables.read_values(run), config["corners"])


def test_row_without_value_is_listed(tmp_path):
    run = make_run(tmp_path / "run", ROWS)
    config = tables.load_config(write_config(tmp_path))
    text = "\n".join(tables.spec_table(run, config, tables.read_values(run), config["specs"]))
    assert "not measured in this run" in text
    assert text.count("   * - ") == 5


def test_source_from_the_cells(tmp_path):
    extracted = make_run(tmp_path / "extracted", ROWS)
    schematic = make_run(tmp_path / "schematic", ROWS, cells=SCHEMATIC)
    assert tables.core_source(extracted, "ac", "tt") == "extracted core"
    assert tables.core_source(schematic, "ac", "tt") == "schematic"
    banked = make_run(tmp_path / "banked", ROWS, cells=BANKED)
    assert tables.core_source(banked, "ac", "tt") == "extracted core"
    (extracted / "thd" / "tt" / "cells.spice").unlink()
    with pytest.raises(MeasureError):
        tables.core_source(extracted, "thd", "tt")


# ------------------------------------------------------------------
# Bad runs
# ------------------------------------------------------------------

def test_missing_run_fails(tmp_path):
    with pytest.raises(MeasureError):
        tables.run_folder(tmp_path / "nothing")


@pytest.mark.parametrize("text", [
    "row,where,value\nirr,tt,44.9\n",
    "row,where,value,unit,netlist\nirr,tt,forty,dB,schematic\n",
    "row,where,value,unit,netlist\nirr,tt,44.9,dB\n",
    "row,where,value,unit,netlist\nirr,tt,nan,dB,schematic\n",
])
def test_garbled_values_fail(tmp_path, text):
    (tmp_path / "values.csv").write_text(text)
    with pytest.raises(MeasureError):
        tables.read_values(tmp_path)


def test_stray_row_fails(tmp_path):
    run = make_run(tmp_path / "run", ROWS)
    with open(run / "values.csv", "a") as stream:
        stream.write("unknown,tt,1.0,dB,schematic\n")
    with pytest.raises(MeasureError):
        tables.generate(run, write_config(tmp_path))


# ------------------------------------------------------------------
# Model logs
# ------------------------------------------------------------------

def test_model_not_run(tmp_path):
    text = "\n".join(tables.model_table(tmp_path, ["tt", "slow"]))
    assert text.count("not run") >= 2


def test_model_log_read(tmp_path):
    (tmp_path / "model" / "tt").mkdir(parents=True)
    (tmp_path / "model" / "tt" / "command.log").write_text("Verilator done\n" + MODEL_LOG + "\n")
    text = "\n".join(tables.model_table(tmp_path, ["tt", "slow"]))
    assert "     - 4.50" in text
    assert "not run" in text


@pytest.mark.parametrize("line", ["irr_error_db = large", "irr_error_db = inf"])
def test_model_log_garbled_fails(tmp_path, line):
    (tmp_path / "model" / "tt").mkdir(parents=True)
    (tmp_path / "model" / "tt" / "command.log").write_text(MODEL_LOG + "\n" + line + "\n")
    with pytest.raises(MeasureError):
        tables.model_table(tmp_path, ["tt"])


def test_model_log_missing_figure_fails(tmp_path):
    (tmp_path / "model" / "tt").mkdir(parents=True)
    (tmp_path / "model" / "tt" / "command.log").write_text(MODEL_LOG.split("\n", 1)[1] + "\n")
    with pytest.raises(MeasureError):
        tables.model_table(tmp_path, ["tt"])


# ------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------

def test_plot_missing_data_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", ROWS)
    assert plot_datasheet.main([str(run), "--out", str(tmp_path)]) == 1
    assert "tt_sample_1" in capsys.readouterr().err


def test_plot_garbled_data_fails(tmp_path, capsys):
    run = make_run(tmp_path / "run", ROWS)
    folder = run / "ac" / "tt_sample_1"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "ac_port1.dat").write_text(" frequency out_i out_i out_q out_q\n 1e6 0.5 x 0.1 0.2\n")
    (folder / "ac_port2.dat").write_text(" frequency out_i out_i out_q out_q\n 1e6 0.5 0.1 0.1 0.2\n")
    assert plot_datasheet.main([str(run), "--out", str(tmp_path)]) == 1
    assert "non-numeric" in capsys.readouterr().err


# ------------------------------------------------------------------
# Number format
# ------------------------------------------------------------------

@pytest.mark.parametrize("value, unit, text", [
    (44.8925, "dB", "44.89"), (-0.339007, "dB", "-0.34"), (0.0, "dB", "0.00"),
    (0.526033, "uA", "0.53"), (42.3724, "uA", "42.4"), (0.00148263, "%", "0.0015"),
    (0.087786, "%", "0.088"), (94113.27, "um2", "94,113"),
])
def test_number_keeps_small_values(value, unit, text):
    assert tables.number(value, unit) == text


# ------------------------------------------------------------------
# Power-down and noise logs
# ------------------------------------------------------------------

POWERDOWN_LOG = ("start_pd_pct = 0\npd_current_ua = 0.526033\npd_current_powerup_ua = 0.60885\n"
                 "wake_us = 0.688551\nwake_core_us = 0.190874\nwake_out_i_cm_us = 0.68855\n"
                 "wake_out_q_cm_us = 0.688551\nrunning_gain_port1_db = 1.05365\nwake_gain_error_db = 0.106789\n"
                 "wake_gain_diff_db = -0.106789\nwake_gain_error_1us_db = 11.2804\n"
                 "wake_gain_diff_1us_db = -11.2804\npair_gate_peak_v = 0.898638\npair_gate_margin_mv = 100.416\n"
                 "tail_vds_min_v = 0.012371\nwake_irr_1us_db = 30.8896\nwake_irr_db = 47.1329\n")

NOISE_LOG = "\n".join(f"noise_{block}_{spot}_nv = {10 * index + offset}"
                      for index, (block, _) in enumerate(tables.NOISE_BLOCKS)
                      for offset, spot in enumerate(tables.NOISE_SPOTS, start=1)) + "\n"


def write_log(folder, bench, corner, name, text):
    (folder / bench / corner).mkdir(parents=True, exist_ok=True)
    (folder / bench / corner / name).write_text(text)


def test_powerdown_not_run(tmp_path):
    text = "\n".join(tables.powerdown_table(tmp_path, ["tt", "slow"]))
    assert text.count("not run") >= 2


def powerdown_row(lines, about):
    row = lines.index(f"   * - {about}")
    return lines[row + 1:row + 4]


def test_powerdown_log_read(tmp_path):
    write_log(tmp_path, "powerdown", "tt", "post.log", POWERDOWN_LOG)
    write_log(tmp_path, "powerdown", "slow", "post.log", POWERDOWN_LOG.replace("0.526033", "42.3724"))
    lines = tables.powerdown_table(tmp_path, ["tt", "slow", "fast"])
    assert powerdown_row(lines, "Supply current with pd high, settled (uA)") == ["     - 0.53", "     - 42.4",
                                                                                 "     - not run"]
    assert powerdown_row(lines, "Supply current with pd high, after power-up (uA)")[0] == "     - 0.61"
    assert powerdown_row(lines, "Wake-up, latest of the three (us)")[0] == "     - 0.69"
    assert powerdown_row(lines, "Image rejection, 2 us window (dB)")[0] == "     - 47.13"
    assert powerdown_row(lines, "Gain error against running, 2 us window (dB)")[0] == "     - 0.11"
    assert powerdown_row(lines, "Image rejection, 1 us window (dB)")[0] == "     - 30.89"
    assert powerdown_row(lines, "Gain error against running, 1 us window (dB)")[0] == "     - 11.28"
    assert powerdown_row(lines, "Highest pair gate, power-up and pd fall (V)")[0] == "     - 0.899"
    assert powerdown_row(lines, "Lowest tail Vds in the 2 us after pd falls (V)")[0] == "     - 0.012"


# The bench leaves out the early window's rejection when that window's
# tone is more than its tone window under the running gain.
def test_powerdown_early_window_without_tone(tmp_path):
    log = POWERDOWN_LOG.replace("wake_irr_1us_db = 30.8896\n", "").replace("= 11.2804", "= 24.5")
    write_log(tmp_path, "powerdown", "tt", "post.log", log)
    lines = tables.powerdown_table(tmp_path, ["tt"])
    assert powerdown_row(lines, "Image rejection, 1 us window (dB)")[0] == "     - no tone"


@pytest.mark.parametrize("log", [
    POWERDOWN_LOG.replace("wake_us = 0.688551\n", ""),
    POWERDOWN_LOG.replace("0.526033", "low"),
    POWERDOWN_LOG.replace("0.526033", "nan"),
    POWERDOWN_LOG.replace("wake_irr_1us_db = 30.8896\n", ""),
    POWERDOWN_LOG.replace("wake_irr_db = 47.1329\n", "").replace("= 11.2804", "= 24.5"),
    POWERDOWN_LOG.replace("wake_irr_1us_db = 30.8896\n", "").replace("wake_gain_error_1us_db = 11.2804\n", ""),
    POWERDOWN_LOG.replace("tail_vds_min_v = 0.012371\n", ""),
])
def test_powerdown_log_missing_or_garbled_fails(tmp_path, log):
    write_log(tmp_path, "powerdown", "tt", "post.log", log)
    with pytest.raises(MeasureError):
        tables.powerdown_table(tmp_path, ["tt"])


def test_noise_blocks_read(tmp_path):
    write_log(tmp_path, "noise", "tt", "post.log", "noise_nv = 27.1673\n" + NOISE_LOG)
    lines = tables.noise_table(tmp_path)
    row = lines.index("   * - RCPF core")
    assert lines[row + 1:row + 3] == ["     - 11.0", "     - 12.0"]
    row = lines.index("   * - Total")
    assert lines[row + 1:row + 3] == ["     - 51.0", "     - 52.0"]


def test_noise_not_run(tmp_path):
    assert "not run" in "\n".join(tables.noise_table(tmp_path))


@pytest.mark.parametrize("log", [
    NOISE_LOG.replace("noise_rcpf_20m_nv = 12\n", ""),
    NOISE_LOG.replace("noise_rcpf_20m_nv = 12", "noise_rcpf_20m_nv = twelve"),
    NOISE_LOG + "noise_rcpf_20m_nv = 13\n",
])
def test_noise_log_missing_or_garbled_fails(tmp_path, log):
    write_log(tmp_path, "noise", "tt", "post.log", log)
    with pytest.raises(MeasureError):
        tables.noise_table(tmp_path)


# ------------------------------------------------------------------
# Leaves judged alone
# ------------------------------------------------------------------

LEAF_CONFIG = """
[[corner]]
name = "tt"
[[corner]]
name = "slow"

[[spec]]
name   = "leaf_thd"
about  = "THD of the leaf alone"
figure = "leaf.thd_dbc"
max    = -45
unit   = "dBc"
"""


def leaf_setup(tmp_path, rows):
    config = tmp_path / "configs" / "ppf_leaf.toml"
    config.parent.mkdir()
    config.write_text(LEAF_CONFIG)
    run = tmp_path / "runs" / "ppf_leaf" / "spec"
    run.mkdir(parents=True)
    (run / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{row},{where},{value},{unit},schematic\n" for row, where, value, unit in rows))
    (run.parent / "report.json").write_text('{"version": "1", "verdict": "OPEN", "checks": {}}')
    return config, tmp_path / "runs"


def test_leaf_rows_read(tmp_path):
    config, root = leaf_setup(tmp_path, [("leaf_thd", "slow", -54.0861, "dBc"), ("leaf_thd", "tt", -60.0, "dBc")])
    lines = tables.leaf_table(root, [config])
    row = lines.index("   * - ppf_leaf")
    assert lines[row + 1:row + 5] == ["     - THD of the leaf alone", "     - at most -45 dBc",
                                      "     - -60.0", "     - -54.1"]
    assert lines[row + 5].endswith("OPEN, schematic")


def test_leaf_not_run(tmp_path):
    config, _ = leaf_setup(tmp_path, [("leaf_thd", "tt", -60.0, "dBc")])
    text = "\n".join(tables.leaf_table(tmp_path / "elsewhere", [config]))
    assert text.count("not run") == 2


def test_leaf_labels(tmp_path):
    config, root = leaf_setup(tmp_path, [("leaf_thd", "tt", -60.0, "dBc")])
    label = tables.run_label(root / "ppf_leaf" / "spec")[0]
    assert tables.leaf_labels(root, [config, tmp_path / "ppf_other.toml"]) == \
        f"{label} (ppf_leaf) and no run (ppf_other)"


@pytest.mark.parametrize("rows", [
    [("leaf_thd", "hot", -60.0, "dBc")],
    [("leaf_thd", "tt", -60.0, "dB")],
])
def test_leaf_stray_corner_or_unit_fails(tmp_path, rows):
    config, root = leaf_setup(tmp_path, rows)
    with pytest.raises(MeasureError):
        tables.leaf_table(root, [config])


def test_leaf_garbled_values_fail(tmp_path):
    config, root = leaf_setup(tmp_path, [("leaf_thd", "tt", -60.0, "dBc")])
    (root / "ppf_leaf" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\nleaf_thd,tt,low,dBc,x\n")
    with pytest.raises(MeasureError):
        tables.leaf_table(root, [config])


# ------------------------------------------------------------------
# Wake-up plot
# ------------------------------------------------------------------

def test_wake_plot_missing_data_fails(tmp_path):
    run = make_run(tmp_path / "run", ROWS)
    with pytest.raises(MeasureError, match="powerdown"):
        plot_datasheet.plot_wake(run, "run", tmp_path)


def test_wake_plot_garbled_data_fails(tmp_path):
    run = make_run(tmp_path / "run", ROWS)
    folder = run / "powerdown" / "tt"
    folder.mkdir(parents=True)
    (folder / "powerdown_op.dat").write_text(" core out_i_cm out_q_cm\n 0.1 0.9 0.9\n")
    (folder / "powerdown_port1.dat").write_text(" time vdd pd isupply core out_i_cm out_q_cm\n"
                                                " 0 1.2 1.2 1e-6 0 1.2 1.2\n 1e-6 1.2 x 1e-6 0.1 0.9 0.9\n"
                                                " 2e-6 1.2 0 1e-6 0.1 0.9 0.9\n")
    (folder / "post.log").write_text("wake_us = 0.6\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        plot_datasheet.plot_wake(run, "run", tmp_path)


# ------------------------------------------------------------------
# Tone across the pd edge
# ------------------------------------------------------------------

STEP      = 2e-9
EDGE      = 2.1e-6
TONE      = 0.02
AC_GAIN   = 0.6
LATE_GAIN = 0.5


# pd falls in one step at 2.1 us, and out_i carries the tone only from
# 1.1 us after the edge, so the early window holds none of it.
def write_wake_records(folder, length=4.3e-6):
    folder.mkdir(parents=True, exist_ok=True)
    time = STEP * np.arange(int(round(length / STEP)) + 1)
    pd = np.where(time < EDGE + STEP / 2, 1.2, 0.0)
    src = np.where(time >= EDGE - 0.1e-6, TONE * np.sin(2 * np.pi * 10e6 * time), 0.0)
    out_i = np.where(time >= EDGE + 1.1e-6, LATE_GAIN * src, 0.0)
    rows = [" time vdd pd src out_i"] + [f" {t:.10e} 1.2 {p:.10e} {v:.10e} {o:.10e}"
                                         for t, p, v, o in zip(time, pd, src, out_i)]
    (folder / "powerdown_port1.dat").write_text("\n".join(rows) + "\n")
    value = AC_GAIN * np.exp(0.3j)
    for port in (1, 2):
        (folder / f"powerdown_ac_port{port}.dat").write_text(
            " frequency out_i out_i out_q out_q\n" + "".join(
                f" {frequency:.6e} {value.real:.9f} {value.imag:.9f} 0.1 0.2\n"
                for frequency in (9.9e6, 10e6, 10.1e6)))
    return folder


def test_wake_signal_windows_and_running_amplitude(tmp_path):
    signal = plot_datasheet.wake_signal(write_wake_records(tmp_path / "slow_cold"))
    early, judged = signal["windows"]
    assert judged["end"] == pytest.approx(2e-6, abs=STEP)
    assert judged["begin"] == pytest.approx(1.2e-6, abs=1.5 * STEP)
    assert early["end"] == pytest.approx(1e-6, abs=STEP)
    assert early["amplitude"] == pytest.approx(0, abs=1e-6)
    assert judged["amplitude"] == pytest.approx(LATE_GAIN * TONE, rel=1e-3)
    assert signal["running"] == pytest.approx(AC_GAIN * TONE, rel=1e-3)
    assert signal["time"][0] == pytest.approx(-EDGE, abs=STEP)


def test_wake_signal_short_run_fails(tmp_path):
    with pytest.raises(MeasureError, match="before the window"):
        plot_datasheet.wake_signal(write_wake_records(tmp_path / "slow_cold", length=3.9e-6))


def test_wake_signal_without_ac_run_fails(tmp_path):
    folder = write_wake_records(tmp_path / "slow_cold")
    (folder / "powerdown_ac_port1.dat").unlink()
    with pytest.raises(MeasureError, match="powerdown_ac_port1"):
        plot_datasheet.wake_signal(folder)


def test_wake_signal_plot_written(tmp_path):
    run = make_run(tmp_path / "run", ROWS)
    folder = write_wake_records(run / "powerdown" / "slow_cold")
    (folder / "cells.spice").write_text(EXTRACTED)
    plot_datasheet.plot_wake_signal(run, "run", tmp_path)
    assert (tmp_path / "datasheet_wake_signal.png").stat().st_size > 0
