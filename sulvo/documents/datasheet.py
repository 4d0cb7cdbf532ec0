# ==========================================================================
# datasheet.py  adc_clock datasheet from a signoff run
# ==========================================================================

import csv
import io
import json
import math
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from sulvo.args import Parser, UsageError
from sulvo.bench.spec import FLOOR_MHZ, KVCO_BAND_MHZ as KVCO_BAND, LOAD, TUNE_POINTS, WINDOW
from sulvo.config import ROOT, ConfigError, load_config
from sulvo.kits import KitError, load_kit

TABLE_HEADER   = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER  = ["row", "where", "value", "unit", "netlist"]
TUNE_HEADER    = ["vctrl_v", "f_mhz"]
GRID_TOLERANCE = 1e-3            # V
HASH_SALT      = "sulvo-datasheet"
NOT_MEASURED   = "not measured"
CONFIG         = "adc_clock"

KITS = {
    "sky130":     {"title": "SKY130", "isolation": "a deep n-well"},
    "ihp-sg13g2": {"title": "SG13G2", "isolation": "an nBuLay"},
}

CORNER_NAME = re.compile(r"^(tt|ss|ff)_(m?)(\d+)$")
LAYOUT      = "layout"
PASSIVES    = {"tt": "nominal", "ss": "high", "ff": "low"}
COLOURS     = {"tt": "#222222", "ss": "#1f5fa8", "ff": "#c0392b"}
DASHES      = {-40: "--", 27: "-", 125: ":"}


class DatasheetError(Exception):
    pass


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
    return top


# --------------------------------------------------------------------------
# reading
# --------------------------------------------------------------------------
def read_text(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: garbled: not UTF-8 text") from None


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

    vctrl, frequency = [], []
    for line_number, line in enumerate(lines[1:], start=2):
        fields = line.strip().split(",")
        values = [finite(field) for field in fields]
        if len(fields) != 2 or None in values:
            raise DatasheetError(f"{path}: garbled: line {line_number} is not two numbers: {line!r}")
        if values[1] < 0:
            raise DatasheetError(f"{path}: garbled: line {line_number} has a negative frequency")
        if vctrl and values[0] <= vctrl[-1]:
            raise DatasheetError(f"{path}: garbled: line {line_number}: VCTRL does not rise")
        vctrl.append(values[0])
        frequency.append(values[1])

    low, high = (fraction * vdd for fraction in WINDOW)
    if abs(vctrl[0] - low) > GRID_TOLERANCE or abs(vctrl[-1] - high) > GRID_TOLERANCE:
        raise DatasheetError(f"{path}: the grid runs from {vctrl[0]:g} to {vctrl[-1]:g} V, "
                             f"not {low:g} to {high:g} V")
    return vctrl, frequency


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
    for corner, (vctrl, frequency) in curves.items():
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
def markdown_table(header, rows):
    widths = [max(len(str(line[column])) for line in [header, *rows]) for column in range(len(header))]
    lines = ["| " + " | ".join(str(cell).ljust(width) for cell, width in zip(line, widths)) + " |"
             for line in [header, *rows]]
    lines.insert(1, "|" + "|".join("-" * (width + 2) for width in widths) + "|")
    return lines


def value_text(value, netlist):
    text = f"{value[0]:.5g} to {value[1]:.5g}" if isinstance(value, tuple) else f"{value:.5g}"
    return text if netlist == "layout" else f"{text} ({netlist})"


def volts(value):
    return f"{value:.3g} V"


def design_section(kit, stages):
    words = KITS[kit.name]
    low, high = (fraction * kit.vdd for fraction in WINDOW)
    return [
        "## 1. Design",
        "",
        f"`{CONFIG}` is a current-starved ring VCO with its bias block. It is the clock source of a "
        "mixed-signal tile whose supply is shared with digital logic. "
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
        "by VCTRL. The pushing study (doc/pushing-sky130.md) gates all of it by VCTRL, because this ring "
        "adds a VDD sensitivity of its own.",
        "",
        "Every stage carries a load inverter on its output. The last stage's load inverter is the "
        "first stage of the output buffer and the others are dummies, so every ring node sees the same "
        f"load. VCTRL tunes the ring over the window {volts(low)} to {volts(high)} ({WINDOW[0]:g} VDD to {WINDOW[1]:g} VDD).",
    ]


def ports_section(kit):
    low, high = (fraction * kit.vdd for fraction in WINDOW)
    ports = [
        ("VDD", "supply", f"shared supply ({volts(kit.vdd)})"),
        ("VSS", "supply", "ground of the isolated well, the ring and the bias block"),
        ("VSUB", "supply", "substrate ring outside the isolation"),
        ("VCTRL", "input", f"control voltage, window {volts(low)} to {volts(high)}"),
        ("OUT", "output", f"rail-to-rail clock, {LOAD * 1e15:g} fF load in every testbench"),
    ]
    return ["## 2. Ports", "", f"The ports of `{CONFIG}` are listed below.", "",
            *markdown_table(["Port", "Direction", "Function"], ports)]


def corners_section(kit, run, curves):
    rows = []
    for corner in run.corners:
        process, temperature = conditions(corner)
        rows.append((corner, process, f"{temperature} C", volts(kit.vdd), PASSIVES[process],
                     "yes" if corner in curves else "no"))
    return ["## 3. Corners", "",
            f"The run {run.name} covered the corners below. The supply is nominal at every corner, and "
            "the binding rows are measured on the extracted netlists.", "",
            *markdown_table(["Corner", "Process", "Temperature", "VDD", "Passives", "Tuning curve"], rows)]


def specification_section(run, label, rows, values, units):
    lines = ["## 4. Specification", "",
             f"The rows of the specification are listed below as the run {label} judged them. "
             "Worst is the value nearest to failing, Where its corner, and Least and Greatest the range "
             "over every corner. Stretch rows are printed and gate nothing.", ""]
    table = []
    for row in rows:
        if row.worst:
            table.append((row.about, row.limit, row.worst, row.unit, row.where, row.least, row.greatest, row.status))
        else:
            table.append((row.about, row.limit, NOT_MEASURED, row.unit, "", "", "", row.status))
    lines += markdown_table(TABLE_HEADER, table)

    lines += [""]
    if not units:
        lines += [f"No row was measured at any corner of the run {label}, so the table of values "
                  "at every corner is empty."]
        return lines
    lines += [f"The value of every measured row at every corner of the run {label} is listed below. "
              "A row that the configuration holds at fewer corners reads not measured at the others, "
              "and a value taken on the schematic is marked so.", ""]
    table = []
    for name, unit in units.items():
        if (name, LAYOUT) in values:
            continue
        cells = [value_text(*values[name, corner]) if (name, corner) in values else NOT_MEASURED
                 for corner in run.corners]
        table.append((name, unit, *cells))
    lines += markdown_table(["Row", "Unit", *run.corners], table)

    layout = [(name, unit, value_text(*values[name, LAYOUT])) for name, unit in units.items()
              if (name, LAYOUT) in values]
    if layout:
        lines += ["", f"The rows taken from the layout, which hold at every corner, are listed below "
                  f"from the same run.", ""]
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
    return ["## 5. Tuning curve", "", sentence, "",
            f"![f against VCTRL at every corner]({plot_name})", "",
            f"Figure 1. f against VCTRL, run {label}."]


def run_section(run, commit):
    facts = [
        ("Configuration", run.name),
        ("Signoff version", run.version),
        ("Verdict", run.verdict),
        ("Release", "yes" if run.release else "no"),
        ("Commit", commit),
        ("Checks not run", ", ".join(run.not_run) or "none"),
    ]
    return ["## 6. Run", "",
            "Every figure of this datasheet was made by the signoff run below.", "",
            *markdown_table(["Item", "Value"], facts), "",
            "The checks of the run ended as listed below.", "",
            *markdown_table(["Check", "Status"], run.checks)]


def markdown(command, kit, stages, run, commit, rows, values, units, curves, plot_name):
    label = f"{run.name} (signoff {run.version}, verdict {run.verdict}, commit {commit})"
    lines = [
        "<!-- This file is generated by sulvo.documents.datasheet and must not be edited by hand. -->",
        f"<!-- Command: {command} -->",
        "",
        f"# {CONFIG} on {KITS[kit.name]['title']}",
        "",
        *design_section(kit, stages), "",
        *ports_section(kit), "",
        *corners_section(kit, run, curves), "",
        *specification_section(run, label, rows, values, units), "",
        *tuning_section(label, curves, plot_name), "",
        *run_section(run, commit),
    ]
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# command
# --------------------------------------------------------------------------
def command_line(arguments):
    words = ["python3 -m sulvo.documents.datasheet", "--kit", arguments.kit, "--run", arguments.run, "--out", arguments.out]
    if arguments.commit:
        words += ["--commit", arguments.commit]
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

    out = Path(arguments.out)
    plot = out.with_name(f"{out.stem}-tuning.svg")
    label = f"run {run.name}, signoff {run.version}, verdict {run.verdict}, commit {commit}"
    svg = tuning_svg(curves, kit.vdd, f"{CONFIG} tuning curve on {KITS[kit.name]['title']}", label)
    text = markdown(command_line(arguments), kit, stages, run, commit, rows, values, units, curves, plot.name)
    return {out: text.encode(), plot: svg}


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
    print(f"datasheet: wrote {' and '.join(str(path) for path in files)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
