# ------------------------------------------------------------------
# test_datafile.py: wrdata tables and the error form
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import datafile
from datafile import MeasureError

ROOT = Path(__file__).resolve().parents[1]

CASES   = ROOT / "tests" / "cases"
HEADER  = " frequency       out_i           out_i           out_q           out_q\n"
ROW     = " 1.00000000e+06  7.16956800e-01 -4.50477243e-01  1.00000000e+00  0.00000000e+00\n"
SCRIPTS = ("superposition", "noise_referral", "thd", "function_irr", "settling", "powerdown")


def write(tmp_path, text):
    path = tmp_path / "table.dat"
    path.write_text(text)
    return path


def test_complex_columns(tmp_path):
    path = write(tmp_path, HEADER + ROW + ROW.replace("1.00000000e+06", "2.00000000e+06"))
    table = datafile.read_table(path)
    assert table.real("frequency")[1] == 2e6
    assert table.complex("out_i")[0] == pytest.approx(0.7169568 - 0.450477243j)
    assert table.complex("out_q")[0] == 1.0


def test_round_trip(tmp_path):
    values = np.array([1 + 2j, -3e-9 + 4e5j])
    datafile.write_table(tmp_path / "a.dat", "frequency", [1e6, 2e6], [("out_i", values), ("level", [0.5, 0.25])])
    table = datafile.read_table(tmp_path / "a.dat")
    assert np.allclose(table.complex("out_i"), values, rtol=1e-8)
    assert np.allclose(table.real("level"), [0.5, 0.25])


def test_ngspice_case_reads():
    table = datafile.read_table(CASES / "one_stage" / "ac_port1.dat")
    assert table.real("frequency")[0] == 1e6
    assert len(table.complex("out_q")) == len(table)


@pytest.mark.parametrize("text, message", [
    ("", "file is empty"),
    (ROW + ROW, "not a header"),
    (HEADER + ROW + ROW.replace("7.16956800e-01", "7.1695x800e-01"), "line 3 holds a non-numeric field"),
    (HEADER + ROW + ROW.replace("0.00000000e+00", ""), "line 3 has 4 fields, the header names 5"),
    (HEADER + ROW + ROW.replace("1.00000000e+00", "nan"), "line 3 holds a value that is not finite"),
    (HEADER + ROW + ROW.replace("1.00000000e+00", "inf"), "line 3 holds a value that is not finite"),
    (HEADER + ROW, "1 data rows, at least 2 needed"),
])
def test_garbled_table_fails(tmp_path, text, message):
    with pytest.raises(MeasureError, match=message):
        datafile.read_table(write(tmp_path, text))


def test_names_checked(tmp_path):
    table = datafile.read_table(write(tmp_path, HEADER + ROW + ROW))
    with pytest.raises(MeasureError, match="no column named out_x"):
        table.complex("out_x")
    with pytest.raises(MeasureError, match="not a complex vector"):
        table.complex("frequency")
    with pytest.raises(MeasureError, match="expected one real column"):
        table.real("out_i")


def test_falling_scale_fails(tmp_path):
    table = datafile.read_table(write(tmp_path, HEADER + ROW + ROW))
    with pytest.raises(MeasureError, match="not strictly increasing"):
        datafile.increasing_scale(table, "frequency")


def test_unfinished_figure_never_printed(capsys):
    with pytest.raises(MeasureError, match="irr_db could not be computed"):
        datafile.print_figures([("gain_db", 1.0), ("irr_db", float("inf"))])
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("script", SCRIPTS)
def test_missing_run_folder(tmp_path, script):
    done = subprocess.run([sys.executable, str(ROOT / "measure" / f"{script}.py"), str(tmp_path / "absent")],
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert done.stdout == ""
    assert done.stderr.startswith("error: run folder") and done.stderr.count("\n") == 1


@pytest.mark.parametrize("script", SCRIPTS)
def test_usage_error_is_one_line(script):
    done = subprocess.run([sys.executable, str(ROOT / "measure" / f"{script}.py")],
                          capture_output=True, text=True, check=False)
    assert done.returncode != 0
    assert done.stderr.startswith("error: ") and done.stderr.count("\n") == 1
