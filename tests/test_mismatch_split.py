# ------------------------------------------------------------------
# test_mismatch_split.py: held draws and netlist variants by block
# ------------------------------------------------------------------

import re
import shutil
import subprocess
from pathlib import Path

import pytest

import mismatch_split as split
from datafile import MeasureError

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "mismatch_split"

KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim", "cparasitic", "pnpmpa"}
SWITCHED    = KIT_DEVICES - {"cparasitic", "pnpmpa"}


def netlist():
    return (CASES / "cells.spice").read_text()


def placed(text=None, bench=""):
    return split.place(netlist() if text is None else text, bench, KIT_DEVICES, SWITCHED)


def line_of(lines, name):
    found = [line for line in lines if line.split() and line.split()[0] == name]
    assert len(found) == 1, name
    return found[0]


# ------------------------------------------------------------------
# Library copy
# ------------------------------------------------------------------

def test_switch_moves_into_the_variation():
    held, count = split.hold_draws((CASES / "units.lib").read_text())
    assert count == 2
    assert "R1 a b r='agauss(r, (0.01*r)*(mm_ok != 1 ? 1e-200 : 1), 1)'" in held
    assert ".param scale_mm='gauss(1, (0.01)*(mm_ok != 1 ? 1e-200 : 1), 1)'" in held
    assert not split.SWITCH.search(held)


def test_nested_parentheses_stay_in_the_variation():
    text = "+ delvto='agauss(0, dvt_mm/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'"
    held, count = split.hold_draws(text)
    assert count == 1
    assert held == "+ delvto='agauss(0, (dvt_mm/sqrt(m*l*w*1e12))*(mm_ok != 1 ? 1e-200 : 1), 1)'"


def test_switch_outside_a_gauss_call_fails():
    with pytest.raises(MeasureError, match="outside an agauss or gauss call"):
        split.hold_draws(".param k='3*(mm_ok != 1 ? 0 : 1)'")


def kit_copy(tmp_path):
    kit = tmp_path / "kit"
    kit.mkdir()
    for name in ("corners.lib", "units.lib"):
        shutil.copy(CASES / name, kit)
    run = tmp_path / "run"
    run.mkdir()
    return kit, run


def test_held_library_links_the_kit_and_copies_switched_files(tmp_path):
    kit, run = kit_copy(tmp_path)
    header = run / "header.spice"
    header.write_text(f"* tt sample 3\n.lib {kit}/corners.lib units_mismatch\n.option seed=3\n")

    held, every, switched = split.held_library(header, run)
    assert held != header
    assert header.read_text().startswith("* tt sample 3")
    assert held.read_text().splitlines()[1] == f".lib {run}/models/corners.lib units_mismatch"
    assert (run / "models" / "corners.lib").resolve() == kit / "corners.lib"
    assert not (run / "models" / "units.lib").is_symlink()
    assert "1e-200" in (run / "models" / "units.lib").read_text()
    assert every == {"unit_r", "unit_c", "unit_wire"}
    assert switched == {"unit_r", "unit_c"}


def test_held_library_needs_a_mismatch_section(tmp_path):
    kit, run = kit_copy(tmp_path)
    header = run / "header.spice"
    header.write_text(f".lib {kit}/corners.lib units_typical\n")
    with pytest.raises(MeasureError, match="no mismatch library"):
        split.held_library(header, run)


def test_held_library_takes_one_models_folder(tmp_path):
    kit, run = kit_copy(tmp_path)
    header = run / "header.spice"
    header.write_text(f".lib {kit}/corners.lib units_mismatch\n.include {tmp_path}/other.lib\n")
    with pytest.raises(MeasureError, match="2 folders"):
        split.held_library(header, run)


# ------------------------------------------------------------------
# Draw order in ngspice
# ------------------------------------------------------------------

DECK = """unit mismatch draws
.include {library}
.option seed=5
v1 a 0 dc 1
x1 a 0 unit_r {first}
x2 a 0 unit_r
xc a 0 unit_c
x3 a 0 unit_r
.control
op
print @r.x1.r1[resistance] @r.x2.r1[resistance] @c.xc.c1[capacitance] @r.x3.r1[resistance]
.endc
.end
"""


def draws(folder, library, first=""):
    (folder / "units.sp").write_text(DECK.format(library=library, first=first))
    done = subprocess.run(["ngspice", "-b", "units.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    values = re.findall(r"^@\S+ = (\S+)", done.stdout, re.MULTILINE)
    assert len(values) == 4, done.stdout
    return [float(value) for value in values]


# ngspice 45 draws nothing for a sigma of 0, so with the kit's form of
# the switch every instance after one switched off takes the draw of the
# instance before it. The held copy keeps each draw in its place.
def test_kit_form_shifts_the_draws_and_held_form_keeps_them(tmp_path):
    held, _ = split.hold_draws((CASES / "units.lib").read_text())
    (tmp_path / "held.lib").write_text(held)
    kit = CASES / "units.lib"

    all_on = draws(tmp_path, kit)
    assert draws(tmp_path, tmp_path / "held.lib") == all_on
    assert len(set(all_on[:2] + all_on[3:])) == 3

    shifted = draws(tmp_path, kit, "mm_ok=0")
    assert shifted[0] == 1000.0
    assert shifted[1] == all_on[0]

    kept = draws(tmp_path, tmp_path / "held.lib", "mm_ok=0")
    assert kept[0] == 1000.0
    assert kept[1:] == all_on[1:]


# ------------------------------------------------------------------
# Placing the devices
# ------------------------------------------------------------------

def test_devices_are_placed_by_block():
    _, blocks = placed()
    names = {block: [instance.name for instance in instances] for block, instances in blocks.items()}
    assert names == {"buffer": ["XCp", "XRp", "XMFp"], "core": ["X0", "X1", "X2"],
                     "outstage": ["XR1", "XM1"], "bias": ["XMN1", "XRB", "XMP1"]}


def test_one_block_variant_switches_every_other_device_off():
    lines, blocks = placed()
    text, on = split.variant_netlist(lines, blocks, "core")
    variant = text.splitlines()
    assert on == 3
    for name in ("X0", "X1", "X2"):
        assert line_of(variant, name) == line_of(lines, name)
    assert line_of(variant, "XRB") == "XRB rb vss vss rppd w=1u l=21u m=1 b=0 mm_ok=0"
    assert line_of(variant, "XMP1").endswith("ng=24 m=1 mm_ok=0")
    assert line_of(variant, "XM1").endswith("ng=56 m=1 mm_ok=0")
    for name in ("XQ1", "XC900", "XC1", "Rfloat1", "Xcore"):
        assert "mm_ok" not in line_of(variant, name)
    assert text.count("mm_ok=0") == 8


def test_all_and_none_variants():
    lines, blocks = placed()
    text, on = split.variant_netlist(lines, blocks, "all")
    assert on == 11
    assert "mm_ok=0" not in text
    text, on = split.variant_netlist(lines, blocks, "none")
    assert on == 0
    assert text.count("mm_ok=0") == 11


def test_device_switched_off_in_the_cell_counts_as_off():
    lines, blocks = placed(netlist().replace("ng=24 m=1 mm_ok=1", "ng=24 m=1 mm_ok=0"))
    assert split.variant_netlist(lines, blocks, "bias")[1] == 2


@pytest.mark.parametrize("change, message", [
    (lambda text: text + ".subckt spare a b\nXR9 a b vss rppd w=1u l=2u\n.ends spare\n", "XR9 in spare: a rppd that belongs to no block"),
    (lambda text: text + "XR8 a b vss rppd w=1u l=2u\n", "XR8 in the top level: a rppd that belongs to no block"),
    (lambda text: text.replace("XMFp d_p", "Xshared ng pg vdd bias_core\nXMFp d_p"), "XMP1 in bias_core: a sg13_lv_pmos that belongs to the blocks bias, buffer"),
    (lambda text: text.replace("pnpMPA", "pnp_unknown"), "pnp_unknown is neither a cell"),
    (lambda text: text.replace(".subckt ppf_bias ", ".subckt ppf_bias_old "), "no subcircuit ppf_bias"),
    (lambda text: text.replace("ng=24 m=1 mm_ok=1", "ng=24 m=1 mm_ok={on}"), "mm_ok={on}, expected 0 or 1"),
])
def test_devices_that_cannot_be_placed_fail(change, message):
    with pytest.raises(MeasureError, match=re.escape(message)):
        placed(change(netlist()))


def test_switched_device_in_the_bench_fails():
    with pytest.raises(MeasureError, match="XRX in the bench: a rppd outside the netlist's blocks"):
        placed(bench="XRX a b 0 rppd w=1u l=2u\n.control\nxtra\n.endc\n")


def test_variant_with_no_device_on_fails():
    text = netlist()
    start, end = text.index(".subckt ppf_buffer"), text.index(".ends ppf_buffer")
    text = text[:start] + ".subckt ppf_buffer a b\nXC5 a b cparasitic C=1f\n" + text[end:]
    lines, blocks = placed(text)
    with pytest.raises(MeasureError, match="variant buffer leaves no device with its mismatch on"):
        split.variant_netlist(lines, blocks, "buffer")
