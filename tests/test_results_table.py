# ------------------------------------------------------------------
# test_results_table.py: results table of sign-off runs
# ------------------------------------------------------------------

import shutil
import sys
from pathlib import Path

import pytest

from datafile import MeasureError

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import results_table  # noqa: E402
from datasheet_tables import load_config  # noqa: E402

# Typed from the README's results table, with the 30 mismatch samples
# of an ac run at tt. Rows that table does not give are left out.
FULL_RUN = ROOT / "tests" / "cases" / "signoff_run"
CONFIG   = "signoff/polyphase.toml"
SPECS    = {spec["name"]: spec for spec in load_config(CONFIG)["specs"]}
KNOWN    = [label for _, label, _ in results_table.ROWS]
BAND2    = ("irr_band2", "irr_mismatch2", "gain2_low", "gain2_high", "thd2", "noise2", "function2")


def limits(spec):
    return ", ".join(f"at {word} {spec[key]:.7g}" for word, key in (("least", "min"), ("most", "max")) if key in spec)


def margin(spec, value):
    return min(sign * (value - spec[key]) for sign, key in ((1, "min"), (-1, "max")) if key in spec)


# A run folder as signoff writes it, from (row, [(where, value)], status)
def write_run(folder, rows, specs=SPECS):
    folder.mkdir(parents=True, exist_ok=True)
    values = ["row,where,value,unit,netlist"]
    table = ["| " + " | ".join(results_table.HEADER) + " |", "|---" * 8 + "|"]
    for name, figures, status in rows:
        spec = specs[name]
        unit = spec.get("unit", "")
        values += [f"{name},{where},{value},{unit},schematic" for where, value in figures]
        found = ["", unit, "", "", ""]
        if figures:
            where, worst = min(figures, key=lambda pair: margin(spec, pair[1]))
            numbers = [value for _, value in figures]
            found = [f"{worst:.5g}", unit, where, f"{min(numbers):.5g}", f"{max(numbers):.5g}"]
        table.append("| " + " | ".join([spec.get("about", name), limits(spec), *found, status]) + " |")
    (folder / "values.csv").write_text("\n".join(values) + "\n")
    (folder / "table.md").write_text("\n".join(table) + "\n")
    return folder


def table(folders, config=CONFIG):
    return results_table.build(results_table.read_runs(folders, config))


def row_of(body, label):
    return next(line for line in body if line[0] == label)


def printed(capsys, argv):
    code = results_table.main(argv)
    out, err = capsys.readouterr()
    return code, out, err


# ------------------------------------------------------------------
# Order, corners and figures
# ------------------------------------------------------------------

def test_full_run_in_readme_order():
    header, body = table([FULL_RUN])
    assert header == ["Row", "Limit", *results_table.CORNERS, "Status"]
    assert [line[0] for line in body] == KNOWN
    assert row_of(body, "Image rejection, 7 to 14 MHz") == \
        ["Image rejection, 7 to 14 MHz", "at least 32 dB", "44.89", "44.91", "44.94", "44.85", "44.92",
         "met on the schematic"]


def test_figures_keep_the_readme_precision():
    _, body = table([FULL_RUN])
    assert row_of(body, "Image rejection at 10 MHz, worst of 30 mismatch samples")[2] == "53.63"
    assert row_of(body, "Image rejection of a 10 MHz tone from power-up")[2:7] == ["61.9", "45.8", "45.3", "46.2", "47.2"]
    assert row_of(body, "Phase of out_q against out_i (own row)")[1:3] == ["80 to 100 deg", "90"]
    assert row_of(body, "Core current at the operating point (own row)")[6] == "21.0"
    assert row_of(body, "Vbe/R kick current against the loop's (own row)")[2] == "0.0015"
    assert row_of(body, "Supply current with pd high (own row, judged at tt)")[2:4] == ["0.53", ""]


def test_known_row_without_figure_reads_not_run():
    _, body = table([FULL_RUN])
    assert row_of(body, "Phase of out_q against out_i from power-up (own row)")[-1] == "not run"


def test_runs_of_several_benches_merge(tmp_path):
    ac = write_run(tmp_path / "ac", [("irr_band", [("tt", 44.8925)], "met on the schematic")])
    thd = write_run(tmp_path / "thd", [("thd", [("tt", -54.6804)], "met on the schematic")])
    header, body = table([thd, ac])
    assert header == ["Row", "Limit", "tt", "Status"]
    assert [line[0] for line in body] == KNOWN
    assert row_of(body, "Image rejection, 7 to 14 MHz")[2] == "44.89"
    assert row_of(body, "THD at 400 mVppd, 10 MHz")[2] == "-54.7"
    assert row_of(body, "Bias start-up")[2:] == ["", "not run"]


def test_missing_corners_are_left_out(tmp_path):
    run = write_run(tmp_path / "run", [
        ("irr_band", [("tt", 44.89), ("fast_cold", 44.85)], "met on the schematic"),
        ("noise", [("tt", 27.2)], "met on the schematic"),
    ])
    header, body = table([run])
    assert header == ["Row", "Limit", "tt", "fast_cold", "Status"]
    assert row_of(body, "Input-referred noise at 10 MHz (.noise, single port)")[2:] == ["27.2", "", "met on the schematic"]


def test_unknown_row_is_appended_under_its_name(tmp_path):
    specs = dict(SPECS, ripple={"name": "ripple", "about": "Passband ripple", "max": 0.5, "unit": "dB"})
    config = tmp_path / "config.toml"
    config.write_text(f'include = ["{CONFIG}"]\n\n[[spec]]\nname = "ripple"\nabout = "Passband ripple"\n'
                      'figure = "ac.ripple_db"\nmax = 0.5\nunit = "dB"\n')
    run = write_run(tmp_path / "run", [
        ("ripple", [("tt", 0.48)], "met on the schematic"),
        ("irr_band", [("tt", 44.89)], "met on the schematic"),
    ], specs)
    _, body = table([run], config)
    assert [line[0] for line in body] == KNOWN + ["ripple"]
    assert body[-1] == ["ripple", "at most 0.5 dB", "0.48", "met on the schematic"]


# Band 2's benches run beside band 1's, as make results runs them, and
# their rows follow band 1's
def test_band2_rows(tmp_path):
    ac = write_run(tmp_path / "ac", [("irr_band", [("tt", 44.8925)], "met on the schematic")])
    ac2 = write_run(tmp_path / "ac2", [
        ("irr_band2", [("tt", 44.998)], "met on the schematic"),
        ("irr_mismatch2", [("tt sample 1", 58.31), ("tt sample 19", 54.2117), ("tt sample 30", 61.7)],
         "met on the schematic"),
        ("gain2_low", [("tt", 0.892857)], "met on the schematic"),
        ("gain2_high", [("tt", 1.41191)], "met on the schematic"),
    ])
    thd2 = write_run(tmp_path / "thd2", [("thd2", [("tt", -54.7534)], "met on the schematic")])
    noise2 = write_run(tmp_path / "noise2", [("noise2", [("tt", 25.8813)], "met on the schematic")])
    function2 = write_run(tmp_path / "function2", [("function2", [("tt", 64.7365)], "missed on the schematic")])
    header, body = table([ac, ac2, thd2, noise2, function2])
    assert header == ["Row", "Limit", "tt", "Status"]
    assert [line[0] for line in body] == KNOWN
    labels = [label for name, label, _ in results_table.ROWS if name in BAND2]
    assert KNOWN.index(labels[0]) > KNOWN.index("Image rejection, 7 to 14 MHz")
    assert [row_of(body, label)[1:] for label in labels] == [
        ["at least 32 dB", "45.00", "met on the schematic"],
        ["at least 28 dB", "54.21", "met on the schematic"],
        ["at least -3 dB", "0.89", "met on the schematic"],
        ["at most 3 dB", "1.41", "met on the schematic"],
        ["at most -45 dBc", "-54.8", "met on the schematic"],
        ["at most 40 nV/rtHz", "25.9", "met on the schematic"],
        ["at least 32 dB", "64.7", "missed on the schematic"],
    ]


def test_band2_rows_read_not_run_without_their_benches():
    _, body = table([FULL_RUN])
    for name, label, _ in results_table.ROWS:
        if name in BAND2:
            assert row_of(body, label)[-1] == "not run"


# ------------------------------------------------------------------
# Status is signoff's
# ------------------------------------------------------------------

def test_missed_row_reads_missed(tmp_path):
    run = write_run(tmp_path / "run", [
        ("startup", [("tt", 0.55), ("slow_cold", 2.4)], "missed on the schematic"),
        ("irr_band", [("tt", 44.89)], "met"),
    ])
    _, body = table([run])
    assert row_of(body, "Bias start-up")[2:] == ["0.55", "2.40", "missed on the schematic"]
    assert row_of(body, "Image rejection, 7 to 14 MHz")[-1] == "met"


def test_row_not_measured_keeps_signoff_status(tmp_path):
    run = write_run(tmp_path / "run", [
        ("function", [], "not measured"),
        ("irr_band", [("tt", 44.89)], "met on the schematic"),
    ])
    _, body = table([run])
    assert row_of(body, "Image rejection of a 10 MHz tone from power-up") == \
        ["Image rejection of a 10 MHz tone from power-up", "at least 32 dB", "", "not measured"]


# ------------------------------------------------------------------
# Broken runs fail and print no table
# ------------------------------------------------------------------

def broken_run(tmp_path, name, text):
    run = tmp_path / "run"
    shutil.copytree(FULL_RUN, run)
    if text is None:
        (run / name).unlink()
    else:
        (run / name).write_text(text)
    return run


def first_lines(count):
    return "".join((FULL_RUN / "table.md").read_text().splitlines(keepends=True)[:count])


BROKEN = {
    "values.csv missing":       ("values.csv", None),
    "table.md missing":         ("table.md", None),
    "values.csv empty":         ("values.csv", ""),
    "values.csv header only":   ("values.csv", "row,where,value,unit,netlist\n"),
    "values.csv bad header":    ("values.csv", "row;where;value\nirr_band;tt;44.89\n"),
    "values.csv not a number":  ("values.csv", "row,where,value,unit,netlist\nirr_band,tt,nan,dB,schematic\n"),
    "values.csv short line":    ("values.csv", "row,where,value,unit,netlist\nirr_band,tt\n"),
    "values.csv other figure":  ("values.csv", (FULL_RUN / "values.csv").read_text().replace("irr_band,fast_cold,44.85",
                                                                                            "irr_band,fast_cold,43.85")),
    "values.csv stray row":     ("values.csv", (FULL_RUN / "values.csv").read_text() + "rppd_noise,tt,1.0,,schematic\n"),
    "table.md empty":           ("table.md", ""),
    "table.md header only":     ("table.md", first_lines(2)),
    "table.md cut short":       ("table.md", first_lines(3)),
    "table.md bad header":      ("table.md", "| Row | Limit | Status |\n|---|---|---|\n| irr_band | at least 32 | met |\n"),
    "table.md short row":       ("table.md", first_lines(3) + "| Bias start-up time after the supply ramp | at most 2 |\n"),
    "table.md no status":       ("table.md", first_lines(3).replace("met on the schematic", "")),
    "table.md unknown about":   ("table.md", first_lines(3).replace("worse output port", "better port")),
    "table.md worst not a number": ("table.md", first_lines(3).replace("44.85", "n/a")),
}


@pytest.mark.parametrize("case", BROKEN)
def test_broken_run_fails(tmp_path, case):
    run = broken_run(tmp_path, *BROKEN[case])
    with pytest.raises(MeasureError):
        table([run])


@pytest.mark.parametrize("case", ["values.csv missing", "table.md short row"])
def test_broken_run_prints_no_table(tmp_path, capsys, case):
    run = broken_run(tmp_path, *BROKEN[case])
    code, out, err = printed(capsys, [str(run)])
    assert code == 1
    assert out == ""
    assert err.startswith("error: ")


def test_missing_folder_fails(tmp_path, capsys):
    code, out, _ = printed(capsys, [str(FULL_RUN), str(tmp_path / "absent")])
    assert (code, out) == (1, "")


def test_no_folder_fails(capsys):
    code, out, _ = printed(capsys, [])
    assert (code, out) == (1, "")


def test_row_in_two_runs_fails(tmp_path):
    first = write_run(tmp_path / "first", [("irr_band", [("tt", 44.89)], "met")])
    second = write_run(tmp_path / "second", [("irr_band", [("tt", 44.90)], "met")])
    with pytest.raises(MeasureError):
        table([first, second])


# ------------------------------------------------------------------
# Terminal, Markdown and README
# ------------------------------------------------------------------

def test_plain_and_markdown_output(capsys):
    code, out, _ = printed(capsys, [str(FULL_RUN)])
    lines = out.splitlines()
    assert code == 0
    assert lines[0].split() == ["Row", "Limit", *results_table.CORNERS, "Status"]
    assert set(lines[1]) == {"-", " "}
    assert len(lines) == 2 + len(KNOWN)

    code, out, _ = printed(capsys, ["--markdown", str(FULL_RUN)])
    lines = out.splitlines()
    assert lines[0] == "| Row | Limit | tt | slow_cold | slow_hot | fast_cold | fast_hot | Status |"
    assert lines[1] == "|---" * 8 + "|"
    assert lines[2] == "| Image rejection, 7 to 14 MHz | at least 32 dB | 44.89 | 44.91 | 44.94 | 44.85 | 44.92 " \
                       "| met on the schematic |"


def test_readme_table_between_markers(tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text(f"## 2. Results\n\nBefore.\n\n{results_table.START}\n| old |\n{results_table.END}\n\nAfter.\n")
    code, _, _ = printed(capsys, ["--readme", str(readme), str(FULL_RUN)])
    text = readme.read_text()
    assert code == 0
    assert "| old |" not in text
    assert text.startswith("## 2. Results\n\nBefore.\n\n")
    assert text.endswith(f"{results_table.END}\n\nAfter.\n")
    assert "Generated by doc/results_table.py" in text
    assert "| Image rejection, 7 to 14 MHz | at least 32 dB | 44.89 |" in text

    again = readme.read_text()
    printed(capsys, ["--readme", str(readme), str(FULL_RUN)])
    assert readme.read_text() == again


def test_readme_band2_part_follows_band1(tmp_path, capsys):
    ac = write_run(tmp_path / "ac", [("irr_band", [("tt", 44.8925)], "met on the schematic")])
    ac2 = write_run(tmp_path / "ac2", [("irr_band2", [("tt", 44.998)], "met on the schematic")])
    readme = tmp_path / "README.md"
    readme.write_text(f"{results_table.START}\n{results_table.END}\n")
    code, _, _ = printed(capsys, ["--readme", str(readme), str(ac), str(ac2)])
    text = readme.read_text()
    assert code == 0
    first, second = text.split(results_table.BAND2_INTRO)
    assert "| Image rejection, 7 to 14 MHz | at least 32 dB | 44.89 |" in first
    assert "Band 2" not in first
    assert "| Band 2 image rejection, 14 to 28 MHz (own row) | at least 32 dB | 45.00 |" in second
    assert "7 to 14 MHz" not in second


def test_readme_without_markers_fails(tmp_path, capsys):
    readme = tmp_path / "README.md"
    readme.write_text("## 2. Results\n\n| old |\n")
    code, _, _ = printed(capsys, ["--readme", str(readme), str(FULL_RUN)])
    assert code == 1
    assert readme.read_text() == "## 2. Results\n\n| old |\n"


def test_project_readme_holds_the_markers():
    text = (ROOT / "README.md").read_text()
    assert text.count(results_table.START) == 1
    assert text.count(results_table.END) == 1
