# ------------------------------------------------------------------
# test_mismatch_summary.py: table of the mismatch split
# ------------------------------------------------------------------

import csv
import re

import pytest

import mismatch_summary as summary
from datafile import MeasureError

SAMPLES = 3

# Worst three samples at 10 MHz and over the band, by variant
FIGURES = {
    "all":      ([52.78, 58.60, 61.00], [42.96, 44.10, 44.50]),
    "buffer":   ([60.16, 60.97, 59.80], [44.75, 44.80, 44.70]),
    "core":     ([58.18, 61.06, 55.00], [44.24, 44.80, 43.90]),
    "outstage": ([61.55, 61.55, 61.54], [44.87, 44.87, 44.87]),
    "bias":     ([61.55, 61.56, 61.55], [44.87, 44.87, 44.88]),
    "none":     ([61.55, 61.55, 61.55], [44.87, 44.87, 44.87]),
}


def rows(figures=FIGURES, samples=SAMPLES):
    found = [["irr_band", "tt", "44.89", "dB", "configured"]]
    for variant, (spot, band) in figures.items():
        for figure, values in (("irr_10m", spot), ("irr_min", band)):
            found += [[f"{figure}_{variant}", f"tt sample {sample + 1}", str(value), "dB", "configured"]
                      for sample, value in enumerate(values[:samples])]
    return found


def write(folder, table):
    with open(folder / "values.csv", "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["row", "where", "value", "unit", "netlist"])
        writer.writerows(table)
    return folder


def test_table_gives_worst_and_median_by_block(tmp_path, capsys):
    assert summary.main([str(write(tmp_path, rows())), "--samples", "3"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 11
    assert lines[0] == "Image rejection in dB, worse output port, 3 samples at tt"
    assert lines[1] == lines[3] == lines[10] and set(lines[1]) == {"=", " "}
    assert re.split(r"\s{2,}", lines[2]) == ["Mismatch on", "Samples", "10 MHz worst", "10 MHz median", "Band worst", "Band median"]
    assert lines[4].split() == ["Every", "block", "3", "52.78", "58.60", "42.96", "44.10"]
    assert lines[5].split() == ["Buffers", "3", "59.80", "60.16", "44.70", "44.75"]
    assert lines[6].split() == ["RCPF", "core", "3", "55.00", "58.18", "43.90", "44.24"]
    assert lines[9].split() == ["No", "block", "3", "61.55", "61.55", "44.87", "44.87"]


def test_missing_sample_fails(tmp_path, capsys):
    table = [row for row in rows() if not (row[0] == "irr_min_core" and row[1] == "tt sample 2")]
    assert summary.main([str(write(tmp_path, table)), "--samples", "3"]) == 1
    assert "irr_min_core has 2 samples of 3, 1 missing (first 2)" in capsys.readouterr().err


def test_fewer_samples_than_asked_fail(tmp_path, capsys):
    assert summary.main([str(write(tmp_path, rows())), "--samples", "4"]) == 1
    assert "has 3 samples of 4, 1 missing (first 4)" in capsys.readouterr().err


def test_more_samples_than_asked_fail(tmp_path):
    with pytest.raises(MeasureError, match="1 beyond 2"):
        summary.read_values(write(tmp_path, rows()) / "values.csv", 2)


def test_missing_variant_fails(tmp_path):
    figures = {variant: values for variant, values in FIGURES.items() if variant != "bias"}
    with pytest.raises(MeasureError, match="no values of irr_10m_bias"):
        summary.read_values(write(tmp_path, rows(figures)) / "values.csv", 3)


def test_repeated_sample_fails(tmp_path):
    table = rows() + [["irr_10m_all", "tt sample 1", "50.0", "dB", "configured"]]
    with pytest.raises(MeasureError, match="irr_10m_all has sample 1 twice"):
        summary.read_values(write(tmp_path, table) / "values.csv", 3)


def test_row_away_from_the_samples_fails(tmp_path):
    table = rows() + [["irr_10m_all", "slow_cold", "50.0", "dB", "configured"]]
    with pytest.raises(MeasureError, match="not a sample at tt: 'slow_cold'"):
        summary.read_values(write(tmp_path, table) / "values.csv", 3)


def test_unread_value_fails(tmp_path):
    table = rows() + [["irr_10m_all", "tt sample 4", "", "dB", "configured"]]
    with pytest.raises(MeasureError, match="holds no number"):
        summary.read_values(write(tmp_path, table) / "values.csv", 4)


def test_spread_with_every_block_off_fails(tmp_path, capsys):
    figures = dict(FIGURES, none=([61.55, 61.56, 61.55], FIGURES["none"][1]))
    assert summary.main([str(write(tmp_path, rows(figures))), "--samples", "3"]) == 1
    assert "irr_10m_none takes 2 values" in capsys.readouterr().err


def test_missing_run_fails(tmp_path, capsys):
    assert summary.main([str(tmp_path), "--samples", "3"]) == 1
    assert "values.csv: file not found" in capsys.readouterr().err
