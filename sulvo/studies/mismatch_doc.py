# ==========================================================================
# mismatch_doc.py  mismatch budget document and worst mc corner
# ==========================================================================

import csv
import io
import math
import re
import sys
from pathlib import Path

from sulvo.args import Parser, UsageError
from sulvo.bench.points import PointsError, limits_of
from sulvo.bench.spec import SpecError
from sulvo.config import ROOT
from sulvo.documents.datasheet import DatasheetError, commit_of
from sulvo.studies.mismatch import COLUMNS, FOLDER, SHIFT_MV, TABLE

CONFIG      = "signoff/adc_clock_sky130.toml"
ROW         = "mismatch"
BENCH       = "budget"
TYPICAL     = "tt_27"
TOLERANCE   = 0.25
VALUES      = ("row", "where", "value", "unit", "netlist")
STATISTIC   = re.compile(r"(\S+), sigma/mean of (\d+) samples")
GENERATOR   = "sulvo.studies.mismatch_doc"


class DocumentError(Exception):
    pass


def parser():
    top = Parser(prog=f"python3 -m {GENERATOR}", description="mismatch budget document of adc_clock")
    commands = top.add_subparsers(dest="action", required=True)
    corners = commands.add_parser("corners", help="print tt_27 and the worst corner of the mc run")
    corners.add_argument("--mc", required=True, help="signoff run folder of the mc bench")
    corners.add_argument("--config", default=CONFIG)
    write = commands.add_parser("write", help="write the document")
    write.add_argument("--mc", required=True, help="signoff run folder of the mc bench")
    write.add_argument("--budget", required=True, help="signoff run folder of the budget bench")
    write.add_argument("--config", default=CONFIG)
    write.add_argument("--command", required=True, help="the command that made both runs")
    write.add_argument("--commit", help="commit of the runs, read from git where not given")
    write.add_argument("--out", required=True)
    return top


# --------------------------------------------------------------------------
# mc run
# --------------------------------------------------------------------------
def mc_values(path, corners, row=ROW):
    """sigma/mean of the row at every corner of a values.csv, with the sample count."""
    path = Path(path)
    if not path.is_file():
        raise DocumentError(f"{path}: no such file")
    try:
        lines = list(csv.reader(io.StringIO(path.read_text(errors="replace"))))
    except csv.Error as error:
        raise DocumentError(f"{path}: garbled: {error}") from None
    if not lines or [field.strip() for field in lines[0]] != list(VALUES):
        raise DocumentError(f"{path}: garbled: the first line is not the header {','.join(VALUES)}")

    found = {}
    for number, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES):
            raise DocumentError(f"{path}: garbled: line {number} has {len(fields)} fields, not {len(VALUES)}")
        if fields[0] != row:
            continue
        match = STATISTIC.fullmatch(fields[1])
        if not match:
            continue
        corner, samples = match.group(1), int(match.group(2))
        try:
            value = float(fields[2])
        except ValueError:
            raise DocumentError(f"{path}: garbled: line {number}: {row} at {corner} is {fields[2]!r}") from None
        if not (math.isfinite(value) and value > 0):
            raise DocumentError(f"{path}: line {number}: {row} at {corner} is {fields[2]}")
        if corner in found:
            raise DocumentError(f"{path}: garbled: line {number} repeats {row} at {corner}")
        found[corner] = (value, samples)

    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise DocumentError(f"{path}: no {row} at {' '.join(missing)}")
    return {corner: found[corner] for corner in corners}


def worst(values):
    """The corner of the greatest sigma/mean; the first in corner order on a tie."""
    if not values:
        raise DocumentError("no corner to choose from")
    return max(values, key=lambda corner: values[corner][0])


def budget_corners(values):
    chosen = worst(values)
    return [TYPICAL] if chosen == TYPICAL else [TYPICAL, chosen]


def agrees(budget, measured, tolerance=TOLERANCE):
    return abs(budget / measured - 1) <= tolerance


# --------------------------------------------------------------------------
# budget run
# --------------------------------------------------------------------------
def read_budget(path):
    """Rows of one corner's budget table, numbers converted."""
    path = Path(path)
    if not path.is_file():
        raise DocumentError(f"{path}: no such file")
    rows = list(csv.DictReader(io.StringIO(path.read_text(errors="replace"))))
    if not rows:
        raise DocumentError(f"{path}: holds no group")
    if list(rows[0]) != list(COLUMNS):
        raise DocumentError(f"{path}: garbled: the columns are not {','.join(COLUMNS)}")
    numeric = ("w_um", "l_um", "mult", "count", "sensitivity_per_v", "sigma_vt_mv", "contribution_pct", "share_pct")
    for number, row in enumerate(rows, start=2):
        for key in numeric:
            try:
                row[key] = float(row[key])
            except (TypeError, ValueError):
                raise DocumentError(f"{path}: garbled: line {number}: {key} is {row[key]!r}") from None
            if not math.isfinite(row[key]):
                raise DocumentError(f"{path}: line {number}: {key} is {row[key]}")
    return rows


def budget_total(rows):
    return math.sqrt(sum(row["contribution_pct"] ** 2 for row in rows)) / 100


def budget_table(folder, corner):
    return read_budget(Path(folder) / "spec" / BENCH / corner / FOLDER / TABLE)


# --------------------------------------------------------------------------
# document
# --------------------------------------------------------------------------
def table(header, rows, right):
    """A Markdown table with its columns padded, right-aligned where asked."""
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]

    def line(cells):
        return "| " + " | ".join(str(cell).rjust(width) if index in right else str(cell).ljust(width)
                                 for index, (cell, width) in enumerate(zip(cells, widths))) + " |"

    rule = "|" + "|".join("-" * (width + 1) + ":" if index in right else "-" * (width + 2)
                          for index, width in enumerate(widths)) + "|"
    return [line(header), rule, *(line(row) for row in rows)]


def group_rows(rows):
    ordered = sorted(rows, key=lambda row: -row["share_pct"])
    lines = []
    for row in ordered:
        lines.append([row["name"], f"{row['gate']}; {row['drain_source'].replace(' ', ', ')}", f"{row['count']:g}", f"{row['w_um']:g}/{row['l_um']:g}",
                      row["model"], f"{row['sensitivity_per_v']:+.3f}", f"{row['sigma_vt_mv']:.2f}",
                      f"{row['contribution_pct']:.3f}", f"{row['share_pct']:.1f}"])
    return lines


HEADER = ["Group", "Gate; drain and source nets", "Count", "W/L (um)", "Model",
          "Sensitivity (1/V)", "sigma(Vt) (mV)", "Contribution (%)", "Share (%)"]


def corner_section(number, corner, rows, measured, samples, worst_corner):
    budget = budget_total(rows)
    ratio = budget / measured
    why = "the typical corner" if corner == TYPICAL else "the corner of the greatest sigma/mean in the mc run"
    if corner == TYPICAL and corner == worst_corner:
        why += ", which is also the worst corner of the mc run"
    lines = [f"## {number}. Budget at {corner}", "",
             f"{corner} is {why}. The groups below are listed by their share of the variance.", ""]
    lines += table(HEADER, group_rows(rows), right={2, 5, 6, 7, 8})
    lines += ["", f"The budget and the mc testbench of the same build at {corner} are compared below.", ""]
    lines += table(["Figure", "sigma/mean of f (%)"],
                   [["Budget, all groups", f"{budget * 100:.3f}"],
                    [f"mc testbench, {samples} samples", f"{measured * 100:.3f}"],
                    ["Budget over mc", f"{ratio:.3f}"]], right={1})
    return lines


def document(sections, values, command, commit, config):
    corners = [corner for corner, _ in sections]
    worst_corner = worst(values)
    lines = [f"<!-- This file is generated by {GENERATOR} and must not be edited by hand. -->",
             f"<!-- Command: {command} -->", "",
             "# adc_clock mismatch budget on SKY130", "",
             "## 1. Design", "",
             "The frequency of `adc_clock` follows the starving current of its 13 stages. The bias block turns "
             "VCTRL into a current in mvi, degenerated by mdegc, and copies it through the PMOS reference units "
             "(gate VBP) and the NMOS reference units (gate VBN) to the current sources and sinks of every stage. "
             "A threshold error of a reference unit moves the current of all 13 stages together, whereas that of "
             "a stage device moves one stage and is averaged over the ring.", "",
             "In the continuous models of the PDK, local mismatch enters each MOS only as a threshold shift "
             "(delvto), drawn with a standard deviation of sw_mm_vth0 of its model over the square root of "
             "W L mult. For nfet_01v8 the kit multiplies that draw by a geometry factor that grows for short and "
             "narrow devices, while pfet_01v8 and pfet_01v8_lvt apply none. The sigma(Vt) below is read from the "
             "kit's own delvto expression at each device's size, so the factor is included.", "",
             "Every MOS of the extracted netlist that is not a dummy is grouped by model, W, L, gate net and the "
             "nets of its drain and source, with the stage indices of the ring folded, so one group holds either "
             "the units of one node or the same device in every stage. The budget testbench places the devices "
             "of a group on a copy of their kit subcircuit whose delvto takes an added shift, and runs them at "
             f"+{SHIFT_MV:g} mV and -{SHIFT_MV:g} mV at the VCTRL that the mc testbench keeps for 200 MHz at the "
             "corner. The central difference of ln f is the group's sensitivity S. As the devices of a group "
             "are alike, the group adds |S| sigma(Vt) / sqrt(n) to sigma/mean of f, and the groups add in "
             "quadrature.", "",
             "The shift is made in delvto, where the kit draws local mismatch, and not by a source in series "
             "with the gate, because on pfet_01v8_lvt a gate source overstates the sensitivity.", ""]
    number = 2
    for corner, rows in sections:
        measured, samples = values[corner]
        lines += corner_section(number, corner, rows, measured, samples, worst_corner) + [""]
        number += 1

    samples = values[corners[0]][1]
    lines += [f"## {number}. Limits of the method", "",
              "The budget is linear in the threshold shifts, which holds while a shift of one sigma moves f "
              "by a few percent. It counts each group's devices as equally sensitive, so a group whose "
              "devices differ in sensitivity is underestimated by the spread among them. The mc testbench "
              f"estimates sigma/mean from {samples} samples, whose relative standard error is about "
              f"{100 / math.sqrt(2 * (samples - 1)):.0f} %. The budget must "
              f"lie within {TOLERANCE * 100:g} % of the mc figure at every corner above, or the generator "
              "stops without writing this document.", ""]
    number += 1
    runs = ", ".join(corners)
    lines += [f"## {number}. Runs", "",
              f"The figures above were made by `{command}` at commit {commit}, which ran the mc testbench of "
              f"`{config}` at all its corners, then the budget testbench at {runs}, and wrote this document. "
              "signoff run leaves out the budget testbench, as no row names it, so it runs under signoff sim "
              "alone.", ""]
    return "\n".join(lines)


# --------------------------------------------------------------------------
# command line
# --------------------------------------------------------------------------
def corners_of(config):
    try:
        limits = limits_of(config)
        return limits.row(ROW).corners or limits.corner_names
    except (PointsError, SpecError) as error:
        raise DocumentError(str(error)) from None


def run(arguments):
    corners = corners_of(arguments.config)
    values = mc_values(Path(arguments.mc) / "spec" / "values.csv", corners)
    if arguments.action == "corners":
        print(",".join(budget_corners(values)))
        return 0

    chosen = budget_corners(values)
    sections = [(corner, budget_table(arguments.budget, corner)) for corner in chosen]
    for corner, rows in sections:
        measured = values[corner][0]
        if not agrees(budget_total(rows), measured):
            raise DocumentError(f"budget {budget_total(rows):.4f} at {corner} is not within "
                                f"{TOLERANCE * 100:g} % of the mc figure {measured:.4f}")
    commit = arguments.commit or commit_of(ROOT)
    text = document(sections, values, arguments.command, commit, arguments.config)
    Path(arguments.out).write_text(text)
    print(f"mismatch_doc: wrote {arguments.out}")
    return 0


def main(argv=None):
    try:
        return run(parser().parse_args(argv))
    except UsageError as error:
        print(f"mismatch_doc: {error}", file=sys.stderr)
        return 2
    except (DocumentError, DatasheetError, OSError) as error:
        print(f"mismatch_doc: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
