# ------------------------------------------------------------------
# test_model_fit.py: model network, core reduction and R fit
# ------------------------------------------------------------------

import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

import datafile
import model_bench
import model_fit
from datafile import MeasureError
from model_fit import Network, node

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model_fit"
GRID  = np.geomspace(2e6, 40e6, 521)
NAMES = ["ph0", "ph90", "ph180", "ph270", "a0", "a90", "a180", "a270",
         "b0", "b90", "b180", "b270", "o0", "o90", "o180", "o270", "sub"]


# ------------------------------------------------------------------
# Ideal networks typed in tests/cases/model_fit
# ------------------------------------------------------------------

def typed_network(name):
    network = Network()
    index = {net: position for position, net in enumerate(NAMES)}
    for line in (CASES / f"{name}.sp").read_text().splitlines():
        fields = line.split()
        if len(fields) != 4 or fields[0][0] not in "rc" or fields[0] == "rfloat":
            continue
        label, first, second, value = fields
        value = float(value)
        if label[:2] in ("cc", "cg"):
            if second == "0":
                network.cg[index[first]] += value
            else:
                network.add_cc(index[first], index[second], value)
        elif label[0] == "r":
            network.r[int(label[1]) - 1, int(label[2])] = value
        else:
            network.c[int(label[1]) - 1, int(label[2])] = value
    assert np.all(network.r > 0) and np.all(network.c > 0)
    return network


def ngspice_run(name, folder):
    shutil.copy(CASES / f"{name}.sp", folder)
    done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return model_fit.read_pair(folder, "model_core")


@pytest.mark.parametrize("name", ["rising", "falling"])
def test_nodal_analysis_matches_ngspice(name, tmp_path):
    frequency, *block = ngspice_run(name, tmp_path)
    model = model_fit.core_response(typed_network(name), frequency)
    for ours, theirs in zip(model, block):
        assert np.max(np.abs(ours - theirs) / np.abs(theirs).max()) < 1e-6


@pytest.mark.parametrize("name, start", [
    ("rising",  (1.04, 0.97, 1.05)),
    ("rising",  (0.96, 1.03, 0.95)),
    ("falling", (1.04, 0.97, 1.05)),
    ("falling", (0.97, 1.05, 0.96)),
])
def test_fit_recovers_each_stage(name, start, tmp_path):
    true = typed_network(name)
    frequency, *block = ngspice_run(name, tmp_path)
    target = model_fit.block_notches(frequency, *block)

    begun = true.scaled(start)
    scales, error, start_error = model_fit.fit_stage_scales(begun, target, GRID)
    fitted = begun.scaled(scales)

    assert start_error > 2
    assert error < 0.01
    assert np.all(np.abs(fitted.r / true.r - 1) < 1e-3)


def test_rising_and_falling_stages_differ():
    rising, falling = typed_network("rising"), typed_network("falling")
    assert rising.r[0, 0] < rising.r[1, 0] < rising.r[2, 0]
    assert falling.r[0, 0] > falling.r[1, 0] > falling.r[2, 0]


def test_notches_follow_each_stage(tmp_path):
    frequency, *block = ngspice_run("falling", tmp_path)
    target = model_fit.block_notches(frequency, *block)
    network = typed_network("falling")
    poles = 1 / (2 * np.pi * network.r[:, 0] * network.c[:, 0])
    for port in (0, 1):
        assert np.all(np.abs(target[3 * port:3 * port + 3] / np.sort(poles) - 1) < 0.03)


def test_halved_stage_fails_the_notch_check(tmp_path):
    frequency, *block = ngspice_run("rising", tmp_path)
    target = model_fit.block_notches(frequency, *block)
    wrong = typed_network("rising")
    wrong.r[1] *= 2
    notches = model_fit.network_notches(wrong, GRID)
    assert np.max(np.abs(notches / target - 1)) > 0.3


# ------------------------------------------------------------------
# Whole model against ngspice
# ------------------------------------------------------------------

# The buffers' high-pass is built as a CR section buffered by a VCVS,
# so ngspice solves a network that shares no code with the model's.
def full_deck(network):
    lines = ["full model network", "vdrive_i drive_i 0 dc 0 ac 1", "vdrive_q drive_q 0 dc 0 ac 0"]
    for port, drive in enumerate(("drive_i", "drive_q")):
        resistor = 1e3
        lines += [f"esrc{port} src{port} 0 {drive} 0 {network.gbuf[port] / 2:.12e}",
                  f"chp{port} src{port} hp{port} {1 / (2 * np.pi * network.fhp[port] * resistor):.12e}",
                  f"rhp{port} hp{port} 0 {resistor}"]
        for phase, sign in ((port, 1), (port + 2, -1)):
            lines += [f"ebuf{phase} th{phase} 0 hp{port} 0 {sign}",
                      f"rout{phase} th{phase} {NAMES[phase]} {network.rout[phase]:.12e}"]
    for stage in range(1, 4):
        for phase in range(4):
            start, end = model_fit.main_cap_nodes(stage, phase)
            lines += [f"r{stage}{phase} {NAMES[node(stage - 1, phase)]} {NAMES[node(stage, phase)]} "
                      f"{network.r[stage - 1, phase]:.12e}",
                      f"c{stage}{phase} {NAMES[start]} {NAMES[end]} {network.c[stage - 1, phase]:.12e}"]
    for index, value in enumerate(network.cg):
        if value:
            lines.append(f"cg{index} {NAMES[index]} 0 {value:.12e}")
    for number, ((a, b), value) in enumerate(network.cc.items()):
        lines.append(f"cc{number} {NAMES[a]} {NAMES[b]} {value:.12e}")
    for phase in range(4):
        lines.append(f"cin{phase} {NAMES[12 + phase]} 0 {network.cin[phase]:.12e}")
    lines += ["rfloat sub 0 1e15", ".control", "set wr_singlescale", "set wr_vecnames",
              "ac lin 1 10e6 10e6",
              f"let out_i = {network.gout[0]:.12e} * (v(o0) - v(o180))",
              f"let out_q = {network.gout[1]:.12e} * (v(o90) - v(o270))",
              "wrdata full_port1.dat out_i out_q", "alter vdrive_i acmag=0", "alter vdrive_q acmag=1",
              "ac lin 1 10e6 10e6",
              f"let out_i = {network.gout[0]:.12e} * (v(o0) - v(o180))",
              f"let out_q = {network.gout[1]:.12e} * (v(o90) - v(o270))",
              "wrdata full_port2.dat out_i out_q", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def ported(network):
    network.rout = np.array([188.0, 191.0, 186.0, 190.0])
    network.gbuf = np.array([0.95, 0.93])
    network.fhp = np.array([0.20e6, 0.22e6])
    network.cin = np.array([89e-15, 91e-15, 88e-15, 90e-15])
    network.gout = np.array([1.03, 1.05])
    return network


def test_model_response_matches_ngspice(tmp_path):
    network = ported(typed_network("rising"))
    (tmp_path / "full.sp").write_text(full_deck(network))
    done = subprocess.run(["ngspice", "-b", "full.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout

    table = [datafile.read_table(tmp_path / f"full_port{port}.dat", min_rows=1) for port in (1, 2)]
    block = [table[0].complex("out_i")[0], table[0].complex("out_q")[0],
             table[1].complex("out_i")[0], table[1].complex("out_q")[0]]
    model = [value[0] for value in model_fit.model_response(network, [10e6])]
    for ours, theirs in zip(model, block):
        assert abs(ours - theirs) < 1e-7 * abs(block[0])

    ours = model_fit.figures_at_tone(*model)
    theirs = model_fit.figures_at_tone(*block)
    assert ours["irr_db"] == pytest.approx(theirs["irr_db"], abs=0.01)
    assert ours["gain_min_db"] == pytest.approx(theirs["gain_min_db"], abs=1e-4)


def test_gains_enter_the_model_gain():
    network = ported(typed_network("rising"))
    base = model_fit.figures_at_tone(*[value[0] for value in model_fit.model_response(network, [10e6])])
    network.gout = network.gout * 2
    doubled = model_fit.figures_at_tone(*[value[0] for value in model_fit.model_response(network, [10e6])])
    assert doubled["gain_min_db"] - base["gain_min_db"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert doubled["irr_db"] == pytest.approx(base["irr_db"], abs=1e-9)


# ------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------

def test_parameter_file_round_trip(tmp_path):
    network = ported(typed_network("falling"))
    network.settle, network.window = 24, 16
    model_fit.write_parameters(tmp_path / "model.params", network)
    back = model_fit.read_parameters(tmp_path / "model.params")
    assert np.array_equal(back.r, network.r) and np.array_equal(back.c, network.c)
    assert back.cc == network.cc and np.array_equal(back.cg, network.cg)
    assert np.array_equal(back.rout, network.rout) and back.settle == 24
    text = (tmp_path / "model.params").read_text()
    assert "r 1 0 5.000000000000e+03\n" in text
    assert "\n\n" not in text


@pytest.mark.parametrize("edit", [
    lambda text: text.replace("gout 1 0", "gain 1 0"),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("r 2 3")) + "\n",
    lambda text: text.replace("c 3 1 ", "c 3 1 x"),
    lambda text: text + "\n",
    lambda text: text + "cc 5 4 1e-15\n",
])
def test_bad_parameter_file_fails(edit, tmp_path):
    network = ported(typed_network("falling"))
    path = tmp_path / "model.params"
    model_fit.write_parameters(path, network)
    path.write_text(edit(path.read_text()))
    with pytest.raises(MeasureError):
        model_fit.read_parameters(path)


# ------------------------------------------------------------------
# Core reduction
# ------------------------------------------------------------------

FEMTO = 1e-15
HALF  = ("rppd", (("l", "10u"), ("w", "3u")))
DEVICES = {
    HALF:                                    {"r": 1300.0, "c1": 2 * FEMTO, "c2": 3 * FEMTO},
    ("rppd", (("l", "20u"), ("w", "3u"))):   {"r": 3500.0, "c1": 4 * FEMTO, "c2": 4 * FEMTO},
    ("rppd", (("l", "30u"), ("w", "3u"))):   {"r": 5000.0, "c1": 5 * FEMTO, "c2": 5 * FEMTO},
    ("cap_cmim", (("l", "40u"), ("w", "40u"))): {"c": 2.4e-12},
    ("cap_cmim", (("l", "30u"), ("w", "30u"))): {"c": 1.35e-12},
    ("cap_cmim", (("l", "20u"), ("w", "20u"))): {"c": 0.6e-12},
    ("cap_cmim", (("l", "50u"), ("w", "5u"))):  {"c": 0.375e-12},
}


def reduce(text=None):
    path = CASES / "extracted.spice"
    if text is not None:
        path = Path(text[0]) / "edited.spice"
        path.write_text(text[1])
    return model_fit.reduce_core(model_fit.read_subcircuit(path, "ppf_rcpf"), DEVICES)


def expected_network():
    network = Network()
    network.r[:] = np.array([2600.0, 3500.0, 5000.0])[:, None]
    network.c[:] = np.array([4.8e-12, 1.35e-12, 0.6e-12])[:, None]
    network.c[1, 1] += 2 * FEMTO

    # body capacitance: stage-1 mid nets split half to each end
    for phase in range(4):
        outer, inner = (2.0, 3.0) if phase != 3 else (3.0, 2.0)
        network.add_cc(node(0, phase), 16, (outer + 2.5) * FEMTO)
        network.add_cc(node(1, phase), 16, (inner + 2.5 + 4.0) * FEMTO)
        network.add_cc(node(2, phase), 16, (4.0 + 5.0) * FEMTO)
        network.add_cc(node(3, phase), 16, 5.0 * FEMTO)
    network.add_cc(4, 16, 80 * FEMTO)

    # wiring: C2, C3 and C4 on mid nets, and the floating net's Kron
    # terms; a quarter of C4 lies across stage 1's capacitor ph0 to a90
    network.add_cc(4, 5, 100 * FEMTO)
    network.cg[0] += 2 * FEMTO
    network.cg[4] += 2 * FEMTO
    for a, b in ((0, 1), (4, 1), (4, 5)):
        network.add_cc(a, b, 1.5 * FEMTO)
    network.c[0, 1] += 1.5 * FEMTO
    network.add_cc(4, 5, 0.5 * FEMTO)
    network.cg[4] += 1 * FEMTO
    network.cg[5] += 1 * FEMTO

    # substrate: dummy body, its capacitor to vss and the 1 mohm tie
    network.cg[16] = (5 + 200) * FEMTO + 1 / (2 * np.pi * 10e6 * 1e-3)
    return network


def test_reduction_gives_the_elements():
    reduction = reduce()
    network, expected = reduction.network, expected_network()
    assert reduction.substrate == "untied_substrate"
    assert reduction.counts["mid_nets"] == 4 and reduction.counts["floating_nets"] == 1
    assert reduction.counts["dummy_resistors"] == 1 and reduction.counts["dummy_capacitors"] == 1
    assert reduction.counts["capacitors"] == 16
    assert np.allclose(network.r, expected.r, rtol=1e-12, atol=0)
    assert np.allclose(network.c, expected.c, rtol=1e-12, atol=0)
    assert np.allclose(network.cg, expected.cg, rtol=1e-9, atol=1e-24)
    assert set(network.cc) == set(expected.cc)
    for key, value in expected.cc.items():
        assert network.cc[key] == pytest.approx(value, rel=1e-9), key


def test_names_come_from_topology():
    names = reduce().names
    assert names["n_a0"] == 4 and names["n_a270"] == 7
    assert names["q_b90"] == 9 and names["o270"] == 15


@pytest.mark.parametrize("old, new", [
    ("X9  ph270  n_a0", "X9  ph0    n_a0"),
    ("X21 n_a270 q_b0 ", "X21 n_a90  q_b0 "),
    ("X25 q_b0   o0 ", "X25 q_b0   o180 "),
    ("X28 q_b270 o270", "X28 q_b270 o90 "),
    ("X33 vss vss", "X33 vss n_a0"),
    ("Rsubstrate untied_substrate 0 1m", "Rsubstrate untied_substrate 0 50"),
    ("X34 vss vss cap_cmim", "X34 vss vss cap_mom"),
])
def test_wrong_core_fails(old, new, tmp_path):
    text = (CASES / "extracted.spice").read_text()
    assert old in text
    with pytest.raises(MeasureError):
        reduce((tmp_path, text.replace(old, new)))


def test_schematic_core_has_no_substrate(tmp_path):
    text = (CASES / "extracted.spice").read_text()
    text = text.replace("untied_substrate rppd", "vss rppd")
    text = "\n".join(line for line in text.splitlines() if "untied_substrate" not in line) + "\n"
    reduction = reduce((tmp_path, text))
    assert reduction.substrate is None
    assert not any(16 in key for key in reduction.network.cc)
    assert reduction.network.cg[0] == pytest.approx(2 * FEMTO + 4.5 * FEMTO)
    assert reduction.network.cg[16] == pytest.approx(1 / (2 * np.pi * 10e6 * 1e-3))


def test_missing_core_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_fit.read_subcircuit(tmp_path / "absent.spice", "ppf_rcpf")
    (tmp_path / "other.spice").write_text(".subckt ppf_buffer a b\n.ends\n")
    with pytest.raises(MeasureError):
        model_fit.read_subcircuit(tmp_path / "other.spice", "ppf_rcpf")


# ------------------------------------------------------------------
# Block results
# ------------------------------------------------------------------

def test_missing_block_result_fails(tmp_path):
    with pytest.raises(MeasureError):
        model_fit.read_pair(tmp_path, "model_core")


def test_garbled_block_result_fails(tmp_path):
    ngspice_run("rising", tmp_path)
    path = tmp_path / "model_core_port2.dat"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        model_fit.read_pair(tmp_path, "model_core")


def test_short_block_sweep_fails(tmp_path):
    ngspice_run("rising", tmp_path)
    for port in (1, 2):
        path = tmp_path / f"model_core_port{port}.dat"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:700]) + "\n")
    with pytest.raises(MeasureError):
        model_fit.read_pair(tmp_path, "model_core", sweep=(2e6, 40e6))
    frequency, *block = model_fit.read_pair(tmp_path, "model_core")
    with pytest.raises(MeasureError):
        model_fit.block_notches(frequency, *block)


def test_flat_block_result_fails():
    frequency = np.geomspace(2e6, 40e6, 200)
    flat = np.full(len(frequency), 0.5 + 0.1j)
    with pytest.raises(MeasureError):
        model_fit.block_notches(frequency, flat, -1j * flat, flat, flat)


# ------------------------------------------------------------------
# Bench helpers
# ------------------------------------------------------------------

def test_corner_of_a_first_order_high_pass():
    frequency = np.geomspace(1e4, 40e6, 461)
    for corner in (0.12e6, 0.38e6):
        response = 0.95 * 1j * frequency / (1j * frequency + corner)
        found = model_bench.corner_frequency(frequency, np.abs(response), "case")
        assert found == pytest.approx(corner, rel=2e-3)


def test_corner_never_reached_fails():
    frequency = np.geomspace(1e6, 40e6, 100)
    with pytest.raises(MeasureError):
        model_bench.corner_frequency(frequency, np.ones(len(frequency)), "case")


def test_gain_keeps_its_sign():
    assert model_bench.real_gain(-0.9 + 0.1j, "case") == pytest.approx(-abs(-0.9 + 0.1j))
    assert model_bench.real_gain(1.2 - 0.3j, "case") == pytest.approx(abs(1.2 - 0.3j))
    with pytest.raises(MeasureError):
        model_bench.real_gain(0j, "case")


RAW = """Title: devices
Date: now
Plotname: AC Analysis
Flags: complex
No. Variables: 3
No. Points: 1
Variables:
\t0\tfrequency\tfrequency grid=3
\t1\ti(vr0_1_quiet)\tcurrent
\t2\tvr0_1_body#branch\tcurrent
Values:
 0\t1.000000000000000e+07,0.000000000000000e+00
\t7.9e-04,1.0e-09
\t-1.0e-12,1.5e-07
"""


def test_raw_file_currents(tmp_path):
    (tmp_path / "a.raw").write_text(RAW)
    vectors = model_bench.read_ascii_raw(tmp_path / "a.raw")
    assert model_bench.branch_current(vectors, "vr0_1_quiet") == pytest.approx(7.9e-4 + 1e-9j)
    assert model_bench.branch_current(vectors, "vr0_1_body") == pytest.approx(-1e-12 + 1.5e-7j)
    with pytest.raises(MeasureError):
        model_bench.branch_current(vectors, "vc0_quiet")


def test_short_raw_file_fails(tmp_path):
    (tmp_path / "a.raw").write_text(RAW.rsplit("\n", 2)[0] + "\n")
    with pytest.raises(MeasureError):
        model_bench.read_ascii_raw(tmp_path / "a.raw")
    (tmp_path / "b.raw").write_text("garbage\n")
    with pytest.raises(MeasureError):
        model_bench.read_ascii_raw(tmp_path / "b.raw")
