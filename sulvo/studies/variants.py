# ==========================================================================
# variants.py  candidate circuit changes on the extracted block of a run
# ==========================================================================
"""Candidate circuit changes measured on the extracted block of a signoff
run before they are drawn.

A variant is a list of edits of the flat extracted netlist (cells.spice)
that a bench run of a signoff run folder simulated: the inverter pair on
another threshold flavour or length, or the ring's PMOS side moved onto a
rail of its own. The bench's own deck (run.sp) then runs again on the
edited copy in a folder of its own, and the bench's own figure reader
judges it. The wiring stays as the layout was extracted, so a variant
measures the circuit change and not a layout of it. The variant `base`
makes no edit and must give the run's own figures back.
"""

import csv
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from sulvo.args import Parser, UsageError
from sulvo.bench import ngspice
from sulvo.bench.figures import BenchError, power_figures, push_figures, range_figures
from sulvo.bench.measure import MeasureError
from sulvo.config import ROOT
from sulvo.documents.datasheet import DatasheetError, commit_of
from sulvo.kits import KitError, load_kit
from sulvo.studies.edges_doc import DocumentError, next_number, written
from sulvo.studies.mismatch_doc import table

BENCHES = {"range": range_figures, "push": push_figures, "power": power_figures}
TABLE   = "variants.csv"
COLUMNS = ("variant", "bench", "corner", "figure", "value")
# the base variant must give the run's own figures back within this
AGAIN   = 1e-6

PFET     = "sky130_fd_pr__pfet_01v8"
NFET     = "sky130_fd_pr__nfet_01v8"
PFET_LVT = "sky130_fd_pr__pfet_01v8_lvt"
PFET_HVT = "sky130_fd_pr__pfet_01v8_hvt"
# nets of the ring's stages: a stage's source nodes, its input and output,
# its load node, and the net that closes the ring
RING     = re.compile(r"^(xring_(xs\d+_[pn]s|[pn]sx|n\d+|ld\d+)|osc)$")
BUFFER   = {"oscb", "OUT"}
NOMINAL_VDD = 1.8


class VariantError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    about: str
    edits: tuple


# --------------------------------------------------------------------------
# devices of a flat netlist line
# --------------------------------------------------------------------------
def terminals(line):
    """Drain, gate, source, body and model of an X line of a kit MOS, or None."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX":
        return None
    positional = [field for field in fields if "=" not in field]
    if len(positional) != 6 or not re.search(r"__[np]fet_", positional[5]):
        return None
    return positional[1:6]


def inverter(line, polarity):
    """An inverter device of a ring stage: gate on a ring node, drain or source on the stage's source node."""
    found = terminals(line)
    if not found:
        return False
    drain, gate, source, _, model = found
    if model != (PFET if polarity == "p" else NFET):
        return False
    node = re.compile(rf"^xring_(xs\d+_{polarity}s|{polarity}sx)$")
    return bool(RING.match(gate)) and (bool(node.match(drain)) or bool(node.match(source)))


def ring_pmos(line):
    """A PMOS of the ring (starving unit, inverter or load), not of the output buffer."""
    found = terminals(line)
    if not found or "__pfet_" not in found[4]:
        return False
    nets = found[:3]
    return any(RING.match(net) for net in nets) and not BUFFER & set(nets)


def replaced(line, field, old, new):
    """The line with the positional field (1 drain, 2 gate, 3 source, 4 body) renamed from old to new."""
    fields = line.split()
    if fields[field] != old:
        return line
    fields[field] = new
    return " ".join(fields)


# --------------------------------------------------------------------------
# edits
# --------------------------------------------------------------------------
def device_edit(select, change):
    """An edit that changes every line that select picks."""
    def edit(lines):
        count = 0
        for index, line in enumerate(lines):
            if select(line):
                lines[index] = change(line)
                count += 1
        return lines, count
    return edit


def with_model(line, model):
    fields = line.split()
    fields[[index for index, field in enumerate(fields) if "=" not in field][5]] = model
    return " ".join(fields)


def scaled(line, factor):
    """The line with its width, junction areas and perimeters scaled."""
    for key in ("w", "ad", "as", "pd", "ps"):
        line = re.sub(rf"\b{key}=([^\s]+)", lambda match, key=key: f"{key}={float(match.group(1)) * factor:.6g}", line)
    return line


def model_edit(polarity, model):
    return device_edit(lambda line: inverter(line, polarity), lambda line: with_model(line, model))


def length_edit(polarity, length):
    return device_edit(lambda line: inverter(line, polarity), lambda line: re.sub(r"\bl=[^\s]+", f"l={length:g}", line))


def inverter_width_edit(polarity, factor):
    """The inverter devices of every stage scaled in width, with their junction areas and perimeters."""
    return device_edit(lambda line: inverter(line, polarity), lambda line: scaled(line, factor))


def gated(line, gate):
    """A MOS, not a dummy, whose gate is on the net."""
    found = terminals(line)
    return bool(found) and found[1] == gate and len(set(found[:4])) > 1


def width_edit(gate, factor):
    """Every MOS whose gate is on the net scaled in width, with its junction areas and perimeters."""
    return device_edit(lambda line: gated(line, gate), lambda line: scaled(line, factor))


def rail_edit(volts, units=2, wp=6, wn=2, length=1.5, track=False):
    """The ring's PMOS side on an ideal rail, its PMOS bias a diode on the rail fed from VBN.

    The PMOS reference units stay on VDD as the V-to-I device's diode, so
    its headroom is unchanged. NMOS units on VBN, as many and as large as
    a stage's sink, feed as many PMOS units of a stage's source on the
    rail, connected as a diode, and their gate vbpr biases every stage.
    """
    def edit(lines):
        count = 0
        for index, line in enumerate(lines):
            if ring_pmos(line):
                for field in (1, 3, 4):
                    line = replaced(line, field, "VDD", "vreg")
                lines[index] = replaced(line, 2, "vbp", "vbpr")
                count += 1
        ends = [index for index, line in enumerate(lines) if line.split()[:1] == [".ends"]]
        if len(ends) != 1:
            raise VariantError(f"the netlist has {len(ends)} .ends lines, expected one")
        added = [f"Xvariant_p{unit} vbpr vbpr vreg vreg {PFET_LVT} w={wp:g} l={length:g}" for unit in range(units)]
        added += [f"Xvariant_n{unit} vbpr vbn VSS VSS {NFET} w={wn:g} l={length:g}" for unit in range(units)]
        if track:
            # the rail follows VDD in proportion, to read the ring's pushing against its own rail
            added.append(f"Evariant_rail vreg_e VSS VDD VSS {volts / NOMINAL_VDD:.9g}")
            added.append("Vvariant_rail vreg vreg_e 0")
        else:
            added.append(f"Vvariant_rail vreg VSS {volts:g}")
        # the rail's current is drawn from VDD, as a regulator without quiescent current would draw it
        added.append("Fvariant_draw VDD VSS Vvariant_rail -1")
        return lines[:ends[0]] + added + lines[ends[0]:], count
    return edit


VARIANTS = {
    "base": Variant("base", "the block as extracted", ()),
    "mp_hvt": Variant("mp_hvt", "inverter PMOS on pfet_01v8_hvt", (model_edit("p", PFET_HVT),)),
    "l250": Variant("l250", "inverter pair 0.25 um long", (length_edit("p", 0.25), length_edit("n", 0.25))),
    "mp_hvt_ln300": Variant("mp_hvt_ln300", "inverter PMOS on pfet_01v8_hvt, inverter NMOS 0.3 um long",
                            (model_edit("p", PFET_HVT), length_edit("n", 0.3))),
    "rail_1v6_ideal": Variant("rail_1v6_ideal", "the ring's PMOS side on an ideal 1.6 V rail (a bound, not a design)",
                              (rail_edit(1.6),)),
    "rail_1v7_ideal": Variant("rail_1v7_ideal", "the ring's PMOS side on an ideal 1.7 V rail (a bound, not a design)",
                              (rail_edit(1.7),)),
    "rail_1v7_ideal_vi150": Variant("rail_1v7_ideal_vi150", "as rail_1v7_ideal, with mvi and mdegc 1.5 times as wide",
                                    (rail_edit(1.7), width_edit("VCTRL", 1.5))),
    "rail_1v7_track": Variant("rail_1v7_track", "as rail_1v7_ideal, with the rail following VDD in proportion "
                              "(the ring's pushing against its own rail)", (rail_edit(1.7, track=True),)),
    "rail_1v7_ideal_inv150": Variant("rail_1v7_ideal_inv150", "as rail_1v7_ideal, with the inverter pair 1.5 times "
                                     "as wide", (rail_edit(1.7), inverter_width_edit("p", 1.5),
                                                 inverter_width_edit("n", 1.5))),
    "rail_1v7_ideal_inv200": Variant("rail_1v7_ideal_inv200", "as rail_1v7_ideal, with the inverter pair twice as "
                                     "wide", (rail_edit(1.7), inverter_width_edit("p", 2.0),
                                              inverter_width_edit("n", 2.0))),
    "rail_1v6_ideal_vi150": Variant("rail_1v6_ideal_vi150", "as rail_1v6_ideal, with mvi and mdegc 1.5 times as wide",
                                    (rail_edit(1.6), width_edit("VCTRL", 1.5))),
}


def edited(text, variant):
    """The netlist with a variant's edits, each of which must change at least one line."""
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for edit in variant.edits:
        lines, count = edit(lines)
        if not count:
            raise VariantError(f"{variant.name}: an edit found no device to change")
    return "\n".join(lines) + "\n"


# --------------------------------------------------------------------------
# runs
# --------------------------------------------------------------------------
def figures_of(bench, folder):
    try:
        found = BENCHES[bench](folder)
    except (BenchError, MeasureError) as error:
        raise VariantError(str(error)) from None
    for name, value in found.items():
        if not math.isfinite(value):
            raise VariantError(f"{folder}: {name} is {value}")
    return found


def run_one(run, out, init, variant, bench, corner):
    """One bench at one corner on the variant's netlist, in a folder of its own."""
    source = Path(run) / "spec" / bench / corner
    for name in ("run.sp", "cells.spice"):
        if not (source / name).is_file():
            raise VariantError(f"{source / name}: no such file")
    folder = Path(out) / variant.name / bench / corner
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(source / "run.sp", folder / "run.sp")
    (folder / "cells.spice").write_text(edited((source / "cells.spice").read_text(errors="replace"), variant))
    try:
        ngspice.run(folder, "run.sp", "run.log", init)
    except ngspice.NgspiceError as error:
        raise VariantError(f"{variant.name} {bench} {corner}: {error}") from None
    return figures_of(bench, folder)


def run_all(run, out, init, variants, benches, corners, jobs):
    tasks = [(variant, bench, corner) for variant in variants for bench in benches for corner in corners]
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_one, run, out, init, *task) for task in tasks]
        results = []
        for task, future in zip(tasks, futures):
            try:
                results.append((task, future.result(), None))
            except VariantError as error:
                results.append((task, {}, str(error)))
    return results


def base_agrees(results, run):
    """The base variant's figures against those of the run's own post logs."""
    for (variant, bench, corner), found, _ in results:
        if variant.name != "base":
            continue
        original = figures_of(bench, Path(run) / "spec" / bench / corner)
        for name, value in original.items():
            if abs(found.get(name, math.nan) - value) > AGAIN * max(1.0, abs(value)):
                raise VariantError(f"base {bench} {corner}: {name} reads {found.get(name)} against the run's "
                                   f"{value}")


def write_table(path, results):
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(COLUMNS)
        for (variant, bench, corner), found, error in results:
            if error:
                writer.writerow([variant.name, bench, corner, "error", error])
            for name, value in found.items():
                writer.writerow([variant.name, bench, corner, name, f"{value:.9g}"])


# --------------------------------------------------------------------------
# document
# --------------------------------------------------------------------------
BEGIN   = "<!-- candidates on the extracted block: begin -->"
END     = "<!-- candidates on the extracted block: end -->"
PUSHING = 0.5
RANGE   = 300.0
CURRENT = 500.0
# the specification's point rows: pushing_point and supply_point, in MHz
PUSH_POINT   = (198.0, 202.0)
SUPPLY_POINT = (297.0, 303.0)


def figure_table(results):
    """variant name -> bench -> corner -> figures, for the runs that did not fail."""
    found = {}
    for (variant, bench, corner), figures, error in results:
        if not error:
            found.setdefault(variant.name, {}).setdefault(bench, {})[corner] = figures
    return found


def marked(value, bad, text):
    return f"**{text}**" if bad(value) else text


def candidate_rows(results, variants, corners):
    """One row of the candidates table a variant: pushing at each corner, its spread and worst, the least
    range_high and the greatest supply current at 300 MHz."""
    found = figure_table(results)
    rows, verdicts = [], {}
    for variant in variants:
        table = found.get(variant.name, {})
        missing = [f"{bench} {corner}" for bench in ("push", "range", "power") for corner in corners
                   if corner not in table.get(bench, {})]
        if missing:
            raise VariantError(f"{variant.name}: no figures for {missing[0]}")
        # a pushing is at 200 MHz only where the push bench found its point
        pushing = [table["push"][corner]["pushing"]
                   if PUSH_POINT[0] <= table["push"][corner]["f_point_mhz"] <= PUSH_POINT[1] else None
                   for corner in corners]
        found_pushing = [value for value in pushing if value is not None]
        high = {corner: table["range"][corner]["f_high_mhz"] for corner in corners}
        low = max(table["range"][corner]["f_low_mhz"] for corner in corners)
        current = {corner: table["power"][corner]["idd_ua"] for corner in corners}
        # a supply current is at 300 MHz only where the power bench found its point
        missed = [corner for corner in corners
                  if not SUPPLY_POINT[0] <= table["power"][corner]["f_point_mhz"] <= SUPPLY_POINT[1]]
        least = min(corners, key=lambda corner: high[corner])
        most = max(corners, key=lambda corner: current[corner])
        worst = max((abs(value) for value in found_pushing), default=math.inf)
        verdicts[variant.name] = (worst <= PUSHING and high[least] >= RANGE and current[most] <= CURRENT
                                  and low <= 100 and not missed and None not in pushing)
        rows.append([variant.name, variant.about,
                     *("**no 200 MHz point**" if value is None else
                       marked(value, lambda v: abs(v) > PUSHING, f"{value:+.3f}") for value in pushing),
                     f"{max(found_pushing) - min(found_pushing):.3f}" if len(found_pushing) > 1 else "",
                     marked(high[least], lambda v: v < RANGE, f"{high[least]:.1f} ({least})"),
                     f"**no 300 MHz point at {', '.join(missed)}**" if missed else
                     marked(current[most], lambda v: v > CURRENT, f"{current[most]:.1f} ({most})")])
    return rows, verdicts


def candidates_section(results, variants, corners, run, command, commit, number):
    rows, verdicts = candidate_rows(results, variants, corners)
    header = ["Variant", "Change", *(f"pushing {corner}" for corner in corners), "Spread",
              "Least range_high (MHz)", "Greatest supply current at 300 MHz (uA)"]
    met = [name for name, ok in verdicts.items() if ok]
    lines = [BEGIN, "<!-- This section is generated by sulvo.studies.variants and must not be edited by hand. -->",
             f"<!-- Command: {command} -->", "",
             f"## {number}. Candidates on the extracted block", "",
             "Each candidate below is a set of edits of the flat extracted netlist of the block that the signoff "
             f"run `{run}` judged (`sulvo/studies/variants.py`). The range, push and power testbenches of that run "
             "run again on the edited copy with their own decks and readers, and with the kit's own ngspice "
             "initialisation. The wiring stays as the layout was extracted, so a candidate measures a circuit "
             "change and not a layout of it, and none of them is drawn. The variant base makes no edit and must "
             "give the run's own figures back.", "",
             "The rail candidates move every PMOS of the ring (starving units, inverters and loads, not the "
             "output buffer) onto a rail of their own. Their PMOS bias is a diode of two PMOS units of a stage's "
             "size on the rail, fed by two NMOS units of a stage's size on VBN, while the PMOS reference units "
             "stay on VDD as the V-to-I device's diode. The rail is an ideal source, whose current a "
             "current-controlled source draws from VDD as a regulator without quiescent current would, so "
             "these candidates bound what a regulator could give and are not designs.", "",
             f"Values outside the pushing row ({-PUSHING:g} to {PUSHING:g}), a range_high below {RANGE:g} MHz "
             f"and a supply current above {CURRENT:g} uA are in bold.", "",
             *table(header, rows, set(range(2, len(header)))), "",
             ("Of these, " + joined(met) + " meet" + ("s" if len(met) == 1 else "")
              + " the pushing, range and supply current rows at every corner above." if met else
              "None of these meets the pushing, range and supply current rows at every corner above."), "",
             f"The figures were made by `{command}` at commit {commit}.", "", END]
    return lines


def joined(words):
    """Words in a sentence: a, b and c."""
    return words[0] if len(words) == 1 else ", ".join(words[:-1]) + " and " + words[-1]


def write_doc(path, results, variants, corners, run, command, commit):
    doc = Path(path)
    if not doc.is_file():
        raise VariantError(f"{doc}: no such file")
    text = doc.read_text()
    try:
        lines = candidates_section(results, variants, corners, run, command, commit, next_number(text, BEGIN))
        doc.write_text(written(text, lines, BEGIN, END))
    except DocumentError as error:
        raise VariantError(str(error)) from None


def parser():
    top = Parser(prog="python3 -m sulvo.studies.variants",
                 description="candidate circuit changes on the extracted block of a signoff run")
    top.add_argument("--run", required=True, help="signoff run folder whose bench runs are edited, build/signoff/NAME")
    top.add_argument("--variants", required=True, help=f"comma-separated, of {' '.join(VARIANTS)}")
    top.add_argument("--benches", default="range,push,power", help=f"comma-separated, of {' '.join(BENCHES)}")
    top.add_argument("--corners", required=True, help="comma-separated corners of the run")
    top.add_argument("--kit", default="sky130", help="kit whose ngspice initialisation the runs read")
    top.add_argument("--jobs", type=int, default=2, help="ngspice runs at once, one thread each")
    top.add_argument("--out", required=True, help="folder of the variants' runs and of their table")
    top.add_argument("--doc", help="study whose candidates section is written from the runs")
    top.add_argument("--command", help="the command named in that section")
    top.add_argument("--commit", help="commit of the runs, read from git where not given")
    return top


def names(text, known, what):
    chosen = [name for name in text.split(",") if name]
    unknown = [name for name in chosen if name not in known]
    if not chosen or unknown:
        raise UsageError(f"unknown or no {what}: {' '.join(unknown) or text!r}")
    return chosen


def run(arguments):
    variants = [VARIANTS[name] for name in names(arguments.variants, VARIANTS, "variant")]
    benches = names(arguments.benches, BENCHES, "bench")
    corners = [corner for corner in arguments.corners.split(",") if corner]
    if not corners:
        raise UsageError("--corners names no corner")
    if not 1 <= arguments.jobs <= 64:
        raise UsageError(f"--jobs is {arguments.jobs}, not from 1 to 64")
    if arguments.doc and not arguments.command:
        raise UsageError("--doc needs --command")
    if not Path(arguments.run).is_dir():
        raise VariantError(f"{arguments.run}: no such folder")
    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        init = ngspice.kit_init(load_kit(arguments.kit))
    except (KitError, ngspice.NgspiceError) as error:
        raise VariantError(str(error)) from None
    results = run_all(arguments.run, out, init, variants, benches, corners, arguments.jobs)
    write_table(out / TABLE, results)
    failed = [(task, error) for task, _, error in results if error]
    for (variant, bench, corner), found, error in results:
        shown = " ".join(f"{name}={value:.6g}" for name, value in found.items()) or f"failed: {error}"
        print(f"{variant.name} {bench} {corner}: {shown}", flush=True)
    base_agrees(results, arguments.run)
    if failed:
        raise VariantError(f"{len(failed)} of {len(results)} runs failed, see {out / TABLE}")
    if arguments.doc:
        commit = arguments.commit or commit_of(ROOT)
        write_doc(arguments.doc, results, variants, corners, arguments.run, arguments.command or "", commit)
        print(f"variants: wrote the candidates section of {arguments.doc}")
    return 0


def main(argv=None):
    try:
        return run(parser().parse_args(argv))
    except UsageError as error:
        print(f"variants: {error}", file=sys.stderr)
        return 2
    except (VariantError, DatasheetError, OSError) as error:
        print(f"variants: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
