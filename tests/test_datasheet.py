# ==========================================================================
# test_datasheet.py  datasheet from a fake signoff run
# ==========================================================================

import json
import math
import os
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import pytest

from sulvo.documents.datasheet import DatasheetError, commit_of, main, read_report, read_tunes, tuning_figure

from conftest import CASES, ROOT

FIXTURE = CASES / "datasheet_run"
COMMIT  = "abc1234"
LABEL   = f"adc_clock_sky130_fixture (signoff 0.0-test, verdict OPEN, commit {COMMIT})"
CORNERS = ["tt_27", "ss_m40", "ff_125"]

SECTIONS = ["## 1. Design", "## 2. Ports", "## 3. Corners", "## 4. Specification", "## 5. Tuning curve",
            "## 6. Run"]

VALUES = {
    "range_low":       {"tt_27": "60", "ss_m40": "0", "ff_125": "90"},
    "range_high":      {"tt_27": "380", "ss_m40": "312", "ff_125": "570"},
    "monotonic":       {"tt_27": "0", "ss_m40": "0", "ff_125": "0"},
    "kvco_ratio":      {"tt_27": "2", "ss_m40": "3", "ff_125": "2.5"},
    "supply_current":  {"tt_27": "300", "ss_m40": "200", "ff_125": "400"},
    "mismatch":        {"tt_27": "0.01"},
    "extraction_drop": {"tt_27": "5 (schematic)"},
}


def arguments(run, out, commit=COMMIT):
    words = ["--kit", "sky130", "--run", str(run), "--out", str(out)]
    return words + ["--commit", commit] if commit else words


def section(text, heading):
    start = text.index(heading + "\n")
    following = [text.index(other + "\n") for other in SECTIONS if text.find(other + "\n") > start]
    return text[start:min(following, default=len(text))]


def tables(text):
    """Each markdown table of the text as its list of rows of cells, the ruler left out."""
    found, current = [], None
    for line in text.splitlines():
        if line.startswith("|"):
            if current is None:
                current = []
                found.append(current)
            current.append([cell.strip() for cell in line.strip()[1:-1].split("|")])
        else:
            current = None
    return [[row for index, row in enumerate(table) if index != 1] for table in found]


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(FIXTURE, folder)
    return folder


@pytest.fixture(scope="module")
def sheet(tmp_path_factory):
    out = tmp_path_factory.mktemp("doc") / "datasheet-sky130.md"
    assert main(arguments(FIXTURE, out)) == 0
    return out.read_text(), (out.parent / "datasheet-sky130-tuning.svg").read_bytes()


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# --------------------------------------------------------------------------
# good run
# --------------------------------------------------------------------------
def test_first_lines_say_generated(sheet):
    lines = sheet[0].splitlines()
    assert "generated" in lines[0] and "must not be edited by hand" in lines[0]
    assert f"python3 -m sulvo.documents.datasheet --kit sky130 --run {FIXTURE} --out" in lines[1]
    assert f"--commit {COMMIT}" in lines[1]


def test_sections_in_order(sheet):
    headings = [line for line in sheet[0].splitlines() if line.startswith("## ")]
    assert headings == SECTIONS


def test_every_table_is_introduced(sheet):
    lines = sheet[0].splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.startswith("|") and not lines[index - 1].startswith("|")]
    assert len(starts) == 6
    for start in starts:
        assert lines[start - 1] == ""
        assert lines[start - 2].endswith(".") and not lines[start - 2].startswith(("|", "#"))


def test_ports(sheet):
    ports = tables(section(sheet[0], "## 2. Ports"))[0]
    assert [row[0] for row in ports] == ["Port", "VDD", "VSS", "VSUB", "VCTRL", "OUT"]
    assert "1.8 V" in ports[1][2]
    assert "0.18 V to 1.62 V" in ports[4][2]


def test_corners(sheet):
    corners = tables(section(sheet[0], "## 3. Corners"))[0]
    assert corners[1:] == [["tt_27", "tt", "27 C", "1.8 V", "nominal", "yes"],
                           ["ss_m40", "ss", "-40 C", "1.8 V", "high", "yes"],
                           ["ff_125", "ff", "125 C", "1.8 V", "low", "yes"]]


def test_specification_rows(sheet):
    table = tables(section(sheet[0], "## 4. Specification"))[0]
    source = tables((FIXTURE / "spec" / "table.md").read_text())[0]
    assert table[0] == source[0]
    assert len(table) == len(source)
    for shown, given in zip(table[1:], source[1:]):
        if given[2]:
            assert shown == given
        else:
            assert shown[:2] == given[:2] and shown[3] == given[3] and shown[7] == given[7]
            assert shown[2] == "not measured"
            assert shown[4:7] == ["", "", ""]


def test_every_value_at_every_corner(sheet):
    table = tables(section(sheet[0], "## 4. Specification"))[1]
    assert table[0] == ["Row", "Unit", *CORNERS]
    assert [row[0] for row in table[1:]] == list(VALUES)
    for row in table[1:]:
        for corner, cell in zip(CORNERS, row[2:]):
            assert cell == VALUES[row[0]].get(corner, "not measured"), (row[0], corner)


def test_figures_name_the_run(sheet):
    text, svg = sheet
    for heading in ("## 4. Specification", "## 5. Tuning curve"):
        assert LABEL in section(text, heading)
    facts = dict(tables(section(text, "## 6. Run"))[0][1:])
    assert facts["Configuration"] == "adc_clock_sky130_fixture"
    assert facts["Signoff version"] == "0.0-test"
    assert facts["Verdict"] == "OPEN"
    assert facts["Commit"] == COMMIT
    assert facts["Checks not run"] == "faults"
    words = "".join(ElementTree.fromstring(svg).itertext())
    assert f"run adc_clock_sky130_fixture, signoff 0.0-test, verdict OPEN, commit {COMMIT}" in words


def test_plot_is_linked(sheet):
    assert "](datasheet-sky130-tuning.svg)" in section(sheet[0], "## 5. Tuning curve")


def test_plot_curves():
    report = read_report(FIXTURE)
    curves = read_tunes(FIXTURE, report.corners, 1.8)
    axes = tuning_figure(curves, 1.8, "title", "credit").axes[0]
    lines = {line.get_label(): line for line in axes.lines}
    assert set(lines) == {"50 MHz floor", *CORNERS}
    for corner in CORNERS:
        vctrl, frequency = curves[corner]
        assert len(vctrl) == 33
        assert list(lines[corner].get_xdata()) == vctrl
        shown = list(lines[corner].get_ydata())
        for given, plotted in zip(frequency, shown):
            assert math.isnan(plotted) if given == 0 else plotted == given
    assert sum(math.isnan(value) for value in lines["ss_m40"].get_ydata()) == 3
    band = axes.patches[0]
    assert (band.get_y(), band.get_height()) == (100, 200)
    assert band.get_label() == "Kvco band, 100 to 300 MHz"


def test_same_bytes_twice(tmp_path):
    out = tmp_path / "doc" / "datasheet-sky130.md"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "sulvo.documents.datasheet", *arguments(FIXTURE, out)]
    results = []
    for _ in range(2):
        subprocess.run(command, check=True, env=environment, capture_output=True)
        results.append((out.read_bytes(), (tmp_path / "doc" / "datasheet-sky130-tuning.svg").read_bytes()))
    assert results[0] == results[1]


def test_no_tune_bench(run, tmp_path):
    shutil.rmtree(run / "spec" / "tune")
    out = tmp_path / "doc" / "datasheet-sky130.md"
    assert main(arguments(run, out)) == 0
    text = out.read_text()
    assert "did not run" in section(text, "## 5. Tuning curve")
    assert [row[5] for row in tables(section(text, "## 3. Corners"))[0][1:]] == ["no", "no", "no"]
    assert (tmp_path / "doc" / "datasheet-sky130-tuning.svg").is_file()


def test_no_value_measured(run, tmp_path):
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    out = tmp_path / "doc" / "datasheet-sky130.md"
    assert main(arguments(run, out)) == 0
    specification = section(out.read_text(), "## 4. Specification")
    assert len(tables(specification)) == 1
    assert "No row was measured at any corner" in specification


def test_grid_end_just_inside(run, tmp_path):
    rewrite(run / "spec" / "tune" / "tt_27" / "tune.csv", "0.180,60", "0.1809,60")
    rewrite(run / "spec" / "tune" / "ff_125" / "tune.csv", "1.620,570", "1.6209,570")
    assert main(arguments(run, tmp_path / "doc" / "datasheet-sky130.md")) == 0


# --------------------------------------------------------------------------
# commit
# --------------------------------------------------------------------------
def test_commit_of_project(tmp_path):
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], check=True,
                          capture_output=True, text=True).stdout.strip()
    out = tmp_path / "doc" / "datasheet-sky130.md"
    assert main(arguments(FIXTURE, out, commit=None)) == 0
    facts = dict(tables(section(out.read_text(), "## 6. Run"))[0][1:])
    assert facts["Commit"] in (head, f"{head}+uncommitted changes")


def test_commit_of_work_tree(tmp_path):
    def git(*words):
        return subprocess.run(["git", "-C", str(tmp_path), "-c", "user.name=test", "-c", "user.email=test@invalid",
                               *words], check=True, capture_output=True, text=True).stdout.strip()

    git("init", "-q")
    (tmp_path / "tracked").write_text("one\n")
    git("add", "tracked")
    git("commit", "-q", "-m", "first")
    head = git("rev-parse", "--short", "HEAD")
    assert commit_of(tmp_path) == head
    (tmp_path / "untracked").write_text("one\n")
    assert commit_of(tmp_path) == head
    (tmp_path / "tracked").write_text("two\n")
    assert commit_of(tmp_path) == f"{head}+uncommitted changes"


def test_commit_outside_git(tmp_path):
    with pytest.raises(DatasheetError):
        commit_of(tmp_path)


# --------------------------------------------------------------------------
# bad runs
# --------------------------------------------------------------------------
def edit_report(change):
    def edit(run):
        path = run / "report.json"
        report = json.loads(path.read_text())
        change(report)
        path.write_text(json.dumps(report))
    return edit


def set_corners(text):
    def change(report):
        report["checks"]["spec"]["items"][1]["text"] = text
    return change


def replace(parts, old, new):
    return lambda run: rewrite(run.joinpath(*parts), old, new)


def delete(parts):
    return lambda run: run.joinpath(*parts).unlink()


def keep(parts, count):
    def change(run):
        path = run.joinpath(*parts)
        path.write_text("".join(path.read_text().splitlines(keepends=True)[:count]))
    return change


def append(parts, line):
    def change(run):
        path = run.joinpath(*parts)
        path.write_text(path.read_text() + line + "\n")
    return change


def extra_tune_corner(run):
    shutil.copytree(run / "spec" / "tune" / "tt_27", run / "spec" / "tune" / "tt_125")


REPORT = ("report.json",)
TABLE  = ("spec", "table.md")
VALUE  = ("spec", "values.csv")
TUNE   = ("spec", "tune", "tt_27", "tune.csv")
MEASURED = "| at least -0.5, at most 0.5 |  |"

BAD_RUNS = [
    # run folder and report.json
    ("no run folder",          shutil.rmtree,                                           "no such run folder"),
    ("no report",              delete(REPORT),                                          "report.json: missing"),
    ("report not json",        lambda run: run.joinpath(*REPORT).write_text("{ garbled"), "report.json: garbled"),
    ("report no verdict",      edit_report(lambda report: report.pop("verdict")),       "verdict"),
    ("report no corners",      edit_report(lambda report: report["checks"]["spec"]["items"].pop(1)), "corners"),
    ("report odd corner",      edit_report(set_corners("tt_27, slow_hot")),             "slow_hot"),
    ("report corner twice",    edit_report(set_corners("tt_27, ss_m40, tt_27")),        "twice"),
    ("report other kit",       edit_report(lambda report: report.update(name="adc_clock_sg13g2_x")), "not a sky130"),

    # table.md
    ("no table",               delete(TABLE),                                           "table.md: missing"),
    ("table not text",         lambda run: run.joinpath(*TABLE).write_bytes(b"\xff\xfe"), "UTF-8"),
    ("table header",           replace(TABLE, "| Greatest |", "| Largest |"),           "header"),
    ("table no ruler",         replace(TABLE, "|---|---|---|---|---|---|---|---|\n", ""), "ruler"),
    ("table short row",        replace(TABLE, "| 90.00 | met |", "| met |"),            "8 cells"),
    ("table worst garbled",    replace(TABLE, "| 90.00 | MHz |", "| ninety | MHz |"),   "ninety"),
    ("table worst nan",        replace(TABLE, "| 90.00 | MHz |", "| nan | MHz |"),      "'nan'"),
    ("table least garbled",    replace(TABLE, "| 312.00 | 570.00 |", "| low | 570.00 |"), "'low'"),
    ("table no rows",          keep(TABLE, 2),                                          "no row"),
    ("table number unmeasured", replace(TABLE, MEASURED, MEASURED.replace("|  |", "| 0.2 |")), "beside the worst"),
    ("table range no worst",   replace(TABLE, "|  | um2 |  |  |", "|  | um2 |  | 5000 |"), "no worst"),

    # values.csv
    ("no values",              delete(VALUE),                                           "values.csv: missing"),
    ("values empty",           lambda run: run.joinpath(*VALUE).write_text(""),         "header"),
    ("values header",          replace(VALUE, "row,where,", "row,corner,"),             "header"),
    ("values garbled number",  replace(VALUE, "range_low,tt_27,60,", "range_low,tt_27,sixty,"), "sixty"),
    ("values nan",             replace(VALUE, "range_low,tt_27,60,", "range_low,tt_27,nan,"), "'nan'"),
    ("values short line",      replace(VALUE, "mismatch,tt_27,0.01,,", "mismatch,tt_27,0.01,"), "4 fields"),
    ("values no netlist",      replace(VALUE, "mismatch,tt_27,0.01,,layout", "mismatch,tt_27,0.01,,"), "netlist"),
    ("values repeated",        append(VALUE, "range_low,tt_27,70,MHz,layout"),          "repeats"),
    ("values unit changes",    replace(VALUE, "range_low,ff_125,90,MHz", "range_low,ff_125,90,kHz"), "kHz"),
    ("values corner not run",  replace(VALUE, "range_low,ff_125", "range_low,tt_125"),  "'tt_125' is not a corner"),

    # tune.csv
    ("tune missing",           delete(TUNE),                                            "tune.csv: missing"),
    ("tune header",            replace(TUNE, "vctrl_v,f_mhz", "vctrl,f"),               "header"),
    ("tune garbled line",      replace(TUNE, "0.225,70", "0.225;70"),                   "0.225;70"),
    ("tune blank line",        replace(TUNE, "0.225,70\n", "\n"),                       "line 3"),
    ("tune three fields",      replace(TUNE, "0.225,70", "0.225,70,1"),                 "0.225,70,1"),
    ("tune nan",               replace(TUNE, "0.225,70", "0.225,nan"),                  "0.225,nan"),
    ("tune negative",          replace(TUNE, "0.225,70", "0.225,-70"),                  "negative"),
    ("tune 32 points",         keep(TUNE, 33),                                          "32 points"),
    ("tune 34 points",         append(TUNE, "1.665,390"),                               "34 points"),
    ("tune grid low end",      replace(TUNE, "0.180,60", "0.1811,60"),                  "0.1811"),
    ("tune grid high end",     replace(TUNE, "1.620,380", "1.6189,380"),                "1.6189"),
    ("tune not rising",        replace(TUNE, "0.225,70\n0.270,80", "0.270,80\n0.225,70"), "does not rise"),
    ("tune corner not run",    extra_tune_corner,                                       "'tt_125' is not a corner"),
]


@pytest.mark.parametrize("change, reason", [case[1:] for case in BAD_RUNS], ids=[case[0] for case in BAD_RUNS])
def test_bad_run(change, reason, run, tmp_path, capsys):
    change(run)
    doc = tmp_path / "doc"
    assert main(arguments(run, doc / "datasheet-sky130.md")) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    lines = captured.err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("datasheet: ")
    assert reason in lines[0]
    assert not doc.exists()


def test_bad_run_leaves_old_files(run, tmp_path, capsys):
    doc = tmp_path / "doc"
    doc.mkdir()
    (doc / "datasheet-sky130.md").write_text("old\n")
    delete(TUNE)(run)
    assert main(arguments(run, doc / "datasheet-sky130.md")) == 1
    assert (doc / "datasheet-sky130.md").read_text() == "old\n"
    assert sorted(path.name for path in doc.iterdir()) == ["datasheet-sky130.md"]
    assert len(capsys.readouterr().err.splitlines()) == 1


@pytest.mark.parametrize("words", [
    ["--kit", "nokit", "--run", str(FIXTURE)],
    ["--kit", "sky130"],
    ["--kit", "sky130", "--run", str(FIXTURE), "--commit", ""],
])
def test_bad_arguments(words, tmp_path, capsys):
    assert main([*words, "--out", str(tmp_path / "doc" / "datasheet-sky130.md")]) == 2
    lines = capsys.readouterr().err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("datasheet: ")
    assert list(tmp_path.iterdir()) == []


def test_layout_row_stands_apart_from_the_corners(run, tmp_path):
    with open(run / "spec" / "values.csv", "a") as values:
        values.write("area,the bounding box of adc_clock,900,um2,layout\n")
    out = tmp_path / "doc" / "datasheet-sky130.md"
    assert main(arguments(run, out)) == 0
    found = tables(section(out.read_text(), "## 4. Specification"))
    assert ["area", "um2", "900"] in found[-1]
    assert all(row[0] != "area" for row in found[1])


# --------------------------------------------------------------------------
# long corner lists and samples rows
# --------------------------------------------------------------------------
def test_long_corner_list_is_completed_from_the_values(tmp_path):
    from sulvo.documents.datasheet import DatasheetError, listed_corners
    (tmp_path / "spec").mkdir()
    values = tmp_path / "spec" / "values.csv"
    names = ["tt_m40", "tt_27", "tt_125", "ss_m40", "ss_27", "ss_125", "ff_m40"]
    values.write_text("row,where,value,unit,netlist\n" + "".join(f"pushing,{name},0.1,,layout\n" for name in names)
                      + "mismatch_point,tt_27 sample 1,200,MHz,layout\n")
    assert listed_corners(tmp_path, "tt_m40, tt_27, tt_125, ss_m40, ss_27 and 2 more", "report") == names
    assert listed_corners(tmp_path, "tt_m40, tt_27", "report") == ["tt_m40", "tt_27"]
    for text in ("tt_m40, tt_27, tt_125, ss_m40, ss_27 and 3 more", "tt_27, tt_m40, tt_125, ss_m40, ss_27 and 2 more"):
        with pytest.raises(DatasheetError):
            listed_corners(tmp_path, text, "report")


def test_samples_rows_become_a_range(tmp_path):
    from sulvo.documents.datasheet import read_values, value_text
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "mismatch,\"tt_27, sigma/mean of 40 samples\",0.02,,layout\n"
        "mismatch_point,tt_27 sample 2,200.2,MHz,layout\n"
        "mismatch_point,tt_27 sample 1,199.9,MHz,layout\n")
    values, units = read_values(tmp_path, ["tt_27"])
    assert values["mismatch", "tt_27"] == (0.02, "layout")
    assert values["mismatch_point", "tt_27"] == ((199.9, 200.2), "layout")
    assert value_text(*values["mismatch_point", "tt_27"]) == "199.9 to 200.2"
