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
# Banked core
# ------------------------------------------------------------------

OMEGA = 2 * np.pi * 10e6
BANKED_DEVICES = {
    ("rppd", (("l", "10u"), ("w", "3u"))):      {"r": 2000.0, "c1": 2 * FEMTO, "c2": 2 * FEMTO},
    ("rppd", (("l", "20u"), ("w", "3u"))):      {"r": 3000.0, "c1": 3 * FEMTO, "c2": 3 * FEMTO},
    ("rppd", (("l", "30u"), ("w", "3u"))):      {"r": 4000.0, "c1": 4 * FEMTO, "c2": 4 * FEMTO},
    ("cap_cmim", (("l", "30u"), ("w", "30u"))): {"c": 1.35e-12},
    ("cap_cmim", (("l", "20u"), ("w", "20u"))): {"c": 0.6e-12},
    ("cap_cmim", (("l", "25u"), ("w", "25u"))): {"c": 0.9375e-12},
    ("cap_cmim", (("l", "15u"), ("w", "15u"))): {"c": 0.3375e-12},
}

# Typed-in admittances of each plate's switch and hold, by the switch's
# width: the on channel's -C/6 across the switch in band 1, the off
# switch's leakage and the hold in band 2.
BANK_VALUES = {
    "80u": {1: {"ko": 1 / 40 - 8j * OMEGA * FEMTO, "kk": 1 / 40 + 1e-9 + 90j * OMEGA * FEMTO,
                "oo": 1 / 40 + 85j * OMEGA * FEMTO},
            2: {"ko": 1 / 20e6 + 0.1j * OMEGA * FEMTO, "kk": 1 / 20e6 + 1 / 400e3 + 60j * OMEGA * FEMTO,
                "oo": 1 / 20e6 + 40j * OMEGA * FEMTO}},
    "16u": {1: {"ko": 1 / 200 - 2j * OMEGA * FEMTO, "kk": 1 / 200 + 20j * OMEGA * FEMTO,
                "oo": 1 / 200 + 18j * OMEGA * FEMTO},
            2: {"ko": 1 / 100e6 + 0j, "kk": 1 / 100e6 + 1 / 2e6 + 15j * OMEGA * FEMTO,
                "oo": 1 / 100e6 + 9j * OMEGA * FEMTO}},
}


def switch_width(kind):
    return next(dict(params)["w"] for _, params, classes in kind if "band" in classes)


def bank_values(subcircuit):
    return {kind: BANK_VALUES[switch_width(kind)] for kind in model_fit.core_topology(subcircuit).kinds()}


def banked(band, text=None, tmp_path=None):
    path = CASES / "banked.spice"
    if text is not None:
        path = tmp_path / "edited.spice"
        path.write_text(text)
    core = model_fit.read_subcircuit(path, "ppf_rcpf")
    banks = bank_values(core) if text is None else bank_values(model_fit.read_subcircuit(CASES / "banked.spice", "ppf_rcpf"))
    return model_fit.reduce_core(core, BANKED_DEVICES, band=band, banks=banks)


def expected_banked(band):
    network = Network()
    network.band = band
    network.r[:] = np.array([2000.0, 3000.0, 4000.0])[:, None]
    network.c[:] = np.array([1.35e-12, 0.9375e-12, 0.3375e-12])[:, None]
    network.cb[0] = 1.2e-12
    network.cb[0, 0] += 1 * FEMTO
    network.cb[2] = 0.3375e-12
    if band == 1:
        network.ron[0], network.ron[2] = 40.0, 200.0
    else:
        network.roff[0], network.roff[2] = 20e6, 100e6
        network.rhold[0], network.rhold[2] = 400e3, 2e6
    switch = {1: (85.0, 18.0, 90.0, 20.0), 2: (40.0, 9.0, 60.0, 15.0)}[band]
    for phase in range(4):
        network.cg[node(0, phase)] = 2 * FEMTO
        network.cg[node(1, phase)] = (2 + 3 + switch[0]) * FEMTO
        network.cg[node(2, phase)] = (3 + 4) * FEMTO
        network.cg[node(3, phase)] = (4 + switch[1]) * FEMTO
        network.cg[model_fit.bank_node(1, phase)] = switch[2] * FEMTO
        network.cg[model_fit.bank_node(3, phase)] = switch[3] * FEMTO
    network.cg[model_fit.bank_node(1, 0)] += 3 * FEMTO
    network.cg[model_fit.bank_node(3, 0)] += 2 * FEMTO
    network.cg[model_fit.bank_node(3, 1)] += 2 * FEMTO
    network.add_cc(4, 5, 100 * FEMTO)
    network.cg[16] = 1 / (2 * np.pi * 10e6 * 1e-3)
    return network


@pytest.mark.parametrize("band", [1, 2])
def test_banked_reduction_gives_the_elements(band):
    reduction = banked(band)
    network, expected = reduction.network, expected_banked(band)
    assert network.band == band
    assert reduction.counts["switches"] == 8 and reduction.counts["holds"] == 8
    assert reduction.counts["inverter"] == 2 and reduction.counts["bank_capacitors"] == 12
    for name in ("r", "c", "cb", "ron", "roff", "rhold", "cg"):
        assert np.allclose(getattr(network, name), getattr(expected, name), rtol=1e-9, atol=1e-24), name
    assert set(network.cc) == set(expected.cc)
    for key, value in expected.cc.items():
        assert network.cc[key] == pytest.approx(value, rel=1e-9), key


def test_banked_plates_come_from_topology():
    topology = model_fit.core_topology(model_fit.read_subcircuit(CASES / "banked.spice", "ppf_rcpf"))
    assert topology.names["net_40"] == 17 and topology.names["net_43"] == 20
    assert topology.names["net_60"] == 25 and topology.names["net_63"] == 28
    assert sorted(switch_width(kind) for kind in topology.kinds()) == ["16u", "80u", "80u"]
    swapped = topology.plates["net_41"].devices
    assert [classes for _, classes in swapped] == [("output", "band", "plate", "vdd"),
                                                   ("plate", "complement", "vdd", "vdd")]


# Loading moves the poles of the cascade but never its zeros, so each
# stage's image zero shows alone. The switched-out bank is a shunt
# from the input phase, so band 2's zeros are R times the fixed half;
# in band 1 they are R times both halves, filled a little by Ron.
def image_ratio(network, frequency):
    wanted, image = model_fit.sequences(*model_fit.core_response(network, [frequency]))
    return abs(image[0][0]) / abs(wanted[0][0])


# The typed wiring of banked.spice is asymmetric on purpose, and an
# unequal plate in band 2 is an unequal shunt, so it is taken out here.
def symmetric(network):
    network.cc = {}
    network.cb[0, 0] = network.cb[0, 1]
    for stage in (1, 3):
        for phase in range(4):
            network.cg[model_fit.bank_node(stage, phase)] = network.cg[model_fit.bank_node(stage, 3)]
    return network


def test_bank_sets_the_zeros_in_each_band():
    resistance = np.array([2000.0, 3000.0, 4000.0])
    fixed = np.array([1.35e-12, 0.9375e-12, 0.3375e-12])
    bank = np.array([1.2e-12, 0.0, 0.3375e-12])

    switched_out = symmetric(banked(2).network)
    for stage in range(3):
        assert image_ratio(switched_out, 1 / (2 * np.pi * resistance[stage] * fixed[stage])) < 1e-5

    switched_in = symmetric(banked(1).network)
    ideal = switched_in.copy()
    ideal.ron[ideal.ron > 0] = 1e-6
    for stage in (0, 2):
        zero = 1 / (2 * np.pi * resistance[stage] * (fixed[stage] + bank[stage]))
        assert 1e-5 < image_ratio(switched_in, zero) < 1e-3
        assert image_ratio(ideal, zero) < 1e-6


@pytest.mark.parametrize("old, new", [
    ("X21 net_40 net_bb vdd    vdd", "X21 net_40 net_bb n_a0   vdd"),
    ("X17 net_40 band   n_a0 ", "X17 net_40 net_bb n_a0 "),
    ("X17 net_40 band   n_a0 ", "X17 net_40 band   ph0  "),
    ("X9  ph270  net_40", "X9  ph0    net_40"),
    ("X45 net_60 band   o0 ", "X45 net_60 band   q_b0 "),
    ("X22 net_41 net_bb vdd    vdd sg13_lv_pmos w=0.15u l=6u\n", ""),
    ("X53 net_bb band   vdd", "X53 net_bb vdd    vdd"),
    ("X17 net_40 band   n_a0   vdd sg13_lv_pmos", "X17 net_40 band   n_a0   vdd sg13_hv_pmos"),
    (" vss vdd band\n", " vss\n"),
])
def test_wrong_banked_core_fails(old, new, tmp_path):
    text = (CASES / "banked.spice").read_text()
    assert old in text
    with pytest.raises(MeasureError):
        banked(1, text.replace(old, new), tmp_path)


# An extraction puts the rppd bodies and the NMOS bulk on the substrate
def test_banked_core_on_a_substrate(tmp_path):
    text = (CASES / "banked.spice").read_text().replace(" vss rppd", " untied_substrate rppd")
    text = text.replace("X54 net_bb band   vss    vss sg13_lv_nmos", "X54 net_bb band   vss    untied_substrate sg13_lv_nmos")
    text = text.replace(".ends", "Rsubstrate untied_substrate 0 1m\n.ends")
    reduction = banked(1, text, tmp_path)
    assert reduction.substrate == "untied_substrate"
    assert reduction.counts["inverter"] == 2
    assert np.allclose(reduction.network.ron, expected_banked(1).ron)


@pytest.mark.parametrize("band, key, value", [
    (1, "kk", 1 / 40 + 1e-4 + 90j * OMEGA * FEMTO),
    (2, "kk", 1 / 20e6 + 60j * OMEGA * FEMTO),
    (1, "ko", -1e-3 + 0j),
    (2, "ko", 1 / 20e6 + 20j * OMEGA * FEMTO),
    (1, "oo", 1 / 40 - 5j * OMEGA * FEMTO),
])
def test_wrong_bank_device_values_fail(band, key, value):
    core = model_fit.read_subcircuit(CASES / "banked.spice", "ppf_rcpf")
    banks = bank_values(core)
    for kind in banks:
        if switch_width(kind) == "80u":
            banks[kind] = {number: dict(values) for number, values in banks[kind].items()}
            banks[kind][band][key] = value
    with pytest.raises(MeasureError):
        model_fit.reduce_core(core, BANKED_DEVICES, band=band, banks=banks)


def test_banked_core_needs_its_device_run():
    core = model_fit.read_subcircuit(CASES / "banked.spice", "ppf_rcpf")
    with pytest.raises(MeasureError, match="no device run"):
        model_fit.reduce_core(core, BANKED_DEVICES, band=1)
    with pytest.raises(MeasureError, match="band 3"):
        model_fit.reduce_core(core, BANKED_DEVICES, band=3, banks=bank_values(core))


# The banked network written out element by element, so ngspice solves
# the banks without the model's own stamps.
def banked_deck(network):
    names = NAMES + [f"k{stage}_{phase}" for stage in range(1, 4) for phase in range(4)]
    lines = ["banked core", "vcm cm 0 dc 0.95", "vdrive_i drive_i 0 dc 0 ac 1", "vdrive_q drive_q 0 dc 0 ac 0",
             "e0 ph0 cm drive_i 0 0.5", "e180 ph180 cm drive_i 0 -0.5",
             "e90 ph90 cm drive_q 0 0.5", "e270 ph270 cm drive_q 0 -0.5"]
    for stage in range(1, 4):
        for phase in range(4):
            index = (stage - 1, phase)
            start, end = model_fit.main_cap_nodes(stage, phase)
            plate = names[model_fit.bank_node(stage, phase)]
            lines += [f"r{stage}{phase} {names[node(stage - 1, phase)]} {names[end]} {network.r[index]:.12e}",
                      f"c{stage}{phase} {names[start]} {names[end]} {network.c[index]:.12e}"]
            if network.cb[index] == 0:
                continue
            lines.append(f"cb{stage}{phase} {names[start]} {plate} {network.cb[index]:.12e}")
            if network.band == 1:
                lines.append(f"rs{stage}{phase} {plate} {names[end]} {network.ron[index]:.12e}")
            else:
                lines += [f"rl{stage}{phase} {plate} {names[end]} {network.roff[index]:.12e}",
                          f"rh{stage}{phase} {plate} 0 {network.rhold[index]:.12e}"]
    for index, value in enumerate(network.cg):
        if value and index != 16:
            lines.append(f"cg{index} {names[index]} 0 {value:.12e}")
    for number, ((a, b), value) in enumerate(network.cc.items()):
        lines.append(f"cc{number} {names[a]} {names[b]} {value:.12e}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", "ac dec 200 2e6 40e6",
              "let out_i = v(o0) - v(o180)", "let out_q = v(o90) - v(o270)",
              "wrdata model_core_port1.dat out_i out_q", "alter vdrive_i acmag=0", "alter vdrive_q acmag=1",
              "ac dec 200 2e6 40e6", "let out_i = v(o0) - v(o180)", "let out_q = v(o90) - v(o270)",
              "wrdata model_core_port2.dat out_i out_q", ".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("band", [1, 2])
def test_banked_nodal_analysis_matches_ngspice(band, tmp_path):
    network = banked(band).network
    (tmp_path / "banked.sp").write_text(banked_deck(network))
    done = subprocess.run(["ngspice", "-b", "banked.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    frequency, *block = model_fit.read_pair(tmp_path, "model_core")
    model = model_fit.core_response(network, frequency)
    for ours, theirs in zip(model, block):
        assert np.max(np.abs(ours - theirs) / np.abs(theirs).max()) < 1e-6


@pytest.mark.parametrize("band", [1, 2])
def test_banked_parameter_file_round_trip(band, tmp_path):
    network = ported(banked(band).network)
    model_fit.write_parameters(tmp_path / "model.params", network)
    back = model_fit.read_parameters(tmp_path / "model.params")
    assert back.band == band
    for name in ("r", "c", "cb", "ron", "roff", "rhold", "cg"):
        assert np.allclose(getattr(back, name), getattr(network, name), rtol=1e-11, atol=0), name
    text = (tmp_path / "model.params").read_text()
    assert text.startswith(f"band 0 0 {band:.12e}\n")
    assert ("ron 1 0 " in text) == (band == 1)
    assert ("rhold 3 3 " in text) == (band == 2)


@pytest.mark.parametrize("band, edit", [
    (1, lambda text: text + "roff 1 0 1.000000000000e+07\n"),
    (2, lambda text: text + "ron 1 0 4.000000000000e+01\n"),
    (2, lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("rhold 3 2")) + "\n"),
    (1, lambda text: text.replace("band 0 0 1.000000000000e+00", "band 0 0 3.000000000000e+00")),
    (1, lambda text: text.replace("ron 1 2 4.000000000000e+01", "ron 1 2 0.000000000000e+00")),
    (1, lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("band ")) + "\n"),
    (1, lambda text: text.replace("cc 4 5 ", "cc 4 29 ")),
])
def test_bad_banked_parameter_file_fails(band, edit, tmp_path):
    path = tmp_path / "model.params"
    model_fit.write_parameters(path, ported(banked(band).network))
    text = path.read_text()
    changed = edit(text)
    assert changed != text
    path.write_text(changed)
    with pytest.raises(MeasureError):
        model_fit.read_parameters(path)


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


def test_bank_fixtures_follow_the_band():
    kinds = model_fit.core_topology(model_fit.read_subcircuit(CASES / "banked.spice", "ppf_rcpf")).kinds()
    lines = model_bench.bank_fixtures(kinds)
    assert len(lines) == len(kinds) * 2 * 2 * 8
    stage1 = kinds.index(next(kind for kind in kinds if ("sg13_lv_pmos", (("l", "0.13u"), ("ng", "8"), ("w", "80u")),
                                                        ("plate", "band", "output", "vdd")) in kind))
    for band, on, off in ((1, "0", "{vdd}"), (2, "{vdd}", "0")):
        tag = f"b{stage1}_{band}_plate"
        assert f"v{tag}_plate {tag}_drive 0 dc 0 ac 1" in lines
        assert f"c{tag}_plate {tag}_drive {tag}_plate 1" in lines
        assert f"v{tag}_output {tag}_output 0 dc {{vcm}} ac 0" in lines
        assert f"v{tag}_band {tag}_band 0 dc {on}" in lines
        assert f"v{tag}_complement {tag}_complement 0 dc {off}" in lines
        switch = next(line for line in lines if line.startswith(f"x{tag}_") and "ng=8" in line)
        assert switch.split()[1:5] == [f"{tag}_plate", f"{tag}_band", f"{tag}_output", f"{tag}_vdd"]
        tag = f"b{stage1}_{band}_output"
        assert f"v{tag}_plate {tag}_drive 0 dc 0 ac 0" in lines
        assert f"v{tag}_output {tag}_output 0 dc {{vcm}} ac 1" in lines


def test_bank_admittances_from_the_device_run():
    kind = (("sg13_lv_pmos", (("w", "16u"),), ("plate", "band", "output", "vdd")),)
    vectors = {}
    for band, (kk, ko, oo) in ((1, (2e-3 + 1e-7j, 1.9e-3 - 1e-9j, 2.1e-3 + 2e-7j)), (2, (5e-7 + 1e-6j, 1e-8 + 0j, 1e-8 + 5e-7j))):
        vectors[f"i(vb0_{band}_plate_plate)"] = np.array([-kk])
        vectors[f"vb0_{band}_plate_output#branch"] = np.array([ko])
        vectors[f"i(vb0_{band}_output_output)"] = np.array([-oo])
    banks = model_bench.bank_admittances(vectors, [kind])
    assert banks[kind][1]["kk"] == pytest.approx(2e-3 + 1e-7j)
    assert banks[kind][1]["ko"] == pytest.approx(1.9e-3 - 1e-9j)
    assert banks[kind][2]["oo"] == pytest.approx(1e-8 + 5e-7j)
    del vectors["vb0_2_plate_output#branch"]
    with pytest.raises(MeasureError):
        model_bench.bank_admittances(vectors, [kind])
