# ==========================================================================
# datasheet.py  adc_clock datasheet from a signoff run
# ==========================================================================

import csv
import hashlib
import io
import json
import math
import os
import re
import subprocess
import sys
import tempfile
from dataclasses import dataclass
from pathlib import Path

from sulvo.args import Parser, UsageError
from sulvo.bench.spec import FLOOR_MHZ, KVCO_BAND_MHZ as KVCO_BAND, LOAD, STARTUP_RAMP, TUNE_POINTS, WINDOW, SpecError
from sulvo.bench.spec import load as load_spec, read as read_spec
from sulvo.config import ROOT, ConfigError, load_config
from sulvo.documents import inputs
from sulvo.documents.inputs import DatasheetError, read_text
from sulvo.documents.layout_plot import PlotError, layer_properties, render
from sulvo.kits import KitError, load_kit
from sulvo.studies import rc

TABLE_HEADER   = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER  = ["row", "where", "value", "unit", "netlist"]
TUNE_HEADER    = ["vctrl_v", "f_mhz", "idd_ua"]
GRID_TOLERANCE = 1e-3            # V
HASH_SALT      = "sulvo-datasheet"
NOT_MEASURED   = "not measured"
CONFIG         = "adc_clock"

KITS = {
    "sky130":     {"title": "SKY130", "isolation": "a deep n-well"},
    "ihp-sg13g2": {"title": "SG13G2", "isolation": "an nBuLay"},
}

STARTUP_ROWS = ("range_high_powerup", "range_high_from_bottom")

CORNER_NAME = re.compile(r"^(tt|ss|ff)_(m?)(\d+)$")
LAYOUT      = "layout"
PASSIVES    = {"tt": "nominal", "ss": "high", "ff": "low"}
COLOURS     = {"tt": "#222222", "ss": "#1f5fa8", "ff": "#c0392b"}
DASHES      = {-40: "--", 27: "-", 125: ":"}


@dataclass
class Run:
    name: str
    version: str
    verdict: str
    release: bool
    not_run: list
    checks: list
    corners: list


@dataclass
class Row:
    about: str
    limit: str
    worst: str
    unit: str
    where: str
    least: str
    greatest: str
    status: str


def parser():
    top = Parser(prog="python3 -m sulvo.documents.datasheet", description="adc_clock datasheet from a signoff run")
    top.add_argument("--kit", required=True, help=f"one of {', '.join(KITS)}")
    top.add_argument("--run", required=True, help="signoff run folder, build/signoff/NAME")
    top.add_argument("--out", required=True, help="markdown file, with the plot beside it")
    top.add_argument("--commit", help="commit named in the figures instead of the work tree's")
    top.add_argument("--output", help="signoff sim run of the output testbench, build/signoff/NAME_output by default")
    top.add_argument("--limits", help="limits file of the run, signoff/NAME.limits.toml by default")
    top.add_argument("--pending", help="list of open items, signoff/pending by default")
    top.add_argument("--lef", help="LEF view of the block, views/KIT/adc_clock.lef by default")
    top.add_argument("--gds", help="layout the run judged, build/adc_clock/adc_clock.gds by default")
    top.add_argument("--rc", help="table of make rc, doc/rc-KIT.csv by default")
    return top


# --------------------------------------------------------------------------
# reading
# --------------------------------------------------------------------------
def finite(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# --------------------------------------------------------------------------
# report.json
# --------------------------------------------------------------------------
def read_report(folder):
    path = folder / "report.json"
    try:
        report = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: garbled: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: garbled: not an object")

    for key in ("version", "name", "verdict"):
        if not isinstance(report.get(key), str) or not report[key]:
            raise DatasheetError(f"{path}: garbled: {key} is not a name")
    if not isinstance(report.get("release"), bool):
        raise DatasheetError(f"{path}: garbled: release is not true or false")
    not_run = report.get("not_run")
    if not isinstance(not_run, list) or not all(isinstance(item, str) for item in not_run):
        raise DatasheetError(f"{path}: garbled: not_run is not a list of names")
    checks = report.get("checks")
    if not isinstance(checks, dict) or not checks:
        raise DatasheetError(f"{path}: garbled: checks is not a table of checks")
    statuses = []
    for name, check in checks.items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str):
            raise DatasheetError(f"{path}: garbled: check {name} has no status")
        statuses.append((name, check["status"]))

    # the spec check is the only place where a run names its corners
    items = checks.get("spec", {}).get("items")
    if not isinstance(items, list):
        raise DatasheetError(f"{path}: garbled: the spec check has no items")
    listed = [item.get("text") for item in items if isinstance(item, dict) and item.get("name") == "corners"]
    if len(listed) != 1 or not isinstance(listed[0], str):
        raise DatasheetError(f"{path}: garbled: the spec check does not list the corners once")
    corners = listed_corners(folder, listed[0], path)
    for corner in corners:
        if not CORNER_NAME.match(corner):
            raise DatasheetError(f"{path}: garbled: corner {corner!r} is not named PROCESS_TEMP "
                                 "with process tt, ss or ff")
    if len(set(corners)) != len(corners):
        raise DatasheetError(f"{path}: garbled: a corner is listed twice in {listed[0]!r}")

    return Run(report["name"], report["version"], report["verdict"], report["release"], not_run, statuses,
               corners)


def listed_corners(folder, text, path):
    """The run's corners; a long list ends in "X and N more", and the rest comes from spec/values.csv."""
    names = [name.strip() for name in text.split(",")]
    more = re.fullmatch(r"(\S+) and (\d+) more", names[-1])
    if not more:
        return names
    names[-1:] = [more.group(1)]
    count = len(names) + int(more.group(2))
    seen = []
    values = folder / "spec" / "values.csv"
    for line in csv.DictReader(io.StringIO(read_text(values))):
        where = (line.get("where") or "").strip()
        if CORNER_NAME.match(where) and where not in seen:
            seen.append(where)
    if len(seen) != count or seen[:len(names)] != names:
        raise DatasheetError(f"{path}: garbled: {text!r} does not match the {len(seen)} corners of {values}")
    return seen


def conditions(corner):
    process, minus, degrees = CORNER_NAME.match(corner).groups()
    return process, -int(degrees) if minus else int(degrees)


# --------------------------------------------------------------------------
# spec/table.md
# --------------------------------------------------------------------------
def table_cells(line):
    if not (line.startswith("|") and line.endswith("|")):
        return None
    return [cell.strip() for cell in line[1:-1].split("|")]


def read_table(folder):
    path = folder / "spec" / "table.md"
    lines = read_text(path).rstrip().splitlines()
    if not lines or table_cells(lines[0].strip()) != TABLE_HEADER:
        raise DatasheetError(f"{path}: garbled: the first line is not the header | {' | '.join(TABLE_HEADER)} |")
    ruler = table_cells(lines[1].strip()) if len(lines) > 1 else None
    if not ruler or len(ruler) != len(TABLE_HEADER) or not all(re.fullmatch(r":?-+:?", cell) for cell in ruler):
        raise DatasheetError(f"{path}: garbled: line 2 is not the ruler under the header")

    rows = []
    for line_number, line in enumerate(lines[2:], start=3):
        cells = table_cells(line.strip())
        if cells is None or len(cells) != len(TABLE_HEADER):
            raise DatasheetError(f"{path}: garbled: line {line_number} is not a row of "
                                 f"{len(TABLE_HEADER)} cells")
        row = Row(*cells)
        if not row.about or not row.limit or not row.status:
            raise DatasheetError(f"{path}: garbled: line {line_number} lacks its row, limit or status")
        for label, text in (("worst", row.worst), ("least", row.least), ("greatest", row.greatest)):
            if text and finite(text) is None:
                raise DatasheetError(f"{path}: garbled: line {line_number}: {label} {text!r} is not a number")
        if not row.worst and (row.least or row.greatest or row.where):
            raise DatasheetError(f"{path}: garbled: line {line_number} has no worst value "
                                 "but a place or a range")
        if row.worst and row.status.startswith(NOT_MEASURED):
            raise DatasheetError(f"{path}: garbled: line {line_number} reads {row.status!r} "
                                 f"beside the worst value {row.worst}")
        rows.append(row)
    if not rows:
        raise DatasheetError(f"{path}: garbled: the table holds no row")
    return rows


# --------------------------------------------------------------------------
# spec/values.csv
# --------------------------------------------------------------------------
def read_values(folder, corners):
    path = folder / "spec" / "values.csv"
    try:
        lines = list(csv.reader(io.StringIO(read_text(path))))
    except csv.Error as error:
        raise DatasheetError(f"{path}: garbled: {error}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{path}: garbled: the first line is not the header {','.join(VALUES_HEADER)}")

    values, units, samples = {}, {}, {}
    for line_number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{path}: garbled: line {line_number} has {len(fields)} fields, "
                                 f"not {len(VALUES_HEADER)}")
        row, where, text, unit, netlist = fields
        if not row or not netlist:
            raise DatasheetError(f"{path}: garbled: line {line_number} lacks its row or netlist")
        # a samples row gives its statistic at "CORNER, sigma/mean of N samples"
        # and every sample at "CORNER sample K"; samples are kept as a range
        statistic = re.fullmatch(r"(\S+), .*samples", where)
        sample = re.fullmatch(r"(\S+) sample \d+", where)
        if statistic and statistic.group(1) in corners:
            where = statistic.group(1)
        if sample and sample.group(1) in corners:
            value = finite(text)
            if value is None:
                raise DatasheetError(f"{path}: garbled: line {line_number}: value {text!r} is not a number")
            units.setdefault(row, unit)
            samples.setdefault((row, sample.group(1)), []).append(value)
            continue
        # a layout figure such as the area stands at no corner, and signoff
        # names the cell there instead
        if where not in corners and CORNER_NAME.match(where):
            raise DatasheetError(f"{path}: line {line_number}: {where!r} is not a corner of the run "
                                 f"({', '.join(corners)})")
        if where not in corners:
            where = LAYOUT
        value = finite(text)
        if value is None:
            raise DatasheetError(f"{path}: garbled: line {line_number}: value {text!r} is not a number")
        if (row, where) in values:
            raise DatasheetError(f"{path}: garbled: line {line_number} repeats row {row} at {where}")
        if units.setdefault(row, unit) != unit:
            raise DatasheetError(f"{path}: garbled: line {line_number} gives row {row} the unit {unit!r} "
                                 f"after {units[row]!r}")
        values[row, where] = (value, netlist)
    for key, found in samples.items():
        if key in values:
            raise DatasheetError(f"{path}: garbled: row {key[0]} has samples and a value at {key[1]}")
        values[key] = ((min(found), max(found)), LAYOUT)
    return values, units


# --------------------------------------------------------------------------
# spec/tune/CORNER/tune.csv
# --------------------------------------------------------------------------
def read_tune(path, vdd):
    lines = read_text(path).rstrip("\n").split("\n")
    if lines[0].strip() != ",".join(TUNE_HEADER):
        raise DatasheetError(f"{path}: garbled: the first line is not the header {','.join(TUNE_HEADER)}")
    points = len(lines) - 1
    if points != TUNE_POINTS:
        raise DatasheetError(f"{path}: holds {points} points, not {TUNE_POINTS}")

    vctrl, frequency, current = [], [], []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.strip().split(",")
        values = [finite(field) for field in fields]
        if len(fields) != len(TUNE_HEADER) or None in values:
            raise DatasheetError(f"{path}: garbled: line {line_number} is not {len(TUNE_HEADER)} numbers: {line!r}")
        if values[1] < 0:
            raise DatasheetError(f"{path}: garbled: line {line_number} has a negative frequency")
        if values[2] <= 0:
            raise DatasheetError(f"{path}: garbled: line {line_number} has a supply current that is not drawn")
        if vctrl and values[0] <= vctrl[-1]:
            raise DatasheetError(f"{path}: garbled: line {line_number}: VCTRL does not rise")
        vctrl.append(values[0])
        frequency.append(values[1])
        current.append(values[2])

    low, high = (fraction * vdd for fraction in WINDOW)
    if abs(vctrl[0] - low) > GRID_TOLERANCE or abs(vctrl[-1] - high) > GRID_TOLERANCE:
        raise DatasheetError(f"{path}: the grid runs from {vctrl[0]:g} to {vctrl[-1]:g} V, "
                             f"not {low:g} to {high:g} V")
    return vctrl, frequency, current


def read_tunes(folder, corners, vdd):
    tune = folder / "spec" / "tune"
    if not tune.is_dir():
        return {}
    found = sorted(path.name for path in tune.iterdir() if path.is_dir())
    for name in found:
        if name not in corners:
            raise DatasheetError(f"{tune / name}: {name!r} is not a corner of the run ({', '.join(corners)})")
    return {corner: read_tune(tune / corner / "tune.csv", vdd) for corner in corners if corner in found}


# --------------------------------------------------------------------------
# commit
# --------------------------------------------------------------------------
def commit_of(root):
    def git(*words):
        return subprocess.run(["git", "-C", str(root), *words], check=True, capture_output=True,
                              text=True, stdin=subprocess.DEVNULL).stdout.strip()

    try:
        head = git("rev-parse", "--short", "HEAD")
        changes = git("status", "--porcelain", "--untracked-files=no")
    except (OSError, subprocess.CalledProcessError):
        raise DatasheetError(f"cannot read the commit of {root}, so give it with --commit") from None
    return head + ("+uncommitted changes" if changes else "")


# --------------------------------------------------------------------------
# tuning plot
# --------------------------------------------------------------------------
def plotting():
    # matplotlib is the optional doc extra, so it is loaded only when a plot is drawn
    try:
        import matplotlib
        import matplotlib.figure
    except ImportError:
        raise DatasheetError("matplotlib is not installed, so install the doc extra of the package") from None
    return matplotlib


def tuning_figure(curves, vdd, title, credit):
    figure = plotting().figure.Figure(figsize=(7.4, 4.6))
    axes = figure.add_axes((0.09, 0.17, 0.60, 0.72))
    axes.axhspan(*KVCO_BAND, color="#f3dfae", alpha=0.6, linewidth=0,
                 label=f"Kvco band, {KVCO_BAND[0]} to {KVCO_BAND[1]} MHz")
    axes.axhline(FLOOR_MHZ, color="#888888", linestyle=":", linewidth=1.0,
                 label=f"{FLOOR_MHZ} MHz floor")

    # points printed as 0 lie below the floor, so they break the line instead of diving to 0
    highest = KVCO_BAND[1]
    for corner, (vctrl, frequency, _) in curves.items():
        process, temperature = conditions(corner)
        shown = [value if value > 0 else math.nan for value in frequency]
        axes.plot(vctrl, shown, color=COLOURS[process], linestyle=DASHES.get(temperature, "-."),
                  marker="o", markersize=2.5, linewidth=1.4, label=corner)
        highest = max(highest, *frequency)
    if not curves:
        axes.text(0.5, 0.5, "the tune bench did not run", transform=axes.transAxes,
                  horizontalalignment="center", verticalalignment="center", color="#555555")

    low, high = (fraction * vdd for fraction in WINDOW)
    margin = 0.02 * (high - low)
    axes.set_xlim(low - margin, high + margin)
    axes.set_ylim(0, 1.08 * highest)
    axes.set_xlabel("VCTRL (V)")
    axes.set_ylabel("f (MHz)")
    axes.set_title(title, fontsize=11)
    axes.grid(True, color="#dddddd", linewidth=0.6)
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), fontsize=8, frameon=False)
    figure.text(0.09, 0.03, credit, fontsize=7.5, color="#333333")
    return figure


def tuning_svg(curves, vdd, title, credit):
    matplotlib = plotting()

    # a fixed salt and no date keep the SVG byte for byte the same from run to run
    settings = {"svg.hashsalt": HASH_SALT, "svg.fonttype": "none"}
    with matplotlib.rc_context(settings):
        figure = tuning_figure(curves, vdd, title, credit)
        buffer = io.BytesIO()
        figure.savefig(buffer, format="svg", metadata={"Date": None})
    return buffer.getvalue()


# --------------------------------------------------------------------------
# markdown
# --------------------------------------------------------------------------
TYPICAL        = "tt_27"
KVCO_AT        = 200             # MHz
CURRENT_AT     = (100, 200, 300) # MHz
PORT_FUNCTIONS = {
    "VDD":   "shared supply",
    "VSS":   "ground of the isolated well, the ring and the bias block",
    "VSUB":  "substrate ring outside the isolation",
    "VCTRL": "control voltage",
    "OUT":   "rail-to-rail clock",
}


@dataclass
class Sheet:
    kit: object
    stages: int
    run: Run
    commit: str
    label: str
    rows: list
    values: dict
    units: dict
    curves: dict
    conditions: object
    spec_rows: list
    pending: tuple
    macro: object
    outputs: dict
    output_label: str
    wires: object
    supply_point: object
    startup: str


def markdown_table(header, rows):
    widths = [max(len(str(line[column])) for line in [header, *rows]) for column in range(len(header))]
    lines = ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) + " |"
             for line in [header, *rows]]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return lines


def number_text(value):
    return f"{value:.5g}"


def range_text(least, greatest):
    """One value where both ends print alike, else the two ends."""
    low, high = number_text(least), number_text(greatest)
    return low if low == high else f"{low} to {high}"


def value_text(value, netlist):
    text = range_text(*value) if isinstance(value, tuple) else number_text(value)
    return text if netlist == "layout" else f"{text} ({netlist})"


def word_list(words):
    if len(words) == 1:
        return words[0]
    return f"{', '.join(words[:-1])} and {words[-1]}"


def volts(value):
    return f"{value:.3g} V"


def signoff_command(run):
    names = [name for name, _ in run.checks if name not in run.not_run]
    words = ["signoff run", f"signoff/{run.name}.toml"]
    if run.not_run:
        words += ["--only", ",".join(names)]
    return " ".join(words)


def corner_values(sheet, row):
    found = {corner: sheet.values[row, corner][0] for corner in sheet.run.corners if (row, corner) in sheet.values}
    if not found:
        raise DatasheetError(f"the run has no value of row {row}")
    return found


def typical_and_range(found):
    least, greatest = inputs.spread(found.values())
    text = range_text(least, greatest)
    if TYPICAL in found and len(found) > 1:
        return f"{number_text(found[TYPICAL])} at {TYPICAL}, {text} over the corners"
    return text


# --------------------------------------------------------------------------
# sections
# --------------------------------------------------------------------------
def introduction(sheet):
    return [
        f"`{CONFIG}` is a current-starved ring VCO of {sheet.stages} stages with its bias block, the clock source "
        "of a mixed-signal tile whose supply is shared with digital logic. VCTRL tunes it from "
        f"{WINDOW[0]:g} VDD to {WINDOW[1]:g} VDD, and OUT is a rail-to-rail clock.",
    ]


def key_figures_section(sheet):
    rows = [
        ("f at VCTRL = 0.1 VDD", range_text(*inputs.spread(corner_values(sheet, "range_low").values())), "MHz",
         f"every corner, 0 below the {FLOOR_MHZ} MHz floor"),
        ("f at VCTRL = 0.9 VDD", range_text(*inputs.spread(corner_values(sheet, "range_high").values())), "MHz",
         "every corner"),
    ]
    if sheet.curves:
        kvco = {corner: inputs.kvco_at(vctrl, f, KVCO_AT) for corner, (vctrl, f, _) in sheet.curves.items()}
        median = {corner: inputs.kvco_median(vctrl, f, KVCO_BAND) for corner, (vctrl, f, _) in sheet.curves.items()}
        rows += [
            (f"Kvco at {KVCO_AT} MHz", typical_and_range(kvco), "MHz/V",
             f"slope of the tuning-curve step that holds {KVCO_AT} MHz"),
            (f"Kvco, median from {KVCO_BAND[0]} to {KVCO_BAND[1]} MHz", typical_and_range(median), "MHz/V",
             "median slope of the tuning-curve steps inside the band"),
        ]
        for target in CURRENT_AT:
            current = {corner: inputs.current_at(f, idd, target) for corner, (_, f, idd) in sheet.curves.items()}
            rows.append((f"Supply current at {target} MHz", typical_and_range(current), "uA",
                         "tuning curve, interpolated in the step that holds f"))
    area = sheet.values.get(("area", LAYOUT))
    if area is None:
        raise DatasheetError("the run has no area row")
    width, height = sheet.macro.size
    rows += [
        ("Area", number_text(area[0]), "um2", "bounding box, both guard rings included"),
        ("Width by height", f"{width:g} by {height:g}", "um", f"LEF SIZE at commit {sheet.commit}"),
    ]
    return ["## 1. Key figures", "",
            f"The key figures below were measured by the run {sheet.label}. A range spans the corners of the run.",
            "", *markdown_table(["Figure", "Value", "Unit", "Condition"], rows)]


def design_section(kit, stages):
    words = KITS[kit.name]
    low, high = (fraction * kit.vdd for fraction in WINDOW)
    return [
        "## 2. Design",
        "",
        f"On {words['title']} the block runs from {volts(kit.vdd)}. It sits in {words['isolation']}, whose "
        "edge lies under a well ring on VDD, so its p-well is isolated and tied to VSS. A substrate ring "
        "(VSUB) encloses the isolation, and the area row counts both rings.",
        "",
        f"The ring holds {stages} stages. Each stage is an inverter pair between a PMOS current source "
        "(gate VBP) and an NMOS current sink (gate VBN), so the starving current sets the stage delay "
        "and thereby the frequency. The bias block turns VCTRL into a current in an NMOS V-to-I device "
        "and copies it to VBP and VBN through wide-swing cascoded mirrors, whose reference units "
        "stand among the stage current sources and sinks in two common-centroid arrangements, so each "
        "mirror is 1:1 from its reference to a stage. The V-to-I device is degenerated by NMOS in "
        "triode, a share of them gated by VDD so that the starving current grows with VDD and the rest "
        "by VCTRL. The pushing study gates all of it by VCTRL, because this ring adds a VDD sensitivity "
        "of its own. The mirrors also have a state with no current, in which the gate of the PMOS "
        "cascodes sits just under VDD. A start-up circuit pulls that gate down while VBP and VBN are both "
        "low, so the block starts after a power-up, a power cycle and a rest at the bottom of the window, "
        "and its two series pull-ups keep it off across the control window.",
        "",
        "Every stage carries a load inverter on its output. The last stage's load inverter is the "
        "first stage of the output buffer and the others are dummies, so every ring node sees the same "
        f"load. VCTRL tunes the ring over the window {volts(low)} to {volts(high)} ({WINDOW[0]:g} VDD to {WINDOW[1]:g} VDD).",
    ]


def conditions_section(sheet):
    operating = sheet.conditions
    vdd, step = operating.vdd, operating.supply_step
    low, high = (fraction * vdd for fraction in operating.window)
    _, typical_temperature = conditions(TYPICAL)
    rows = [
        ("VDD", f"{vdd * (1 - step):.4g}", f"{vdd:g}", f"{vdd * (1 + step):.4g}", "V",
         f"nominal at every row, -{100 * step:g} % and +{100 * step:g} % in the pushing row"),
        ("Temperature", f"{operating.temperatures[0]:g}", f"{typical_temperature:g}",
         f"{operating.temperatures[1]:g}", "C", "corners of the run"),
        ("VCTRL", f"{low:.3g}", "", f"{high:.3g}", "V",
         f"{operating.window[0]:g} VDD to {operating.window[1]:g} VDD"),
        ("Load on OUT", "", f"{operating.load_ff:g}", "", "fF", "every testbench"),
    ]
    return ["## 3. Operating conditions", "",
            f"The operating conditions below are those of the specification that the run {sheet.run.name} "
            "was judged against.", "",
            *markdown_table(["Parameter", "Min", "Typical", "Max", "Unit", "Note"], rows)]


def pins_section(sheet):
    macro = sheet.macro
    rows = []
    for pin in macro.pins:
        sides, distance = inputs.pin_side(macro, pin)
        side = "all four (ring)" if len(sides) == 4 else word_list(sides)
        layers = " ".join(dict.fromkeys(pin.layers))
        rows.append((pin.name, pin.direction.lower(), pin.use.lower(), layers, side, f"{distance:.3g}",
                     PORT_FUNCTIONS.get(pin.name, "")))
    width, height = macro.size
    return ["## 4. Pins", "",
            f"The pins of `{CONFIG}` below are read from its LEF view at commit {sheet.commit}. Side is the edge "
            f"of the {width:g} by {height:g} um SIZE box nearest to the pin's shapes, at the distance given, and "
            f"a pin that comes within {inputs.SIDE_MARGIN:g} um of that distance on every edge is a ring.", "",
            *markdown_table(["Pin", "Direction", "Use", "Layer", "Side", "Distance (um)", "Function"], rows)]


OUTPUT_ROWS = [
    ("f_point_mhz",   "f at the point", "MHz", "mean over the whole periods from 150 to 250 ns"),
    ("vctrl_v",       "VCTRL at the point", "V", "found by the search for 200 MHz"),
    ("duty_pct",      "Duty cycle", "%", "share of the period above VDD/2, over the same periods"),
    ("duty_meas_pct", "Duty cycle, second reading", "%", "one period after 200 ns, by ngspice measures"),
    ("rise_ps",       "Rise time", "ps", "10 to 90 % of VDD, mean over the same periods"),
    ("fall_ps",       "Fall time", "ps", "90 to 10 % of VDD, mean over the same periods"),
    ("first_edge_ns", "First rising edge", "ns", "first rising crossing of VDD/2 after OSC is released"),
    ("settle_ns",     "Settling", "ns", "end of the last period more than 1 % off the mean period"),
    ("cin_ff",        "VCTRL input capacitance", "fF", "charge taken over a 20 mV step of VCTRL, over the step"),
]


def output_section(sheet):
    lines = ["## 5. Clock output", ""]
    rows = []
    for name, label, unit, definition in OUTPUT_ROWS:
        found = {corner: figures[name] for corner, figures in sheet.outputs.items()}
        typical = number_text(found[TYPICAL]) if TYPICAL in found else NOT_MEASURED
        rows.append((label, typical, range_text(*inputs.spread(found.values())), unit, definition))
    lines += [
        f"The clock output below was measured by the output testbench under {sheet.output_label}, on the "
        f"extracted netlist of the run {sheet.run.name}. The testbench is part of the configuration, but signoff "
        "run leaves out a testbench that no row names, so it runs under signoff sim. At every corner "
        "the testbench searches the VCTRL that gives 200 MHz with 50 fF on OUT, holds OSC low for the "
        "operating point and releases it at t = 0. One transient then runs to 330 ns, and VCTRL steps up by "
        "20 mV in 1 ns at 250 ns.", "",
        *markdown_table(["Figure", TYPICAL, "Over the corners", "Unit", "Definition"], rows), "",
        "The bias block is at its operating point when OSC is released, so the start-up figures cover the ring "
        f"and not a power-up. {sheet.startup} The ring has settled at the end of the last period that differs by more than 1 % "
        "from the mean period from 150 to 250 ns, and at its first edge when no period does. The input "
        "capacitance is the charge that the VCTRL source delivers over the step, each side averaged over whole "
        "periods (200 to 250 ns and 270 to 330 ns) so that the ring's ripple drops out, divided by the step. It "
        "is a large-signal reading over 20 mV at the 200 MHz point, not an AC one.",
    ]
    if sheet.curves:
        rows = []
        for corner, (_, f, idd) in sheet.curves.items():
            rows.append((corner, *(number_text(inputs.current_at(f, idd, target)) for target in CURRENT_AT)))
        lines += ["", f"The supply current against f below is read from the tuning curves of the run {sheet.label}. "
                  "Each grid point gives the mean current drawn from VDD over its counted window, and the value "
                  "is interpolated in the grid step that holds the frequency.", "",
                  *markdown_table(["Corner", *(f"{target} MHz (uA)" for target in CURRENT_AT)], rows)]
    return lines


def corners_section(kit, run, curves):
    rows = []
    for corner in run.corners:
        process, temperature = conditions(corner)
        rows.append((corner, process, f"{temperature} C", volts(kit.vdd), PASSIVES[process],
                     "yes" if corner in curves else "no"))
    return ["## 6. Corners", "",
            f"The run {run.name} covered the corners below. The supply is nominal at every corner, and "
            "the binding rows are measured on the extracted netlists.", "",
            *markdown_table(["Corner", "Process", "Temperature", "VDD", "Passives", "Tuning curve"], rows)]


def row_names(sheet):
    """The limits file's row for each line of the run's table, matched by its description."""
    by_about = {row.about: row for row in sheet.spec_rows}
    named = []
    for row in sheet.rows:
        if row.about not in by_about:
            raise DatasheetError(f"the run's row {row.about[:60]!r} is not a row of the limits file")
        named.append(by_about[row.about])
    return named


def specification_section(sheet):
    run, label = sheet.run, sheet.label
    spec, project = sheet.pending
    lines = ["## 7. Specification", "",
             f"The rows of the specification are listed below as the run {label} judged them. "
             "Worst is the value nearest to failing, Where its corner, and Range the span over every corner. "
             "A stretch row is printed and gates nothing. Under every open row stands its reason from the "
             "project's list of open items.", ""]
    table = []
    for row, limits_row in zip(sheet.rows, row_names(sheet)):
        if row.worst:
            span = range_text(finite(row.least), finite(row.greatest)) if row.least and row.greatest else ""
            table.append((limits_row.name, row.about, row.limit, row.worst, row.unit, row.where, span, row.status))
        else:
            table.append((limits_row.name, row.about, row.limit, NOT_MEASURED, row.unit, "", "", row.status))
        if not row.status.startswith("met"):
            note = inputs.pending_note(limits_row.name, spec, project)
            text = note if note else "the list of open items holds no item for this row"
            table.append(("", f"Open: {text}", "", "", "", "", "", ""))
    lines += markdown_table(["Row", "Description", "Limit", "Worst", "Unit", "Where", "Range", "Status"], table)

    lines += [""]

    # a stretch row that judges the figure of a binding row again is shown
    # once, in the table above, so its values are not repeated below
    binding = {row.figure for row in sheet.spec_rows if not row.stretch}
    repeated = {row.name for row in sheet.spec_rows if row.stretch and row.figure in binding}
    lines += [f"The value of every measured row at every corner of the run {label} is listed below. "
              "A row that the configuration holds at fewer corners reads not measured at the others, "
              "and a value taken on the schematic is marked so. A stretch row that judges the figure of "
              "a binding row is not repeated.", ""]
    table = []
    for name, unit in sheet.units.items():
        if (name, LAYOUT) in sheet.values or name in repeated:
            continue
        cells = [value_text(*sheet.values[name, corner]) if (name, corner) in sheet.values else NOT_MEASURED
                 for corner in run.corners]
        table.append((name, unit, *cells))
    lines += markdown_table(["Row", "Unit", *run.corners], table)

    layout = [(name, unit, value_text(*sheet.values[name, LAYOUT])) for name, unit in sheet.units.items()
              if (name, LAYOUT) in sheet.values]
    if layout:
        lines += ["", "The rows taken from the layout, which hold at every corner, are listed below "
                  "from the same run.", ""]
        lines += markdown_table(["Row", "Unit", "Value"], layout)
    return lines


def tuning_section(label, curves, plot_name):
    if curves:
        sentence = (f"Figure 1 shows f against VCTRL on the {TUNE_POINTS}-point grid at every corner of the tune "
                    f"testbench, from the run {label}. Points below the {FLOOR_MHZ} MHz floor of the window "
                    "are printed as 0 by the testbench and left out of the lines. The shaded band is the "
                    f"{KVCO_BAND[0]} to {KVCO_BAND[1]} MHz range over which the kvco_ratio row is taken.")
    else:
        sentence = (f"The tune testbench did not run in the run {label}, so Figure 1 holds only the "
                    f"{KVCO_BAND[0]} to {KVCO_BAND[1]} MHz band of the kvco_ratio row.")
    return ["## 8. Tuning curve", "", sentence, "",
            f"![f against VCTRL at every corner]({plot_name})", "",
            f"Figure 1. f against VCTRL, run {label}."]


def layout_section(sheet, layout_name):
    width, height = sheet.macro.size
    return ["## 9. Layout", "",
            f"Figure 2 shows the layout of `{CONFIG}` that the run {sheet.label} judged, drawn by KLayout in the "
            "kit's own layer colours. The ring's two rows lie above the bias block, and the output buffer stands "
            "at the left of the second row.", "",
            f"![layout of {CONFIG}]({layout_name})", "",
            f"Figure 2. Layout of `{CONFIG}`, {width:g} by {height:g} um, run {sheet.label}."]


def wire_resistance_section(sheet):
    table, point = sheet.wires, sheet.supply_point
    rows, missed = [], False
    for corner in table.corners:
        high, current, reached = (table.line(row, corner) for row in ("range_high", "supply_current", "supply_point"))
        currents = []
        for value, f in ((current.c, reached.c), (current.rc, reached.rc)):
            if point.holds(f):
                currents.append(number_text(value))
            else:
                currents.append(f"{number_text(value)} (at {number_text(f)} MHz)")
                missed = True
        rows.append((corner, number_text(high.c), number_text(high.rc), f"{high.ratio:.3f}", *currents))
    lines = ["## 10. Wire resistance", "",
             "The figures below were measured on Magic's extraction without (c) and with (rc) wire resistance "
             f"of the same build, by the range and power testbenches under `{table.command}` at commit "
             f"{table.commit}.", "",
             *markdown_table(["Corner", "range_high c (MHz)", "range_high rc (MHz)", "rc / c",
                              f"Supply current at {point.middle:g} MHz, c (uA)",
                              f"Supply current at {point.middle:g} MHz, rc (uA)"], rows), ""]
    if missed:
        lines += [f"A supply current marked with a frequency was read where the power testbench's search ended "
                  f"outside the {point.low:g} to {point.high:g} MHz of the supply_point row, so it is not a figure "
                  f"at {point.middle:g} MHz.", ""]
    lines += ["Every row of the specification in section 7 is signed off on the capacitance-only extraction."]
    return lines


def run_section(run, commit):
    facts = [
        ("Configuration", run.name),
        ("Command", signoff_command(run)),
        ("Signoff version", run.version),
        ("Verdict", run.verdict),
        ("Release", "yes" if run.release else "no"),
        ("Commit", commit),
        ("Checks not run", ", ".join(run.not_run) or "none"),
    ]
    return ["## 11. Run", "",
            "Every figure of this datasheet was made by the signoff run below, except the clock output of "
            "section 5, which comes from the signoff sim run named there on the same extracted netlist, and "
            "the wire-resistance figures of section 10, which come from the run named there.", "",
            *markdown_table(["Item", "Value"], facts), "",
            "The checks of the run ended as listed below.", "",
            *markdown_table(["Check", "Status"], run.checks)]


def markdown(command, sheet, plot_name, layout_name):
    lines = [
        "<!-- This file is generated by sulvo.documents.datasheet and must not be edited by hand. -->",
        f"<!-- Command: {command} -->",
        "",
        f"# {CONFIG} on {KITS[sheet.kit.name]['title']}",
        "",
        *introduction(sheet), "",
        *key_figures_section(sheet), "",
        *design_section(sheet.kit, sheet.stages), "",
        *conditions_section(sheet), "",
        *pins_section(sheet), "",
        *output_section(sheet), "",
        *corners_section(sheet.kit, sheet.run, sheet.curves), "",
        *specification_section(sheet), "",
        *tuning_section(sheet.label, sheet.curves, plot_name), "",
        *layout_section(sheet, layout_name), "",
        *wire_resistance_section(sheet), "",
        *run_section(sheet.run, sheet.commit),
    ]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# run folder extras
# --------------------------------------------------------------------------
def output_command(run, folder):
    return f"signoff sim signoff/{run.name}.toml output --out {folder}"


def read_outputs(folder, run_folder, run):
    """Figures of the output testbench at every corner of the run, from a signoff sim run of it.

    signoff run leaves out a testbench that no row names, so the output
    testbench runs under signoff sim, and its extracted netlist must be the
    run's.
    """
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such folder, so run {output_command(run, folder)}")
    netlist = Path("netlists") / f"{CONFIG}.spice"
    if read_text(folder / netlist) != read_text(run_folder / netlist):
        raise DatasheetError(f"{folder / netlist}: not the extracted netlist of the run {run.name}")
    output = folder / "spec" / "output"
    found = sorted(path.name for path in output.iterdir() if path.is_dir()) if output.is_dir() else []
    for name in found:
        if name not in run.corners:
            raise DatasheetError(f"{output / name}: {name!r} is not a corner of the run ({', '.join(run.corners)})")
    missing = [corner for corner in run.corners if corner not in found]
    if missing:
        raise DatasheetError(f"{output}: the output testbench did not run at {', '.join(missing)}")
    return {corner: inputs.read_output(output / corner / "post.log") for corner in run.corners}


def layout_input(folder, gds):
    """The run's fingerprint of the GDS, which must be that of the file drawn."""
    path = folder / "report.json"
    report = json.loads(read_text(path))
    listed = report.get("inputs")
    if not isinstance(listed, dict):
        raise DatasheetError(f"{path}: garbled: inputs is not a table of files")
    digests = [digest for name, digest in listed.items() if Path(name).name == f"{CONFIG}.gds"]
    if len(digests) != 1:
        raise DatasheetError(f"{path}: the run lists {len(digests)} layouts of {CONFIG}, not 1")
    if not gds.is_file():
        raise DatasheetError(f"{gds}: missing, so build the layout the run judged")
    if hashlib.sha256(gds.read_bytes()).hexdigest() != digests[0]:
        raise DatasheetError(f"{gds}: not the layout that the run judged")


def read_first_edges(folder, run):
    """first_edge_ns of the startup testbench at every corner of the run, None where it printed none."""
    bench = folder / "spec" / "startup"
    if not bench.is_dir():
        raise DatasheetError(f"{bench}: missing, so the run holds no startup testbench")
    edges = {}
    for corner in run.corners:
        path = bench / corner / "post.log"
        found = []
        for line in read_text(path).splitlines():
            match = inputs.PRINTED.match(line.strip())
            if match and match.group(1) == "first_edge_ns":
                found.append(match.group(2))
        if len(found) > 1:
            raise DatasheetError(f"{path}: first_edge_ns is printed {len(found)} times")
        value = finite(found[0]) if found else None
        if found and value is None:
            raise DatasheetError(f"{path}: garbled: first_edge_ns = {found[0]!r} is not a number")
        edges[corner] = value
    return edges


def corner_words(corner):
    process, temperature = conditions(corner)
    return f"{process} {temperature} C"


def startup_sentence(run, values, limits, edges):
    """The start-up after a power-up and after a rest at the bottom of the window, from the startup testbench."""
    failing = []
    for corner in run.corners:
        for name in STARTUP_ROWS:
            value = values.get((name, corner))
            if value is None or not limits.row(name).holds(value[0]):
                failing.append(corner)
                break
    low, high = (f"{fraction:g} VDD" for fraction in WINDOW)
    if failing:
        return (f"After a power-up, or after VCTRL has rested at {low}, the block does not start at "
                f"{word_list([corner_words(corner) for corner in failing])}.")
    missing = [corner for corner in run.corners if edges[corner] is None]
    if missing:
        raise DatasheetError(f"both start-up rows hold, but the startup testbench printed no first edge at "
                             f"{', '.join(missing)}")
    latest = max(edges.values())
    return (f"After a power-up (VDD and VCTRL from 0 V in {STARTUP_RAMP * 1e9:g} ns) the first rising edge of OUT at VCTRL = {high} "
            f"comes within {number_text(latest)} ns of the end of the ramp at every corner of the run, and the "
            f"block also starts again after VCTRL has rested at {low}.")


def read_wires(path, kit):
    """The table of make rc, with every corner holding the rows of section 10, and the supply_point row."""
    try:
        table = rc.read(path)
        for corner in table.corners:
            for row in rc.ROWS:
                table.line(row, corner)
        point = load_spec(CONFIG, kit.name).row("supply_point")
        point.bounds()
    except (rc.RcError, SpecError) as error:
        raise DatasheetError(str(error)) from None
    return table, point


def draw_layout(kit, gds):
    try:
        properties = layer_properties(kit.name, os.environ.get("PDK_ROOT"))
        with tempfile.TemporaryDirectory() as scratch:
            png = Path(scratch) / "layout.png"
            render(gds, CONFIG, properties, png)
            return png.read_bytes()
    except PlotError as error:
        raise DatasheetError(str(error)) from None


# --------------------------------------------------------------------------
# command
# --------------------------------------------------------------------------
def command_line(arguments):
    words = ["python3 -m sulvo.documents.datasheet", "--kit", arguments.kit, "--run", arguments.run, "--out", arguments.out]
    for option in ("output", "limits", "pending", "lef", "gds", "rc", "commit"):
        if getattr(arguments, option):
            words += [f"--{option}", getattr(arguments, option)]
    return " ".join(words)


def setup(argv):
    arguments = parser().parse_args(argv)
    if arguments.kit not in KITS:
        raise UsageError(f"--kit {arguments.kit!r} is not a kit of {CONFIG}; allowed: {', '.join(KITS)}")
    if arguments.commit is not None and not re.fullmatch(r"[^\s|<>][^|<>\n]*", arguments.commit):
        raise UsageError(f"--commit {arguments.commit!r} is not a commit name")
    kit = load_kit(arguments.kit)
    stages = load_config(CONFIG, kit.name).get("stages")
    if stages is None:
        raise ConfigError(f"configs/{CONFIG}.toml gives no stages for kit {kit.name}")
    return arguments, kit, stages


def build(arguments, kit, stages):
    folder = Path(arguments.run)
    if not folder.is_dir():
        raise DatasheetError(f"{folder}: no such run folder")
    run = read_report(folder)
    short = kit.name.removeprefix("ihp-")
    if short not in run.name.split("_"):
        raise DatasheetError(f"{folder / 'report.json'}: the run {run.name} is not a {kit.name} run")
    rows = read_table(folder)
    values, units = read_values(folder, run.corners)
    curves = read_tunes(folder, run.corners, kit.vdd)
    commit = arguments.commit or commit_of(ROOT)

    limits = Path(arguments.limits) if arguments.limits else ROOT / "signoff" / f"{run.name}.limits.toml"
    pending = Path(arguments.pending) if arguments.pending else ROOT / "signoff" / "pending"
    lef = Path(arguments.lef) if arguments.lef else ROOT / "views" / short / f"{CONFIG}.lef"
    gds = Path(arguments.gds) if arguments.gds else ROOT / "build" / CONFIG / f"{CONFIG}.gds"
    output = Path(arguments.output) if arguments.output else Path("build") / "signoff" / f"{run.name}_output"
    outputs = read_outputs(output if output.is_absolute() else ROOT / output, folder, run)
    operating, spec_rows = inputs.read_limits(limits)
    if operating.window != WINDOW:
        raise DatasheetError(f"{limits}: the control window is {operating.window[0]:g} to {operating.window[1]:g} "
                             f"VDD, not the {WINDOW[0]:g} to {WINDOW[1]:g} VDD of the tuning grid")
    macro = inputs.read_lef(lef, CONFIG)
    area = values.get(("area", LAYOUT))
    if area is not None:
        inputs.check_area(macro, area[0])
    layout_input(folder, gds)
    try:
        startup = startup_sentence(run, values, read_spec(limits), read_first_edges(folder, run))
    except SpecError as error:
        raise DatasheetError(str(error)) from None
    wires, supply_point = read_wires(Path(arguments.rc) if arguments.rc else rc.table_path(kit.name), kit)

    label = f"{run.name} (`{signoff_command(run)}`, signoff {run.version}, verdict {run.verdict}, commit {commit})"
    output_label = f"`{output_command(run, output)}` at commit {commit}"
    sheet = Sheet(kit, stages, run, commit, label, rows, values, units, curves, operating, spec_rows,
                  inputs.read_pending(pending, run.name), macro, outputs, output_label, wires, supply_point,
                  startup)

    out = Path(arguments.out)
    plot = out.with_name(f"{out.stem}-tuning.svg")
    layout = out.with_name(f"{out.stem}-layout.png")
    credit = f"run {run.name}, signoff {run.version}, verdict {run.verdict}, commit {commit}"
    svg = tuning_svg(curves, kit.vdd, f"{CONFIG} tuning curve on {KITS[kit.name]['title']}", credit)
    png = draw_layout(kit, gds)
    text = markdown(command_line(arguments), sheet, plot.name, layout.name)
    return {out: text.encode(), plot: svg, layout: png}


def main(argv=None):
    try:
        arguments, kit, stages = setup(argv)
    except (UsageError, KitError, ConfigError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2

    # everything is read and drawn before the first file is written
    try:
        files = build(arguments, kit, stages)
        for path, data in files.items():
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_bytes(data)
    except (DatasheetError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {', '.join(str(path) for path in files)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
