# ------------------------------------------------------------------
# test_noise_contributors.py: noise by device and block
# ------------------------------------------------------------------

import math
import shutil
from pathlib import Path

import pytest

import noise_contributors
from datafile import MeasureError
from measured import run_main

ROOT = Path(__file__).resolve().parents[1]

CASE = ROOT / "tests" / "cases" / "one_stage"

# One RCPF section with R = 3.2 kohm at its pole, driven by an ideal
# EMF. Only r0 and r180 reach v(o0,o180), each with sqrt(4kTR) = 7.28
# nV/rtHz once referred to the port, at every frequency.
EACH  = 1e9 * math.sqrt(4 * 1.380649e-23 * 300.15 * 3.2e3)
TOTAL = math.sqrt(2) * EACH


def load(folder=CASE):
    return noise_contributors.read_raw(folder / "noise_contrib.raw")


def copy_case(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(CASE, folder)
    return folder


def test_resistor_section():
    names, values = load()
    for frequency in noise_contributors.SPOTS:
        devices, total = noise_contributors.contributors(names, values, frequency)
        found = dict(devices)
        assert sorted(found) == ["onoise_r0", "onoise_r180", "onoise_r270", "onoise_r90"]
        assert found["onoise_r0"] == pytest.approx(EACH, rel=1e-3)
        assert found["onoise_r180"] == pytest.approx(EACH, rel=1e-3)
        assert found["onoise_r90"] == 0
        assert found["onoise_r270"] == 0
        assert total == pytest.approx(TOTAL, rel=1e-3)


def test_figures(capsys):
    code, figures, _ = run_main(noise_contributors.main, capsys, CASE)
    assert code == 0
    assert figures == {"noise_total_10m_nv": pytest.approx(TOTAL, rel=1e-3),
                       "noise_total_20m_nv": pytest.approx(TOTAL, rel=1e-3)}


def test_table():
    names, values = load()
    devices, total = noise_contributors.contributors(names, values, 10e6)
    table = noise_contributors.rst_table(devices, total, 10e6, 1)
    rows = [line.strip() for line in table.splitlines() if line.strip().startswith(("* -", "- "))]
    assert rows == ["* - Block or device", "- nV/rtHz", "* - bench, whole", "- 10.3",
                    "* - r0", "- 7.3", "* - Total", "- 10.3"]


def test_totals_and_parts():
    names = ["frequency", "inoise_spectrum",
             "onoise_n.xdut.xout_i.xm1.nsg13_lv_nmos", "onoise_n.xdut.xout_i.xm1.nsg13_lv_nmos_flicker",
             "onoise_n.xdut.xout_i.xm1.nsg13_lv_nmos_idid",
             "onoise_n.xdut.xrcpf.x1.nr1", "onoise_n.xdut.xrcpf.x1.nr1_body thermal noise",
             "onoise_n.xdut.xrcpf.x10.nr1", "onoise_r.xdut.xbuf_i.xcp.r1", "onoise_r.xdut.xbuf_i.xcp.r1_thermal",
             "onoise_spectrum"]
    totals = noise_contributors.device_totals(names)
    assert totals == ["onoise_n.xdut.xout_i.xm1.nsg13_lv_nmos", "onoise_n.xdut.xrcpf.x1.nr1",
                      "onoise_n.xdut.xrcpf.x10.nr1", "onoise_r.xdut.xbuf_i.xcp.r1"]
    assert [noise_contributors.block_of(name) for name in totals] == ["outstage", "rcpf", "rcpf", "buffer_i"]
    assert noise_contributors.device_label(totals[0]) == "xout_i.xm1"


@pytest.mark.parametrize("larger", [0, 1])
def test_block_sum_in_both_orders(larger):
    values = [3.0, 4.0] if larger else [4.0, 3.0]
    devices = [("onoise_n.xdut.xout_i.xm3.nsg13_lv_nmos", values[0]),
               ("onoise_n.xdut.xout_i.xm4.nsg13_lv_nmos", values[1]),
               ("onoise_n.xdut.xrcpf.x1.nr1", 2.0)]
    sums = noise_contributors.block_sums(devices)
    assert sums == {"outstage": pytest.approx(5.0), "rcpf": pytest.approx(2.0)}


def replace_value(folder, old, new):
    path = folder / "noise_contrib.raw"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_totals_that_miss_the_output_fail(tmp_path, capsys):
    folder = copy_case(tmp_path)
    # r0 at 10 MHz doubled: the devices no longer add up to onoise
    replace_value(folder, "\t5.149922894416952e-09\n", "\t1.029984578715468e-08\n")
    code, _, error = run_main(noise_contributors.main, capsys, folder)
    assert code == 1
    assert "sum to" in error


def test_missing_file(tmp_path, capsys):
    folder = copy_case(tmp_path)
    (folder / "noise_contrib.raw").unlink()
    code, _, error = run_main(noise_contributors.main, capsys, folder)
    assert code == 1
    assert "not found" in error


def test_truncated_values(tmp_path, capsys):
    folder = copy_case(tmp_path)
    path = folder / "noise_contrib.raw"
    path.write_text("\n".join(path.read_text().splitlines()[:-3]) + "\n")
    code, _, error = run_main(noise_contributors.main, capsys, folder)
    assert code == 1
    assert "values, expected" in error


def test_garbled_value(tmp_path, capsys):
    folder = copy_case(tmp_path)
    replace_value(folder, "\t7.283090802460159e-09", "\t7.28309O802460159e-09")
    code, _, error = run_main(noise_contributors.main, capsys, folder)
    assert code == 1
    assert "not a number" in error


def test_missing_spot():
    names, values = load()
    with pytest.raises(MeasureError, match="no noise point"):
        noise_contributors.contributors(names, values, 14e6)


# ------------------------------------------------------------------
# Band 2: the table at 20 MHz
# ------------------------------------------------------------------

@pytest.mark.parametrize("band, spot", [("1", "10"), ("2", "20")])
def test_table_at_band_spot(capsys, band, spot):
    code = noise_contributors.main([str(ROOT / "tests" / "cases" / "one_stage_20m"), "--table", "1", "--band", band])
    out = capsys.readouterr().out
    assert code == 0
    assert out.startswith(f"Noise at {spot} MHz referred to the driven port")
    assert "   * - Total\n     - 10.3\n" in out


# The 20 MHz section's devices give 6.51 and 5.15 nV/rtHz at the output,
# and both refer to 7.28 nV/rtHz each
def test_band2_case_figures(capsys):
    code, figures, _ = run_main(noise_contributors.main, capsys, ROOT / "tests" / "cases" / "one_stage_20m")
    assert code == 0
    assert figures == {"noise_total_10m_nv": pytest.approx(TOTAL, rel=1e-3),
                       "noise_total_20m_nv": pytest.approx(TOTAL, rel=1e-3)}
    names, values = load(ROOT / "tests" / "cases" / "one_stage_20m")
    for frequency in noise_contributors.SPOTS:
        devices, _ = noise_contributors.contributors(names, values, frequency)
        assert dict(devices)["onoise_r0"] == pytest.approx(EACH, rel=1e-3)
