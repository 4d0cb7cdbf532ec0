# ==========================================================================
# test_datasheet.py  datasheet from a fake signoff run
# ==========================================================================

import hashlib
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
OUTPUTS = CASES / "datasheet_output"
COMMIT  = "abc1234"
COMMAND = "signoff run signoff/adc_clock_sky130_fixture.toml --only lock,drc,lvs,spec"
LABEL   = f"adc_clock_sky130_fixture (`{COMMAND}`, signoff 0.0-test, verdict OPEN, commit {COMMIT})"
CORNERS = ["tt_27", "ss_m40", "ff_125"]

SECTIONS = ["## 1. Key figures", "## 2. Design", "## 3. Operating conditions", "## 4. Pins", "## 5. Clock output",
            "## 6. Corners", "## 7. Specification", "## 8. Tuning curve", "## 9. Layout", "## 10. Wire resistance", "## 11. Run"]

VALUES = {
    "range_low":       {"tt_27": "60", "ss_m40": "0", "ff_125": "90"},
    "range_high":      {"tt_27": "380", "ss_m40": "312", "ff_125": "570"},
    "monotonic":       {"tt_27": "0", "ss_m40": "0", "ff_125": "0"},
    "kvco_ratio":      {"tt_27": "2", "ss_m40": "3", "ff_125": "2.5"},
    "pushing":         {"tt_27": "0.1", "ss_m40": "-0.6", "ff_125": "0.3"},
    "supply_current":  {"tt_27": "300", "ss_m40": "200", "ff_125": "400"},
    "mismatch":        {"tt_27": "0.02"},
    "mismatch_point":  {"tt_27": "200"},
    "range_high_powerup":     {"tt_27": "380", "ss_m40": "312", "ff_125": "570"},
    "range_high_from_bottom": {"tt_27": "380", "ss_m40": "312", "ff_125": "570"},
    "extraction_drop": {"tt_27": "5 (schematic)"},
}


def write_gds(path):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell("adc_clock")
    cell.shapes(layout.layer(68, 20)).insert(db.Box(-14730, -15565, 44770, 31335))
    cell.shapes(layout.layer(69, 20)).insert(db.Box(7615, -11940, 7875, -4135))
    layout.write(str(path))


def prepare(folder):
    """A copy of the fixture run with a layout of its own, listed in the report as the run's."""
    shutil.copytree(FIXTURE, folder)
    shutil.copytree(OUTPUTS, folder.parent / "output")
    gds = folder.parent / "adc_clock.gds"
    write_gds(gds)
    report = json.loads((folder / "report.json").read_text())
    report["inputs"] = {"build/adc_clock/adc_clock.gds": hashlib.sha256(gds.read_bytes()).hexdigest()}
    (folder / "report.json").write_text(json.dumps(report, indent=4))
    return folder


def arguments(run, out, commit=COMMIT):
    words = ["--kit", "sky130", "--run", str(run), "--out", str(out), "--limits", str(run / "limits.toml"),
             "--pending", str(run / "pending"), "--lef", str(run / "adc_clock.lef"),
             "--gds", str(run.parent / "adc_clock.gds"), "--output", str(run.parent / "output"),
             "--rc", str(CASES / "rc_table.csv")]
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


def by_first(table):
    return {row[0]: row[1:] for row in table[1:]}


@pytest.fixture
def run(tmp_path):
    return prepare(tmp_path / "case" / "run")


@pytest.fixture(scope="module")
def good_run(tmp_path_factory):
    return prepare(tmp_path_factory.mktemp("case") / "run")


@pytest.fixture(scope="module")
def sheet(good_run, tmp_path_factory):
    out = tmp_path_factory.mktemp("doc") / "datasheet-sky130.md"
    assert main(arguments(good_run, out)) == 0
    return out.read_text(), (out.parent / "datasheet-sky130-tuning.svg").read_bytes()


def rewrite(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# --------------------------------------------------------------------------
# good run
# --------------------------------------------------------------------------
def test_first_lines_say_generated(sheet, good_run):
    lines = sheet[0].splitlines()
    assert "generated" in lines[0] and "must not be edited by hand" in lines[0]
    assert f"python3 -m sulvo.documents.datasheet --kit sky130 --run {good_run} --out" in lines[1]
    assert f"--commit {COMMIT}" in lines[1]


def test_sections_in_order(sheet):
    headings = [line for line in sheet[0].splitlines() if line.startswith("## ")]
    assert headings == SECTIONS


def test_begins_with_the_design(sheet):
    lines = sheet[0].splitlines()
    first = next(line for line in lines[3:] if line and not line.startswith("#"))
    assert first.startswith("`adc_clock` is a current-starved ring VCO of 13 stages")


def test_every_table_is_introduced(sheet):
    lines = sheet[0].splitlines()
    starts = [index for index, line in enumerate(lines)
              if line.startswith("|") and not lines[index - 1].startswith("|")]
    assert len(starts) == 12
    for start in starts:
        assert lines[start - 1] == ""
        assert lines[start - 2].endswith(".") and not lines[start - 2].startswith(("|", "#"))


def test_key_figures(sheet):
    figures = by_first(tables(section(sheet[0], "## 1. Key figures"))[0])
    assert figures["f at VCTRL = 0.1 VDD"][:2] == ["0 to 90", "MHz"]
    assert figures["f at VCTRL = 0.9 VDD"][:2] == ["312 to 570", "MHz"]
    # steps of 10, 8 and 15 MHz per 45 mV hold 200 MHz at tt_27, ss_m40 and ff_125
    assert figures["Kvco at 200 MHz"][0] == "222.22 at tt_27, 177.78 to 333.33 over the corners"
    assert figures["Kvco, median from 100 to 300 MHz"][0] == "222.22 at tt_27, 177.78 to 333.33 over the corners"
    # idd is 2 uA/MHz times f plus 20, 10 and 40 uA
    assert figures["Supply current at 100 MHz"][0] == "220 at tt_27, 210 to 240 over the corners"
    assert figures["Supply current at 200 MHz"][0] == "420 at tt_27, 410 to 440 over the corners"
    assert figures["Supply current at 300 MHz"][0] == "620 at tt_27, 610 to 640 over the corners"
    assert figures["Width by height"] == ["59.5 by 46.9", "um", f"LEF SIZE at commit {COMMIT}"]
    assert figures["Area"][0] in ("2790.5", "2790.6")
    assert LABEL in section(sheet[0], "## 1. Key figures")


def test_operating_conditions(sheet):
    rows = by_first(tables(section(sheet[0], "## 3. Operating conditions"))[0])
    assert rows["VDD"][:4] == ["1.71", "1.8", "1.89", "V"]
    assert rows["Temperature"][:4] == ["-40", "27", "125", "C"]
    assert rows["VCTRL"][:4] == ["0.18", "", "1.62", "V"]
    assert rows["Load on OUT"][:4] == ["", "50", "", "fF"]


def test_pins(sheet):
    pins = tables(section(sheet[0], "## 4. Pins"))[0]
    assert [row[:6] for row in pins[1:]] == [
        ["VDD", "inout", "power", "met1", "all four (ring)", "1.38"],
        ["VSS", "inout", "ground", "met1", "east", "3.56"],
        ["VCTRL", "input", "analog", "met2", "south", "3.62"],
        ["OUT", "output", "signal", "met1", "west", "3.99"],
    ]


def test_clock_output(sheet, good_run):
    text = section(sheet[0], "## 5. Clock output")
    output, current = tables(text)
    rows = by_first(output)
    assert rows["Duty cycle"][:3] == ["50", "48 to 52", "%"]
    assert rows["Rise time"][:3] == ["200", "150 to 300", "ps"]
    assert rows["Fall time"][:3] == ["150", "100 to 200", "ps"]
    assert rows["Settling"][:3] == ["0.5", "0.4 to 6", "ns"]
    assert rows["VCTRL input capacitance"][:3] == ["30", "28 to 32", "fF"]
    assert current[1:] == [["tt_27", "220", "420", "620"], ["ss_m40", "210", "410", "610"],
                           ["ff_125", "240", "440", "640"]]
    assert f"`signoff sim signoff/adc_clock_sky130_fixture.toml output --out {good_run.parent / 'output'}` at commit {COMMIT}" in text


# --------------------------------------------------------------------------
# start-up after a power-up
# --------------------------------------------------------------------------
STARTED = ("The bias block is at its operating point when OSC is released, so the start-up figures cover the ring "
           "and not a power-up. After a power-up (VDD and VCTRL from 0 V in 10 ns) the first rising edge of OUT at "
           "VCTRL = 0.9 VDD comes within {} ns of the end of the ramp at every corner of the run, and the block also "
           "starts again after VCTRL has rested at 0.1 VDD. The ring has settled")


def startup_log(run, corner):
    return run / "spec" / "startup" / corner / "post.log"


def clock_output(run, tmp_path):
    out = tmp_path / "doc" / "datasheet-sky130.md"
    assert main(arguments(run, out)) == 0
    return " ".join(section(out.read_text(), "## 5. Clock output").split())


def test_startup_sentence_gives_the_latest_first_edge(sheet):
    assert STARTED.format(20) in " ".join(section(sheet[0], "## 5. Clock output").split())


@pytest.mark.parametrize("edges, latest", [((30, 20, 12), 30), ((15, 20, 31), 31), ((15, 20.5, 20.4), 20.5)])
def test_startup_sentence_in_either_order(run, tmp_path, edges, latest):
    for corner, edge in zip(CORNERS, edges):
        rewrite(startup_log(run, corner), "first_edge_ns = ", f"first_edge_ns = {edge}\nold_edge = ")
    assert STARTED.format(f"{latest:g}") in clock_output(run, tmp_path)


@pytest.mark.parametrize("changes, corners", [
    ({("range_high_powerup", "ss_m40"): "299.9"}, "ss -40 C"),
    ({("range_high_from_bottom", "ff_125"): "0"}, "ff 125 C"),
    ({("range_high_powerup", "tt_27"): "0", ("range_high_from_bottom", "ss_m40"): "0"}, "tt 27 C and ss -40 C"),
])
def test_startup_sentence_names_the_failing_corners(run, tmp_path, changes, corners):
    for (row, corner), value in changes.items():
        good = VALUES[row][corner]
        rewrite(run / "spec" / "values.csv", f"{row},{corner},{good},", f"{row},{corner},{value},")
    text = clock_output(run, tmp_path)
    assert ("not a power-up. After a power-up, or after VCTRL has rested at 0.1 VDD, the block does not start at "
            f"{corners}. The ring has settled") in text
    assert "comes within" not in text


def test_startup_row_at_its_limit_holds(run, tmp_path):
    rewrite(run / "spec" / "values.csv", "range_high_powerup,ss_m40,312,", "range_high_powerup,ss_m40,300,")
    assert STARTED.format(20) in clock_output(run, tmp_path)


def test_startup_row_missing_at_a_corner_fails_it(run, tmp_path):
    rewrite(run / "spec" / "values.csv", "range_high_from_bottom,tt_27,380,MHz,layout\n", "")
    assert "the block does not start at tt 27 C." in clock_output(run, tmp_path)


@pytest.mark.parametrize("change, reason", [
    (lambda run: shutil.rmtree(run / "spec" / "startup"), "holds no startup testbench"),
    (lambda run: startup_log(run, "ff_125").unlink(), "post.log: missing"),
    (lambda run: rewrite(startup_log(run, "tt_27"), "first_edge_ns = 15", "first_edge_ns = fifteen"), "not a number"),
    (lambda run: rewrite(startup_log(run, "tt_27"), "first_edge_ns = 15", "first_edge_ns = 15\nfirst_edge_ns = 16"),
     "printed 2 times"),
    (lambda run: rewrite(startup_log(run, "ss_m40"), "first_edge_ns = 20\n", "the power-up run shows no rising edge\n"),
     "printed no first edge at ss_m40"),
])
def test_bad_startup_figures(run, tmp_path, capsys, change, reason):
    change(run)
    assert main(arguments(run, tmp_path / "doc" / "datasheet-sky130.md")) == 1
    assert reason in capsys.readouterr().err


def test_corners(sheet):
    corners = tables(section(sheet[0], "## 6. Corners"))[0]
    assert corners[1:] == [["tt_27", "tt", "27 C", "1.8 V", "nominal", "yes"],
                           ["ss_m40", "ss", "-40 C", "1.8 V", "high", "yes"],
                           ["ff_125", "ff", "125 C", "1.8 V", "low", "yes"]]


def test_specification_rows(sheet):
    table = tables(section(sheet[0], "## 7. Specification"))[0]
    source = tables((FIXTURE / "spec" / "table.md").read_text())[0]
    assert table[0] == ["Row", "Description", "Limit", "Worst", "Unit", "Where", "Range", "Status"]
    shown = [row for row in table[1:] if row[0]]
    assert len(shown) == len(source) - 1
    for row, given in zip(shown, source[1:]):
        assert row[1:3] == given[:2] and row[4:6] == [given[3], given[4]] and row[7] == given[7]
        assert row[3] == (given[2] or "not measured")
    ranges = {row[0]: row[6] for row in shown}
    assert ranges["range_high"] == "312 to 570"
    assert ranges["monotonic"] == "0"
    assert ranges["mismatch_point"] == "200"
    assert ranges["jitter"] == ""


def test_open_rows_carry_their_note(sheet):
    table = tables(section(sheet[0], "## 7. Specification"))[0]
    notes = {}
    for above, row in zip(table, table[1:]):
        if not row[0]:
            notes[above[0]] = row[1]
    assert notes == {
        "pushing": "Open: pushing is -0.6 at ss_m40 in this fixture",
        "mismatch": "Open: the list of open items holds no item for this row",
        "jitter": "Open: the stretch row jitter has no bench yet",
    }


def test_stretch_row_is_shown_once(sheet):
    text = section(sheet[0], "## 7. Specification")
    rows, values, _ = tables(text)
    tight = [row for row in rows if row[0] == "pushing_tight"]
    assert tight == [["pushing_tight", "stretch: supply pushing at most 0.2 in magnitude",
                      "at least -0.2, at most 0.2", "0.10", "", "tt_27", "0.1", "met (stretch)"]]
    assert "pushing_tight" not in [row[0] for row in values]


def test_every_value_at_every_corner(sheet):
    table = tables(section(sheet[0], "## 7. Specification"))[1]
    assert table[0] == ["Row", "Unit", *CORNERS]
    assert [row[0] for row in table[1:]] == list(VALUES)
    for row in table[1:]:
        for corner, cell in zip(CORNERS, row[2:]):
            assert cell == VALUES[row[0]].get(corner, "not measured"), (row[0], corner)


def test_figures_name_the_run(sheet):
    text, svg = sheet
    for heading in ("## 1. Key figures", "## 7. Specification", "## 8. Tuning curve",
                    "## 9. Layout"):
        assert LABEL in section(text, heading), heading
    facts = dict(tables(section(text, "## 11. Run"))[0][1:])
    assert facts["Configuration"] == "adc_clock_sky130_fixture"
    assert facts["Command"] == COMMAND
    assert facts["Signoff version"] == "0.0-test"
    assert facts["Verdict"] == "OPEN"
    assert facts["Commit"] == COMMIT
    assert facts["Checks not run"] == "faults"
    words = "".join(ElementTree.fromstring(svg).itertext())
    assert f"run adc_clock_sky130_fixture, signoff 0.0-test, verdict OPEN, commit {COMMIT}" in words


def test_plots_are_linked(sheet):
    assert "](datasheet-sky130-tuning.svg)" in section(sheet[0], "## 8. Tuning curve")
    assert "](datasheet-sky130-layout.png)" in section(sheet[0], "## 9. Layout")


def test_layout_plot(good_run, tmp_path):
    out = tmp_path / "doc" / "datasheet-sky130.md"
    assert main(arguments(good_run, out)) == 0
    png = (tmp_path / "doc" / "datasheet-sky130-layout.png").read_bytes()
    assert png.startswith(b"\x89PNG") and len(png) < 300_000


def test_plot_curves():
    report = read_report(FIXTURE)
    curves = read_tunes(FIXTURE, report.corners, 1.8)
    axes = tuning_figure(curves, 1.8, "title", "credit").axes[0]
    lines = {line.get_label(): line for line in axes.lines}
    assert set(lines) == {"50 MHz floor", *CORNERS}
    for corner in CORNERS:
        vctrl, frequency, _ = curves[corner]
        assert len(vctrl) == 33
        assert list(lines[corner].get_xdata()) == vctrl
        shown = list(lines[corner].get_ydata())
        for given, plotted in zip(frequency, shown):
            assert math.isnan(plotted) if given == 0 else plotted == given
    assert sum(math.isnan(value) for value in lines["ss_m40"].get_ydata()) == 3
    band = axes.patches[0]
    assert (band.get_y(), band.get_height()) == (100, 200)
    assert band.get_label() == "Kvco band, 100 to 300 MHz"


def test_same_text_twice(good_run, tmp_path):
    out = tmp_path / "doc" / "datasheet-sky130.md"
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    command = [sys.executable, "-m", "sulvo.documents.datasheet", *arguments(good_run, out)]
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
    assert "did not run" in section(text, "## 8. Tuning curve")
    assert [row[5] for row in tables(section(text, "## 6. Corners"))[0][1:]] == ["no", "no", "no"]
    assert (tmp_path / "doc" / "datasheet-sky130-tuning.svg").is_file()


def test_no_value_measured(run, tmp_path, capsys):
    (run / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    out = tmp_path / "doc" / "datasheet-sky130.md"
    assert main(arguments(run, out)) == 1
    assert "the run has no value of row range_low" in capsys.readouterr().err


def test_grid_end_just_inside(run, tmp_path):
    rewrite(run / "spec" / "tune" / "tt_27" / "tune.csv", "0.180,60", "0.1809,60")
    rewrite(run / "spec" / "tune" / "ff_125" / "tune.csv", "1.620,570", "1.6209,570")
    assert main(arguments(run, tmp_path / "doc" / "datasheet-sky130.md")) == 0


# --------------------------------------------------------------------------
# commit
# --------------------------------------------------------------------------
def test_commit_of_project(run, tmp_path):
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], check=True,
                          capture_output=True, text=True).stdout.strip()
    out = tmp_path / "doc" / "datasheet-sky130.md"
    assert main(arguments(run, out, commit=None)) == 0
    facts = dict(tables(section(out.read_text(), "## 11. Run"))[0][1:])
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
OUTPUT = ("..", "output", "spec", "output", "tt_27", "post.log")
LEF    = ("adc_clock.lef",)
LIMITS = ("limits.toml",)
PENDING = ("pending",)
UNMEASURED = "| no limit |  |"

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
    ("table number unmeasured", replace(TABLE, UNMEASURED, "| no limit | 0.2 |"),     "beside the worst"),
    ("table range no worst",   replace(TABLE, "|  | ps |  |  |", "|  | ps |  | 5000 |"), "no worst"),
    ("table row not in limits", replace(TABLE, "| steps of the 33-point", "| steps of the 34-point"), "not a row of the limits"),

    # values.csv
    ("no values",              delete(VALUE),                                           "values.csv: missing"),
    ("values empty",           lambda run: run.joinpath(*VALUE).write_text(""),         "header"),
    ("values header",          replace(VALUE, "row,where,", "row,corner,"),             "header"),
    ("values garbled number",  replace(VALUE, "range_low,tt_27,60,", "range_low,tt_27,sixty,"), "sixty"),
    ("values nan",             replace(VALUE, "range_low,tt_27,60,", "range_low,tt_27,nan,"), "'nan'"),
    ("values short line",      replace(VALUE, "extraction_drop,tt_27,5,%,", "extraction_drop,tt_27,5,"), "4 fields"),
    ("values no netlist",      replace(VALUE, "tt_27,5,%,schematic", "tt_27,5,%,"),     "netlist"),
    ("values no area",         replace(VALUE, "area,", "areas,"),                       "no area row"),
    ("values area not the LEF", replace(VALUE, "2790.55,um2", "2800,um2"),              "LEF SIZE"),
    ("values repeated",        append(VALUE, "range_low,tt_27,70,MHz,layout"),          "repeats"),
    ("values unit changes",    replace(VALUE, "range_low,ff_125,90,MHz", "range_low,ff_125,90,kHz"), "kHz"),
    ("values corner not run",  replace(VALUE, "range_low,ff_125", "range_low,tt_125"),  "'tt_125' is not a corner"),

    # tune.csv
    ("tune missing",           delete(TUNE),                                            "tune.csv: missing"),
    ("tune header",            replace(TUNE, "vctrl_v,f_mhz", "vctrl,f"),               "header"),
    ("tune no current column", replace(TUNE, "vctrl_v,f_mhz,idd_ua", "vctrl_v,f_mhz"),  "header"),
    ("tune garbled line",      replace(TUNE, "0.225,70", "0.225;70"),                   "0.225;70"),
    ("tune blank line",        replace(TUNE, "0.225,70,160\n", "\n"),                   "line 3"),
    ("tune four fields",       replace(TUNE, "0.225,70,160", "0.225,70,160,1"),         "0.225,70,160,1"),
    ("tune current not drawn", replace(TUNE, "0.225,70,160", "0.225,70,-160"),          "not drawn"),
    ("tune nan",               replace(TUNE, "0.225,70", "0.225,nan"),                  "0.225,nan"),
    ("tune negative",          replace(TUNE, "0.225,70", "0.225,-70"),                  "negative"),
    ("tune 32 points",         keep(TUNE, 33),                                          "32 points"),
    ("tune 34 points",         append(TUNE, "1.665,390"),                               "34 points"),
    ("tune grid low end",      replace(TUNE, "0.180,60", "0.1811,60"),                  "0.1811"),
    ("tune grid high end",     replace(TUNE, "1.620,380", "1.6189,380"),                "1.6189"),
    ("tune not rising",        replace(TUNE, "0.225,70,160\n0.270,80,180", "0.270,80,180\n0.225,70,160"),
     "does not rise"),
    ("tune corner not run",    extra_tune_corner,                                       "'tt_125' is not a corner"),

    # output testbench
    ("output missing",         delete(OUTPUT),                                          "post.log: missing"),
    ("output garbled value",   replace(OUTPUT, "cin_ff = 30", "cin_ff = thirty"),       "thirty"),
    ("output no figure",       replace(OUTPUT, "rise_ps = 200\n", ""),                  "no rise_ps"),
    ("output figure twice",    append(OUTPUT, "duty_pct = 50"),                         "twice"),
    ("output stray line",      append(OUTPUT, "output: no such folder"),                "not 'name = value'"),
    ("output corner not run",  lambda run: shutil.copytree(run.parent / "output" / "spec" / "output" / "tt_27",
                                                           run.parent / "output" / "spec" / "output" / "tt_125"),
     "'tt_125'"),
    ("output corner missing",  lambda run: shutil.rmtree(run.parent / "output" / "spec" / "output" / "ss_m40"),
     "did not run at ss_m40"),
    ("output no folder",       lambda run: shutil.rmtree(run.parent / "output"),        "so run signoff sim"),
    ("output other netlist",   append(("..", "output", "netlists", "adc_clock.spice"), "* changed"),
     "not the extracted netlist"),

    # LEF
    ("lef missing",            delete(LEF),                                             "adc_clock.lef: missing"),
    ("lef direction",          replace(LEF, "DIRECTION INPUT", "DIRECTION FEEDTHRU"),   "FEEDTHRU"),
    ("lef use",                replace(LEF, "USE ANALOG", "USE CLOCK"),                 "CLOCK"),
    ("lef no size",            replace(LEF, "  SIZE 59.500 BY 46.900 ;\n", ""),         "no SIZE"),
    ("lef no direction",       replace(LEF, "    DIRECTION OUTPUT ;\n", ""),            "no DIRECTION"),
    ("lef garbled rect",       replace(LEF, "RECT 7.615 -11.940", "RECT 7.615 x"),      "garbled"),
    ("lef statement not read", replace(LEF, "    USE SIGNAL ;\n", "    USE SIGNAL ;\n    SHAPE ABUTMENT ;\n"),
     "SHAPE is not read"),
    ("lef other macro",        replace(LEF, "MACRO adc_clock", "MACRO ring_core"),      "no MACRO adc_clock"),
    ("lef pin outside",        replace(LEF, "RECT -10.745 16.115", "RECT -15.745 16.115"), "outside"),

    # limits and pending
    ("limits missing",         delete(LIMITS),                                          "limits.toml: missing"),
    ("limits garbled",         replace(LIMITS, 'kind = "analog"', "kind = analog"),     "garbled"),
    ("limits two supplies",    replace(LIMITS, "vdd = 1.8\ntemp = 125", "vdd = 1.9\ntemp = 125"), "one nominal"),
    ("limits no step",         replace(LIMITS, "VDD -5 % to +5 %", "VDD steps"),        "supply steps"),
    ("limits no load",         replace(LIMITS, "OUT drives 50 fF", "OUT is loaded"),    "loads"),
    ("limits other window",    replace(LIMITS, "(VCTRL = 0.9 VDD)", "(VCTRL = 0.8 VDD)"), "window"),
    ("pending missing",        delete(PENDING),                                         "pending: missing"),
    ("pending garbled",        append(PENDING, "adc_clock_sky130_fixture:spec:area"),   "without a reason"),

    # layout
    ("layout not the run's",   lambda run: (run.parent / "adc_clock.gds").write_bytes(b"other"), "not the layout"),
    ("layout missing",         lambda run: (run.parent / "adc_clock.gds").unlink(),     "adc_clock.gds: missing"),
    ("layout not listed",      edit_report(lambda report: report.update(inputs={})),    "0 layouts"),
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


def test_layout_row_stands_apart_from_the_corners(sheet):
    found = tables(section(sheet[0], "## 7. Specification"))
    assert found[-1][1][:2] == ["area", "um2"]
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
