# ------------------------------------------------------------------
# test_powerdown.py: pd current, wake-up and the filter after pd falls
# ------------------------------------------------------------------

import numpy as np
import pytest

import datafile
import powerdown
from measured import run_main

VDD       = 1.2
STEP      = 0.5e-9
FREQUENCY = 10e6
SOURCE    = 0.02
RUNNING   = 3e-3
OP        = {"core": 0.08, "out_i_cm": 0.9, "out_q_cm": 0.85, "isupply": RUNNING}

# pd falls over 1 ns from each edge, through half 0.5 ns later
EDGES     = {1: 2.1e-6, 2: 0.1e-6}
LENGTHS   = {1: 6.2e-6, 2: 2.2e-6}

# Output gain against running: -6 dB from 0.1 to 1.1 us after the
# edge, where the early window lies, then -0.3 dB from 1.15 us, where
# the judged window lies
EARLY_DB  = -6.0
LATE_DB   = -0.3

ROWS      = {"pd_current_ua", "wake_us", "wake_irr_db", "wake_gain_error_db", "pair_gate_margin_mv"}
START     = {"start_pd_pct", "start_core_mv", "start_ng_mv", "start_pg_mv", "start_current_pct"}


def run(capsys, folder):
    return run_main(powerdown.main, capsys, folder)


def no_rows(figures):
    return not ROWS & figures.keys()


def factor(amplitude_pct, phase_deg):
    return (1 + amplitude_pct / 100) * np.exp(1j * np.radians(phase_deg))


# Image-free transfers with port 2 of each output scaled by 1/c, as in
# the function bench's tests: rejection 39.96 dB on out_i, 46.06 dB on
# out_q
FACTORS   = (factor(1.0, 1.0), factor(1.0, 0.0))
T11, T21  = 0.5, 0.5j
T12, T22  = -0.5j / FACTORS[0], 0.5 / FACTORS[1]
TRANSFERS = {1: (T11, T21), 2: (T12, T22)}


def time_axis(length, step=STEP):
    return step * np.arange(int(round(length / step)) + 1)


def write_op(folder, values=OP):
    datafile.write_table(folder / "powerdown_op.dat", "vdd", [VDD], [(name, [value]) for name, value in values.items()])


def write_ac(folder, frequencies=(9.9e6, 10e6, 10.1e6)):
    for port, (out_i, out_q) in TRANSFERS.items():
        ones = np.ones(len(frequencies), dtype=complex)
        datafile.write_table(folder / f"powerdown_ac_port{port}.dat", "frequency", frequencies,
                             [("out_i", out_i * ones), ("out_q", out_q * ones)])


def edge_signal(time, edge, before, after, width=1e-9):
    return before + (after - before) * np.clip((time - edge) / width, 0, 1)


# Held at start until the edge, then enters the 2 % band of target for
# good at edge + entry
def settling(time, edge, start, target, entry):
    return np.interp(time, [0, edge, edge + entry, edge + entry + 0.2e-6],
                     [start, start, target + 0.02 * (start - target) / abs(start - target) * abs(target), target])


# Falls into the band at 0.2 us, undershoots by 5 % at 0.5 us, and is
# back for good at edge + entry
def undershooting(time, edge, start, target, entry):
    return np.interp(time, [0, edge, edge + 0.2e-6, edge + 0.5e-6, edge + entry, edge + entry + 0.1e-6],
                     [start, start, 1.02 * target, 0.95 * target, 0.98 * target, target])


def envelope(time, edge, early_db=EARLY_DB, late_db=LATE_DB):
    early, late = 10 ** (early_db / 20), 10 ** (late_db / 20)
    return np.interp(time, [0, edge, edge + 0.1e-6, edge + 1.1e-6, edge + 1.15e-6], [0, 0, early, early, late])


# 0.3 uA with a 1 us ripple whose mean over the window is exact, and
# the running current once pd has fallen
def current(time, edge):
    leakage = 0.3e-6 + 0.1e-6 * np.sin(2 * np.pi * time / 1e-6)
    return np.where(time < edge + 5e-9, leakage, RUNNING)


# Tails at 0.3 V after the edge, with a dip to 0.25 V inside the judged
# window and a deeper one to 0.1 V after it
def tail(time, edge):
    dips = 0.05 * np.exp(-((time - edge - 0.5e-6) / 20e-9) ** 2) + 0.2 * np.exp(-((time - edge - 3e-6) / 20e-9) ** 2)
    return np.where(time < edge, 0.9, 0.3 - dips)


def write_port(folder, port, **changes):
    edge = EDGES[port]
    time = time_axis(changes.pop("length", LENGTHS[port]))
    tone_start = edge - 0.1e-6
    carrier = SOURCE * np.exp(1j * (2 * np.pi * FREQUENCY * (time - tone_start) - 0.5 * np.pi))
    carrier = np.where(time >= tone_start, carrier, 0)
    gain = envelope(time, edge, changes.pop("early_db", EARLY_DB), changes.pop("late_db", LATE_DB))
    out_i, out_q = TRANSFERS[port]

    signals = {
        "vdd": np.full_like(time, VDD),
        "pd": edge_signal(time, edge, VDD, 0.0),
        "isupply": current(time, edge),
        "core": settling(time, edge, 0.0, OP["core"], 0.3e-6),
        "ng": edge_signal(time, edge, 0.0, 0.6, 50e-9),
        "pg": edge_signal(time, edge, VDD, 0.6, 50e-9),
        "src": carrier.real,
        "out_i": gain * (out_i * carrier).real,
        "out_q": gain * (out_q * carrier).real,
        "out_i_cm": undershooting(time, edge, VDD, OP["out_i_cm"], 0.8e-6),
        "out_q_cm": settling(time, edge, VDD, OP["out_q_cm"], 0.6e-6),
    }
    for name in powerdown.GATES:
        signals[name] = np.full_like(time, 1.19)
    for name in powerdown.TAILS:
        signals[name] = tail(time, edge)
    for name, change in changes.items():
        signals[name] = change(time, edge) if callable(change) else change
    datafile.write_table(folder / f"powerdown_port{port}.dat", "time", time,
                         [(name, value) for name, value in signals.items() if value is not None])


# Power-up with pd following the 100 ns supply ramp: 50 uA until 9 us,
# then 0.5 uA with a 1 us ripple, and the pair gates rising to 1.25 V
def write_powerup(folder, pd=None, gates=None):
    time = time_axis(12e-6, 5e-9)
    vdd = VDD * np.clip(time / 100e-9, 0, 1)
    leakage = 0.5e-6 + 0.2e-6 * np.sin(2 * np.pi * time / 1e-6)
    signals = [("vdd", vdd), ("pd", vdd if pd is None else pd(time, vdd)),
               ("isupply", np.where(time < 9e-6, 50e-6, leakage))]
    bump = np.interp(time, [0, 1e-6, 1.2e-6, 1.4e-6], [0, 0, 0.05, 0])
    level = vdd + bump if gates is None else gates(time, vdd)
    signals += [(name, level) for name in powerdown.GATES]
    datafile.write_table(folder / "powerdown_powerup.dat", "time", time, signals)


def write_all(folder, port1=None, port2=None):
    write_op(folder)
    write_ac(folder)
    write_port(folder, 1, **(port1 or {}))
    write_port(folder, 2, **(port2 or {}))
    write_powerup(folder)


@pytest.fixture(scope="module")
def nominal(tmp_path_factory):
    folder = tmp_path_factory.mktemp("nominal")
    write_all(folder)
    return folder


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def test_known_figures(nominal, capsys):
    code, figures, error = run(capsys, nominal)
    assert code == 0 and error == ""
    assert figures["pd_current_ua"] == pytest.approx(0.3, abs=1e-4)
    assert figures["pd_current_powerup_ua"] == pytest.approx(0.5, abs=1e-4)
    assert figures["wake_core_us"] == pytest.approx(0.3 - 0.5e-3, abs=1e-6)
    assert figures["wake_out_i_cm_us"] == pytest.approx(0.8 - 0.5e-3, abs=1e-6)
    assert figures["wake_out_q_cm_us"] == pytest.approx(0.6 - 0.5e-3, abs=1e-6)
    assert figures["wake_us"] == pytest.approx(0.8 - 0.5e-3, abs=1e-6)


def test_known_gain_and_rejection(nominal, capsys):
    code, figures, _ = run(capsys, nominal)
    assert code == 0
    running = 20 * np.log10(abs(T11 + 1j * T12))
    assert figures["running_gain_port1_db"] == pytest.approx(running, abs=1e-4)
    assert figures["wake_gain_port1_db"] == pytest.approx(running + LATE_DB, abs=0.01)
    assert figures["wake_gain_diff_db"] == pytest.approx(LATE_DB, abs=0.01)
    assert figures["wake_gain_error_db"] == pytest.approx(-LATE_DB, abs=0.01)
    assert figures["wake_gain_diff_1us_db"] == pytest.approx(EARLY_DB, abs=0.01)
    assert figures["wake_gain_error_1us_db"] == pytest.approx(-EARLY_DB, abs=0.01)
    assert figures["wake_irr_db"] == pytest.approx(39.96, abs=0.01)
    assert figures["wake_irr_port2_db"] == pytest.approx(46.06, abs=0.01)
    assert figures["wake_irr_1us_db"] == pytest.approx(39.96, abs=0.01)


def test_known_start_gates_and_tails(nominal, capsys):
    code, figures, _ = run(capsys, nominal)
    assert code == 0
    assert figures["start_pd_pct"] == 0
    assert figures["start_core_mv"] == 0
    assert figures["start_current_pct"] == pytest.approx(0.01, abs=1e-6)
    assert figures["pair_gate_peak_powerup_v"] == pytest.approx(VDD + 0.05, abs=1e-6)
    assert figures["pair_gate_peak_wake_v"] == pytest.approx(1.19, abs=1e-6)
    assert figures["pair_gate_margin_mv"] == pytest.approx(50, abs=1e-3)
    assert figures["tail_vds_min_v"] == pytest.approx(0.25, abs=1e-4)


def test_gate_over_the_bound_gives_negative_margin(tmp_path, capsys):
    write_all(tmp_path)
    write_port(tmp_path, 2, gate_q_n=lambda time, edge: np.where(np.abs(time - edge - 50e-9) < 10e-9, VDD + 0.15, 1.19))
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["pair_gate_peak_v"] == pytest.approx(VDD + 0.15, abs=1e-6)
    assert figures["pair_gate_margin_mv"] == pytest.approx(-50, abs=1e-3)


# During the ramp a gate above the supply of that moment counts, even
# where it stays under the final vdd
def test_gate_above_the_ramp_counts(tmp_path, capsys):
    write_all(tmp_path)
    write_powerup(tmp_path, gates=lambda time, vdd: np.minimum(vdd + 0.2, VDD))
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["pair_gate_peak_powerup_v"] == pytest.approx(VDD, abs=1e-6)
    assert figures["pair_gate_margin_mv"] == pytest.approx(-100, abs=1e-3)


def test_worst_signal_in_either_order(tmp_path, capsys):
    write_all(tmp_path, port1={"core": lambda time, edge: settling(time, edge, 0.0, OP["core"], 1.1e-6)})
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["wake_us"] == pytest.approx(1.1 - 0.5e-3, abs=1e-6)

    write_port(tmp_path, 1, out_q_cm=lambda time, edge: settling(time, edge, VDD, OP["out_q_cm"], 1.4e-6))
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["wake_us"] == pytest.approx(1.4 - 0.5e-3, abs=1e-6)


def test_never_settles_gives_run_length(tmp_path, capsys):
    def drifting(time, edge):
        return settling(time, edge, VDD, OP["out_q_cm"], 0.6e-6) * np.where(time > 6e-6, 1.05, 1.0)

    write_all(tmp_path, port1={"out_q_cm": drifting})
    code, figures, _ = run(capsys, tmp_path)
    assert code == 0
    assert figures["wake_us"] == pytest.approx(1e6 * (LENGTHS[1] - EDGES[1] - 0.5e-9), abs=1e-6)


# ------------------------------------------------------------------
# Tone windows
# ------------------------------------------------------------------

def test_dead_output_gives_no_rejection(tmp_path, capsys):
    write_all(tmp_path, port1={"late_db": -40.0}, port2={"late_db": -40.0})
    code, figures, error = run(capsys, tmp_path)
    assert code != 0
    assert "wake_irr_db" not in figures
    assert figures["wake_gain_error_db"] == pytest.approx(40, abs=0.01)
    assert "port 1 wanted tone is" in error and "wake_irr_db not given" in error


def test_dead_early_window_warns_only(tmp_path, capsys):
    write_all(tmp_path, port1={"early_db": -30.0}, port2={"early_db": -30.0})
    code, figures, error = run(capsys, tmp_path)
    assert code == 0
    assert "wake_irr_1us_db" not in figures
    assert figures["wake_gain_diff_1us_db"] == pytest.approx(-30, abs=0.01)
    assert figures["wake_irr_db"] == pytest.approx(39.96, abs=0.01)
    assert error.startswith("warning: ") and "wake_irr_1us_db not given" in error


def test_window_outside_the_run_fails(tmp_path, capsys):
    write_all(tmp_path, port2={"length": EDGES[2] + 1.5e-6})
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and no_rows(figures)
    assert "powerdown_port2.dat: run ends at 1.6 us, before the window" in error


def test_ac_missing_the_tone_fails(tmp_path, capsys):
    write_all(tmp_path)
    write_ac(tmp_path, (1e6, 2e6, 5e6))
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "does not cover 1e+07" in error


def test_raw_step_fails(tmp_path, capsys):
    write_all(tmp_path)
    path = tmp_path / "powerdown_port2.dat"
    lines = path.read_text().splitlines()
    del lines[100]
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and no_rows(figures)
    assert "time step is not uniform" in error


# ------------------------------------------------------------------
# Start from the operating point
# ------------------------------------------------------------------

# The deck's pd written dc 0 with a PWL: the operating point is solved
# with pd low, and pd only reaches the supply after the start
def test_start_with_pd_low_fails(tmp_path, capsys):
    def late_pd(time, edge):
        return np.where(time < 50e-9, VDD * time / 50e-9, edge_signal(time, edge, VDD, 0.0))

    write_all(tmp_path, port1={"pd": late_pd})
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and no_rows(figures)
    assert figures.keys() == START and figures["start_pd_pct"] == pytest.approx(100)
    assert "powerdown_port1.dat: the start is not the powered-down state: pd is 100 % from vdd" in error


# pd at the supply from the first sample while the core still runs,
# the state that the supply current alone cannot tell from power-down
def test_start_with_the_core_running_fails(tmp_path, capsys):
    def running(value):
        return lambda time, edge: np.full_like(time, value)

    write_all(tmp_path, port2={"core": running(OP["core"]), "ng": running(0.6), "pg": running(0.6),
                               "isupply": running(RUNNING)})
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and no_rows(figures)
    assert figures.keys() == START and figures["start_core_mv"] == pytest.approx(80)
    assert "powerdown_port2.dat: the start is not the powered-down state" in error
    for text in ("resistor node is at 80 mV", "ng is at 600 mV", "pg is 600 mV under vdd",
                 "supply current is 100 % of running"):
        assert text in error


@pytest.mark.parametrize("name, value, text", [
    ("pd", 0.985 * VDD, "pd is 1.5 % from vdd"),
    ("core", 1.5e-3, "resistor node is at 1.5 mV"),
    ("ng", 12e-3, "ng is at 12 mV"),
    ("pg", VDD - 12e-3, "pg is 12 mV under vdd"),
    ("isupply", 40e-6, "supply current is 1.33 % of running"),
])
def test_each_start_bound(tmp_path, capsys, name, value, text):
    def shifted(time, edge):
        signal = {"pd": edge_signal(time, edge, VDD, 0.0), "core": settling(time, edge, 0.0, OP["core"], 0.3e-6),
                  "ng": edge_signal(time, edge, 0.0, 0.6, 50e-9), "pg": edge_signal(time, edge, VDD, 0.6, 50e-9),
                  "isupply": current(time, edge)}[name]
        signal[0] = value
        return signal

    write_all(tmp_path, port1={name: shifted})
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and no_rows(figures)
    assert text in error


def test_supply_ramp_in_the_start_fails(tmp_path, capsys):
    write_all(tmp_path, port1={"vdd": lambda time, edge: VDD * np.clip(time / 100e-9, 0.5, 1)})
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "the supply must be constant" in error


# ------------------------------------------------------------------
# pd edge and power-up
# ------------------------------------------------------------------

def test_pd_never_falling_fails(tmp_path, capsys):
    write_all(tmp_path, port1={"pd": lambda time, edge: np.full_like(time, VDD)})
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and no_rows(figures)
    assert "pd never falls" in error


def test_pd_low_inside_the_window_fails(tmp_path, capsys):
    def glitch(time, edge):
        return np.where((time > 1.0e-6) & (time < 1.1e-6), 0.0, edge_signal(time, edge, VDD, 0.0))

    write_all(tmp_path, port1={"pd": glitch})
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and no_rows(figures)
    assert "pd is not at the supply" in error


def test_powerup_pd_falling_early_fails(tmp_path, capsys):
    write_all(tmp_path)
    write_powerup(tmp_path, pd=lambda time, vdd: np.where(time < 11e-6, vdd, 0.0))
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and no_rows(figures)
    assert "powerdown_powerup.dat: pd is not at the supply for the 2 us before 12 us" in error


def test_negative_supply_current_fails(tmp_path, capsys):
    write_all(tmp_path, port1={"isupply": lambda time, edge: -current(time, edge)})
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and no_rows(figures)
    assert "current drawn from vdd" in error


# ------------------------------------------------------------------
# Files
# ------------------------------------------------------------------

def test_zero_op_value_fails(tmp_path, capsys):
    write_all(tmp_path)
    write_op(tmp_path, {**OP, "core": 0.0})
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "core is zero" in error


def test_missing_signal_fails(tmp_path, capsys):
    write_all(tmp_path, port1={"out_q_cm": None})
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and no_rows(figures)
    assert "no column named out_q_cm" in error


def test_garbled_run_fails(tmp_path, capsys):
    write_all(tmp_path)
    path = tmp_path / "powerdown_port1.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and figures == {}
    assert "line 501 holds a non-numeric field" in error


@pytest.mark.parametrize("name", ["powerdown_op.dat", "powerdown_ac_port2.dat", "powerdown_port2.dat",
                                  "powerdown_powerup.dat"])
def test_missing_file_fails(tmp_path, capsys, name):
    write_all(tmp_path)
    (tmp_path / name).unlink()
    code, figures, error = run(capsys, tmp_path)
    assert code != 0 and no_rows(figures)
    assert f"{name}: file not found" in error
