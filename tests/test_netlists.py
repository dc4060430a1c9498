# ------------------------------------------------------------------
# test_netlists.py: leaf cells use kit devices; undrawn ones carry wire loads
# ------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT     = Path(__file__).resolve().parents[1]
CELLS    = ("ppf_bias", "ppf_buffer", "ppf_rcpf", "ppf_outstage")
DRAWN    = ("ppf_rcpf",)
MOS      = {"sg13_lv_nmos", "sg13_lv_pmos"}
PASSIVE  = {"rppd", "rhigh", "cap_cmim"}
BIPOLAR  = {"pnpMPA"}
WIRE     = "cparasitic"
SUPPLIES = {"vdd", "vss"}


def instances(cell):
    path = ROOT / "build" / "xschem" / f"{cell}.spice"
    if not path.is_file():
        pytest.fail(f"{path} is missing; the netlists are built by 'make netlist'")
    body = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.startswith(("*", ".subckt", ".ends")):
            continue
        body.append(line.split())
    return body


def split(fields):
    positional = [field for field in fields[1:] if "=" not in field]
    params = dict(field.split("=", 1) for field in fields[1:] if "=" in field)
    return positional[:-1], positional[-1], params


@pytest.mark.parametrize("cell", CELLS)
def test_only_kit_devices(cell):
    for fields in instances(cell):
        assert fields[0][0] in "Xx", f"{cell}: {fields[0]} is an ideal element"
        _, model, _ = split(fields)
        assert model in MOS | PASSIVE | BIPOLAR | {WIRE}, f"{cell}: {fields[0]} uses {model}"


@pytest.mark.parametrize("cell", CELLS)
def test_mos_sizes_and_junctions(cell):
    for fields in instances(cell):
        nets, model, params = split(fields)
        if model not in MOS:
            continue
        assert len(nets) == 4, f"{cell}: {fields[0]} has {len(nets)} terminals"
        assert {"w", "l", "ng"} <= params.keys(), f"{cell}: {fields[0]} lacks w, l or ng"
        # The kit computes as, ad, ps and pd from ng when they are left out.
        assert not {"as", "ad", "ps", "pd"} & params.keys(), f"{cell}: {fields[0]} overrides its junctions"
        assert params.get("m", "1") == "1", f"{cell}: {fields[0]} has m={params['m']}"


@pytest.mark.parametrize("cell", [cell for cell in CELLS if cell not in DRAWN])
def test_every_signal_net_has_a_wire_load(cell):
    used, loaded = set(), set()
    for fields in instances(cell):
        nets, model, _ = split(fields)
        (loaded if model == WIRE else used).update(nets)
    assert used - loaded - SUPPLIES == set()


# A drawn cell is simulated from its extraction and matched to its
# schematic by LVS, so its schematic carries no wire load.
@pytest.mark.parametrize("cell", DRAWN)
def test_drawn_cell_has_no_wire_load(cell):
    loads = [fields[0] for fields in instances(cell) if split(fields)[1] == WIRE]
    assert loads == [], f"{cell}: wire loads {loads} left in a drawn cell"


# Twelve resistors, twelve fixed halves and twelve banks, a switch and
# a hold for every bank, and the band inverter.
def test_rcpf_holds_its_units_switches_and_inverter():
    models = sorted(split(fields)[1] for fields in instances("ppf_rcpf"))
    assert models == ["cap_cmim"] * 24 + ["rppd"] * 12 + ["sg13_lv_nmos"] + ["sg13_lv_pmos"] * 25


def test_top_level_instantiates_leaves_without_m():
    text = (ROOT / "spice" / "ppf_top.spice").read_text()
    body = [line.split() for line in text.splitlines() if line.strip() and not line.startswith(("*", "."))]
    assert body, "ppf_top.spice holds no instance"
    for fields in body:
        assert fields[0][0] in "xX", f"ppf_top: {fields[0]} is not a subcircuit instance"
        assert fields[-1] in CELLS, f"ppf_top: {fields[0]} instantiates {fields[-1]}"
        assert not any(re.match(r"m=", field, re.I) for field in fields), f"ppf_top: {fields[0]} has m="
