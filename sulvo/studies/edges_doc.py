# ==========================================================================
# edges_doc.py  the terms of the pushing, as a section of the pushing study
# ==========================================================================
"""Writes the section of `doc/pushing-sky130.md` that splits the pushing of
the block into the terms of one stage's edges, from a signoff sim run of the
edges bench, and checks each corner against the push bench of a signoff run
of the same build."""

import math
import sys
from pathlib import Path

from sulvo.args import Parser, UsageError
from sulvo.bench.measure import printed_lines
from sulvo.config import ROOT
from sulvo.documents.datasheet import DatasheetError, commit_of
from sulvo.studies.edges import EDGES, TERMS
from sulvo.studies.mismatch_doc import table
from sulvo.studies.pushing import StudyError, read_values

GENERATOR = "sulvo.studies.edges_doc"
BENCH     = "edges"
BEGIN     = "<!-- terms of the pushing: begin -->"
END       = "<!-- terms of the pushing: end -->"
# the terms' sum must meet the pushing of the same runs within this
RESIDUAL  = 0.25
# the edges deck's pushing must meet the push bench's within this
AGREEMENT = 0.05
NAMES     = {"current": "charging current (replica at VDD/2)", "shape": "shape of the current in the edge",
             "stored": "charge stored on the starving node", "crowbar": "crowbar (device turning off)",
             "capacitance": "capacitance of the output node", "swing": "swing to VDD/2"}


class DocumentError(Exception):
    pass


def parser():
    top = Parser(prog=f"python3 -m {GENERATOR}", description="terms of the pushing of adc_clock")
    top.add_argument("--edges", required=True, help="signoff sim run folder of the edges bench")
    top.add_argument("--push", required=True, help="signoff run folder whose push figures the terms must meet")
    top.add_argument("--corners", required=True, help="corners of the edges run, comma-separated")
    top.add_argument("--command", required=True, help="the command that made the edges run")
    top.add_argument("--commit", help="commit of the run, read from git where not given")
    top.add_argument("--doc", required=True, help="the pushing study, whose terms section is written")
    return top


# --------------------------------------------------------------------------
# inputs
# --------------------------------------------------------------------------
def figures(folder, corner):
    """Every figure that the edges bench printed at a corner, as numbers."""
    path = Path(folder) / "spec" / BENCH / corner / "command.log"
    if not path.is_file():
        raise DocumentError(f"{path}: no such file")
    found = {}
    for name, value in printed_lines(path.read_text(errors="replace")):
        try:
            number = float(value)
        except ValueError:
            raise DocumentError(f"{path}: {name} is {value!r}, not a number") from None
        if name in found:
            raise DocumentError(f"{path}: {name} is printed twice")
        if not math.isfinite(number):
            raise DocumentError(f"{path}: {name} is {value}")
        found[name] = number
    needed = ["pushing", "terms_sum", "residual", "f_nominal_mhz", "vctrl_v", "stage",
              *(f"term_{term}" for term in TERMS),
              *(f"{edge}_{key}" for edge in EDGES for key in ("delay_ps", "q_cs_fc", "q_st_fc", "q_cb_fc",
                                                             "capacitance_ff", "swing_v", "i_dc_ua", "shape")),
              *(f"{edge}_term_{term}" for edge in EDGES for term in TERMS)]
    missing = [name for name in needed if name not in found]
    if missing:
        raise DocumentError(f"{path}: no figure {missing[0]}")
    return found


def push_values(folder):
    """pushing at every corner of a signoff run's spec/values.csv."""
    try:
        values = read_values(folder)
    except StudyError as error:
        raise DocumentError(f"garbled or missing values: {error}") from None
    return {where: value for (row, where), value in values.items() if row == "pushing"}


def checked(corner, found, bench):
    """The corner's figures, once its terms meet its own pushing and its pushing the push bench's."""
    if abs(found["residual"]) > RESIDUAL:
        raise DocumentError(f"{corner}: the terms add up to {found['terms_sum']:+.3f} against a pushing of "
                            f"{found['pushing']:+.3f}, more than {RESIDUAL:g} apart")
    if corner not in bench:
        raise DocumentError(f"{corner}: the push run has no pushing at this corner")
    if abs(found["pushing"] - bench[corner]) > AGREEMENT:
        raise DocumentError(f"{corner}: the edges deck reads a pushing of {found['pushing']:+.3f} against "
                            f"{bench[corner]:+.3f} from the push bench, more than {AGREEMENT:g} apart")
    return found


# --------------------------------------------------------------------------
# section
# --------------------------------------------------------------------------
def spread(rows, name):
    values = [found[name] for _, found in rows]
    return max(values) - min(values)


def section(rows, bench, command, commit, number):
    corners = [corner for corner, _ in rows]
    stage = int(rows[0][1]["stage"])
    lines = [BEGIN, f"<!-- This section is generated by {GENERATOR} and must not be edited by hand. -->",
             f"<!-- Command: {command} -->", "",
             f"## {number}. Terms of the pushing", "",
             "The edges testbench (`sulvo/studies/edges.py`, which writes `edges.sp` into each run folder) "
             "runs the extracted block at the VCTRL that the mc testbench keeps for 200 MHz at the corner, at "
             "VDD -5 %, nominal and +5 % with VCTRL held, as the push testbench does. It reads the channel "
             "current of every device of one plain stage of the ring (stage "
             f"{stage}) from ngspice's [id], which leaves out the junction and overlap currents, and a copy "
             "of the stage's starving devices on the same bias buses with its drain held at VDD/2.", "",
             "Each edge runs from the crossing of VDD/2 by the stage's input to that by its output. Over "
             "that delay t the starving device delivers Q_cs, the inverter device that turns on passes Q_on, "
             "and the device that turns off takes the crowbar charge Q_cb from the output. The starving node "
             "gives Q_st = Q_on - Q_cs from its own capacitance, and the output takes Q_node = Q_on - Q_cb "
             "over its swing dV, so its capacitance is C = Q_node / dV and", "",
             "    t = (C dV + Q_cb - Q_st) / (I_dc s)", "",
             "with I_dc the copy's current and s = Q_cs / (t I_dc) the shape of the current in the edge. The "
             "period is the number of stages times the sum of a stage's two edges, so the pushing is minus "
             "the delay-weighted sum of the relative change of t over the relative change of VDD. Each term "
             "below is its part of that sum, taken as the push testbench takes f: the change between -5 % "
             "and +5 % over the nominal value, over the relative supply step. The rise is the output's "
             "rising edge (starving PMOS, crowbar through the inverter NMOS), the fall its reverse.", ""]

    header = ["Term", *corners, "Spread"]
    body = []
    for term in TERMS:
        body.append([NAMES[term], *(f"{found[f'term_{term}']:+.3f}" for _, found in rows),
                     f"{spread(rows, f'term_{term}'):.3f}"])
    body.append(["sum of the terms", *(f"{found['terms_sum']:+.3f}" for _, found in rows),
                 f"{spread(rows, 'terms_sum'):.3f}"])
    body.append(["pushing of the same runs", *(f"{found['pushing']:+.3f}" for _, found in rows),
                 f"{spread(rows, 'pushing'):.3f}"])
    body.append(["pushing of the push testbench", *(f"{bench[corner]:+.3f}" for corner in corners), ""])
    lines += ["The terms of both edges together at each corner are listed below.", "",
              *table(header, body, set(range(1, len(header)))), ""]

    ranked = sorted(TERMS, key=lambda term: -spread(rows, f"term_{term}"))
    lines += [f"The two terms that move most between the corners are the {NAMES[ranked[0]]} "
              f"({spread(rows, f'term_{ranked[0]}'):.2f}) and the {NAMES[ranked[1]]} "
              f"({spread(rows, f'term_{ranked[1]}'):.2f}), against a spread of the pushing of "
              f"{spread(rows, 'pushing'):.2f} and a window of 1.0 for the row.", ""]

    header = ["Corner", "Edge", "t (ps)", "Q_cs (fC)", "Q_st (fC)", "Q_cb (fC)", "C (fF)", "dV (V)",
              "I_dc (uA)", "s", *(term for term in TERMS)]
    body = []
    for corner, found in rows:
        for edge in EDGES:
            body.append([corner, edge,
                         *(f"{found[f'{edge}_{key}']:.{digits}f}"
                           for key, digits in (("delay_ps", 1), ("q_cs_fc", 2), ("q_st_fc", 2), ("q_cb_fc", 2),
                                               ("capacitance_ff", 2), ("swing_v", 3), ("i_dc_ua", 1),
                                               ("shape", 3))),
                         *(f"{found[f'{edge}_term_{term}']:+.3f}" for term in TERMS)])
    lines += ["Each edge at the nominal supply, with its terms, is listed below. Every figure is the mean over "
              "the whole edges of the counted window.", "",
              *table(header, body, set(range(2, len(header)))), ""]

    lines += [f"The terms are made by `{command}` at commit {commit}. Their sum must lie within {RESIDUAL:g} "
              "of the pushing of the same runs, and that pushing within "
              f"{AGREEMENT:g} of the push testbench's at the corner, or the generator stops without writing "
              "this section. The sum is linear in the changes, so the residual is the terms' second order "
              "and the change of the probed stage against the ring's mean.", "", END]
    return lines


def written(text, lines, begin=BEGIN, end=END):
    """The document with a marked section replaced, or appended where it has none."""
    old = text.splitlines()
    if old.count(begin) != old.count(end) or old.count(begin) > 1:
        raise DocumentError(f"the document holds the markers {begin} and {end} other than once each")
    if begin in old:
        start, stop = old.index(begin), old.index(end)
        if stop < start:
            raise DocumentError(f"the document's section {begin} ends before it begins")
        new = old[:start] + lines + old[stop + 1:]
    else:
        new = old + ([""] if old and old[-1] else []) + lines
    return "\n".join(new) + "\n"


def next_number(text, begin=BEGIN):
    """The number of the section after the last numbered one before a marked section."""
    numbers = []
    for line in text.splitlines():
        if line == begin:
            break
        if line.startswith("## ") and line[3:].split(".")[0].isdigit():
            numbers.append(int(line[3:].split(".")[0]))
    return max(numbers, default=0) + 1


def run(arguments):
    corners = [corner for corner in arguments.corners.split(",") if corner]
    if not corners:
        raise UsageError("--corners names no corner")
    bench = push_values(arguments.push)
    rows = [(corner, checked(corner, figures(arguments.edges, corner), bench)) for corner in corners]
    doc = Path(arguments.doc)
    if not doc.is_file():
        raise DocumentError(f"{doc}: no such file")
    text = doc.read_text()
    commit = arguments.commit or commit_of(ROOT)
    doc.write_text(written(text, section(rows, bench, arguments.command, commit, next_number(text))))
    print(f"edges_doc: wrote the terms section of {doc}")
    return 0


def main(argv=None):
    try:
        return run(parser().parse_args(argv))
    except UsageError as error:
        print(f"edges_doc: {error}", file=sys.stderr)
        return 2
    except (DocumentError, DatasheetError, OSError) as error:
        print(f"edges_doc: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
