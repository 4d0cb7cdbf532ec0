# ==========================================================================
# pushing.py  pushing study of the supply-proportional fraction
# ==========================================================================

import argparse
import csv
import sys
from dataclasses import dataclass
from pathlib import Path

from sulvo.bench.measure import MeasureError, printed_once
from sulvo.bench.spec import FLOOR_MHZ, WINDOW, SpecError, load
from sulvo.config import ConfigError, load_config
from sulvo.kits import KitError, load_kit
from sulvo.readings.supply_check import CheckError, dc_runs, figures, sensitivity
from sulvo.vco.bias import BiasSizes
from sulvo.vco.ring import Sizes

CONFIG = "adc_clock"


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Variant:
    name: str
    fraction: float
    sizes: dict
    about: str
    clean: bool = True


# --------------------------------------------------------------------------
# variants of the study
# --------------------------------------------------------------------------
# The degeneration of the V-to-I device is split between mdeg, gated by VDD,
# and mdegc, gated by VCTRL; the fraction is mdeg's share of the width.
VARIANTS = (
    Variant("vdd_all",  1.0,  {"wdeg": 2360, "fdeg": 2, "wdegc": 0,    "fdegc": 0}, "all gated by VDD"),
    Variant("vdd_half", 0.5,  {"wdeg": 1180, "fdeg": 1, "wdegc": 1180, "fdegc": 1}, "half and half"),
    Variant("vctrl_all", 0.0, {"wdeg": 0,    "fdeg": 0, "wdegc": 2360, "fdegc": 2}, "all gated by VCTRL"),
)
# attempts on the ring's own VDD sensitivity
WIDE = {"wn": 1650, "wp": 4500, "wvi": 8400, "fvi": 3}
ATTEMPTS = (
    Variant("wide_logic", 0.0, {"wdeg": 0, "fdeg": 0, "wdegc": 2360, "fdegc": 2, "wn": 1100, "wp": 3000},
            "Mn and Mp twice as wide"),
    Variant("lvt_logic", 0.0, {"wdeg": 0, "fdeg": 0, "wdegc": 2360, "fdegc": 2},
            "Mn, the load NMOS and the buffer NMOS on the low-Vt nfet (not clean in drc as drawn)", clean=False),
    Variant("wider_logic", 0.0, {"wdeg": 0, "fdeg": 0, "wdegc": 3540, "fdegc": 3, **WIDE},
            "Mn and Mp three times as wide, mvi and mdegc 1.5 times"),
    Variant("wider_logic_vdd", 0.08, {"wdeg": 420, "fdeg": 1, "wdegc": 4720, "fdegc": 4, **WIDE},
            "as the last, with 420 nm of the 5140 nm degeneration gated by VDD"),
)


def parser():
    top = argparse.ArgumentParser(prog="python -m sulvo.studies.pushing", description="pushing study document")
    top.add_argument("--kit", required=True)
    top.add_argument("--run", action="append", default=[], metavar="VARIANT=FOLDER",
                     help="signoff run folder with the range and push benches of one variant")
    top.add_argument("--power", action="append", default=[], metavar="VARIANT=FOLDER",
                     help="run folder of the power bench of an attempt, with spec/power/CORNER/post.log")
    top.add_argument("--dc", required=True, help="folder for the DC runs of the bias block")
    top.add_argument("--out", required=True)
    top.add_argument("--commit", required=True)
    return top


# --------------------------------------------------------------------------
# figures of a run
# --------------------------------------------------------------------------
def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise StudyError(f"{path}: no such file")
    values = {}
    with path.open() as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise StudyError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                values[(line["row"], line["where"])] = float(line["value"])
            except (TypeError, ValueError):
                raise StudyError(f"{path}: {line['row']} at {line['where']} is not a number") from None
    return values


def fast_corners(limits):
    return [corner.name for corner in limits.corners if corner.process == "ff"]


def variant_figures(kit, base, variant, folder, dc, limits):
    values = read_values(folder)
    result = {}
    for corner in limits.corner_names:
        for row in ("pushing", "pushing_point", "range_high"):
            if (row, corner) not in values:
                raise StudyError(f"{folder}: no {row} at {corner}")
        point = figures(folder, "push", corner, ("vctrl_v",))["vctrl_v"]
        rows = dc_runs(kit, {**base, **variant.sizes}, corner, point, True, Path(dc) / variant.name / corner)
        source = sensitivity(*[(row[0], row[2]) for row in rows])
        sink = sensitivity(*[(row[0], row[3]) for row in rows])
        result[corner] = {"pushing": values[("pushing", corner)], "point": values[("pushing_point", corner)],
                          "si_minus_1": (source + sink) / 2 - 1, "range_high": values[("range_high", corner)],
                          "range_low": values.get(("range_low", corner))}
    for corner in fast_corners(limits):
        if result[corner]["range_low"] is None:
            raise StudyError(f"{folder}: no range_low at {corner}")
    return result


def add_power(figures, folder):
    for corner in figures:
        path = Path(folder) / "spec" / "power" / corner / "post.log"
        if not path.is_file():
            raise StudyError(f"{path}: no such file")
        text = path.read_text()
        try:
            figures[corner]["idd"] = printed_once(text, "idd_ua", path)
        except MeasureError as error:
            raise StudyError(str(error)) from None


def worst_pushing(figures):
    return max(abs(corner["pushing"]) for corner in figures.values())


def keeps(figures, limits, power=False):
    """range_low at both fast corners and range_high at every corner, and with power the supply current too."""
    range_low, range_high, current = (limits.row(name) for name in ("range_low", "range_high", "supply_current"))
    kept = all(range_low.holds(figures[corner]["range_low"]) for corner in fast_corners(limits))
    kept = kept and all(range_high.holds(corner["range_high"]) for corner in figures.values())
    if power:
        kept = kept and all(corner.get("idd") is not None and current.holds(corner["idd"])
                            for corner in figures.values())
    return kept


def choice(study, limits, power=False):
    """The variant with the least worst-case pushing among those that keep the other rows."""
    kept = [name for name, figures in study.items() if keeps(figures, limits, power)]
    if not kept:
        raise StudyError("no variant keeps range_low, range_high" + (" and supply_current" if power else ""))
    return min(kept, key=lambda name: worst_pushing(study[name]))


# --------------------------------------------------------------------------
# document
# --------------------------------------------------------------------------
def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(row) + " |" for row in rows]
    return lines


def marked(value, limit):
    if value is None:
        return "not measured"
    text = f"{value:+.3f}" if limit.name.startswith("pushing") else f"{value:.1f}"
    return text if limit.holds(value) else f"**{text}**"


def document(study, attempts, variants, chosen, adopted, runs, commit, command, limits):
    corners = limits.corner_names
    fast = fast_corners(limits)
    row = limits.row
    pushing, tight = row("pushing"), row("pushing_tight")
    tight_at = tight.corners or corners
    power_point = row("supply_point").middle
    lines = [f"<!-- Generated by sulvo/studies/pushing.py. Command: {command} -->", "", "# adc_clock pushing study, SKY130", "",
             "## 1. Design", "",
             "The frequency of a current-starved ring follows f0 = I_D / (N C_TOT VDD), so its supply pushing "
             "(df/f)/(dVDD/VDD) would be S_I - 1, where S_I is the relative change of the stage current over the "
             "relative change of VDD. The V-to-I device of the bias block is degenerated by two NMOS in triode "
             "in parallel: mdeg, whose gate is on VDD, and mdegc, whose gate is on VCTRL. The fraction is mdeg's "
             "share of the degeneration's width, so it sets the supply-proportional part of the starving "
             "current, and that part vanishes with the V-to-I current at the bottom of the control window.", "",
             "Pushing is measured by the push testbench on the extracted block at the VCTRL that gives "
             f"{row('pushing_point').middle:g} MHz. "
             "S_I - 1 comes from a DC run of the bias block alone at the same VCTRL, with one stage's source "
             "and sink units held at VDD / 2, as the mean of the source's and the sink's S_I.", "",
             "## 2. Pushing against the fraction", "",
             "The pushing and S_I - 1 of every fraction at the five short-form corners are listed below. "
             f"Values outside the pushing row ({pushing.low:g} to {pushing.high:g}) are in bold.", ""]
    header = ["Fraction", "Degeneration"] + [f"{corner} pushing / S_I - 1" for corner in corners]
    rows = []
    for variant in variants:
        figures = study[variant.name]
        rows.append([f"{variant.fraction:g}", variant.about] +
                    [f"{marked(figures[c]['pushing'], pushing)} / {figures[c]['si_minus_1']:+.3f}" for c in corners])
    lines += table(header, rows)
    lines += ["", "The fraction moves the pushing by about the same amount at every corner, while the corners "
              "lie far apart at any one fraction, so the ring adds a VDD sensitivity of its own that S_I - 1 "
              "does not hold. The spread over the corners of each fraction is listed below with the frequency "
              f"at VCTRL = {WINDOW[0]:g} VDD at both fast corners (range_low, at most {row('range_low').high:g} MHz, "
              f"printed as 0 below the {FLOOR_MHZ} MHz floor) and the least range_high.", ""]
    rows = []
    for variant in variants:
        figures = study[variant.name]
        pushes = [figures[c]["pushing"] for c in corners]
        rows.append([f"{variant.fraction:g}", f"{min(pushes):+.3f} to {max(pushes):+.3f}",
                     f"{max(pushes) - min(pushes):.3f}", f"{worst_pushing(figures):.3f}",
                     *(marked(figures[c]["range_low"], row("range_low")) for c in fast),
                     marked(min(figures[c]["range_high"] for c in corners), row("range_high")),
                     *(marked(figures[c]["pushing"], tight) for c in tight_at)])
    lines += table(["Fraction", "Pushing range", "Spread", "Worst magnitude",
                    *(f"f at {WINDOW[0]:g} VDD, {c} (MHz)" for c in fast), "Least range_high (MHz)",
                    *(f"pushing_tight at {c}" for c in tight_at)], rows)
    lines += ["", "## 3. Attempts on the ring's own sensitivity", "",
              "The ring's own part is largest at ss -40 C and smallest at ff 125 C, which points at the inverter "
              "pair: where its overdrive is small, it limits the current for part of each edge, and that part "
              "grows with VDD. The attempts below keep the whole degeneration on VCTRL and change the inverter "
              "pair.", ""]
    rows = []
    for variant in attempts:
        figures = study[variant.name]
        pushes = [figures[c]["pushing"] for c in corners]
        currents = [figures[c].get("idd") for c in corners]
        current = "not measured" if None in currents else marked(max(currents), row("supply_current"))
        rows.append([variant.about] + [marked(figures[c]["pushing"], pushing) for c in corners] +
                    [f"{max(pushes) - min(pushes):.3f}", marked(min(figures[c]["range_high"] for c in corners),
                                                                row("range_high")), current])
    lines += table(["Change"] + list(corners) + ["Spread", "Least range_high (MHz)",
                                                 f"Greatest supply current at {power_point:g} MHz (uA)"], rows)
    chosen_variant = next(variant for variant in variants if variant.name == chosen)
    adopted_variant = next(variant for variant in attempts if variant.name == adopted)
    final = study[adopted]
    corner = max(corners, key=lambda name: abs(final[name]["pushing"]))
    met = all(pushing.holds(final[name]["pushing"]) for name in corners)
    pushes = [final[name]["pushing"] for name in corners]
    lines += ["", "## 4. Choice", "",
              f"Among the fractions, {chosen_variant.fraction:g} ({chosen_variant.about}) gives the least "
              f"worst-case pushing ({worst_pushing(study[chosen]):.3f}) and keeps range_low at both fast corners "
              f"and range_high at every corner. The block takes it, together with the attempt "
              f"\"{adopted_variant.about}\", the least worst-case pushing of the attempts "
              f"({worst_pushing(final):.3f} at {corner}) that are clean in drc and keep both rows and the "
              f"supply current at {power_point:g} MHz. "
              + ("It meets the pushing row at every corner." if met else
                 f"Its spread over the corners is {max(pushes) - min(pushes):.3f}, so even a centred fraction "
                 f"would leave almost no margin against the row's window of {pushing.high - pushing.low:.1f}, and the "
                 "pushing row stays "
                 f"open with {final[corner]['pushing']:+.3f} at {corner}."), "",
              "## 5. Runs", "",
              "Every variant was run by signoff on a scratch configuration of the five short-form corners, on "
              f"the code of commit {commit} with the sizes listed below in place of the configuration's.", ""]
    lines += table(["Variant", "Testbenches", "Sizes"],
                   [[name, "range, push" + (", power" if power else ""),
                     " ".join(f"{key} {value}" for key, value in sizes.items())] for name, sizes, power in runs])
    return "\n".join(lines) + "\n"


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        kit = load_kit(arguments.kit)
        base = load_config("adc_clock", kit.name, Sizes.keys() + BiasSizes.keys() + ["stages"])
        folders = {}
        for item in arguments.run:
            name, _, folder = item.partition("=")
            if not folder:
                raise StudyError(f"--run {item!r} is not VARIANT=FOLDER")
            folders[name] = folder
        known = {variant.name: variant for variant in VARIANTS + ATTEMPTS}
        unknown = sorted(set(folders) - set(known))
        missing = sorted(set(known) - set(folders))
        if unknown or missing:
            raise StudyError(f"runs must name every variant once: unknown {unknown}, missing {missing}")
        limits = load(CONFIG, kit.name, short_form=True)
        study = {name: variant_figures(kit, base, known[name], folder, arguments.dc, limits)
                 for name, folder in folders.items()}
        for item in arguments.power:
            name, _, folder = item.partition("=")
            if name not in known or not folder:
                raise StudyError(f"--power {item!r} is not VARIANT=FOLDER of a known variant")
            add_power(study[name], folder)
        chosen = choice({variant.name: study[variant.name] for variant in VARIANTS}, limits)
        adopted = choice({variant.name: study[variant.name] for variant in ATTEMPTS if variant.clean}, limits,
                         power=True)
        powered = {item.partition("=")[0] for item in arguments.power}
        runs = [(name, known[name].sizes, name in powered) for name in known]
        command = "python3 -m sulvo.studies.pushing " + " ".join(sys.argv[1:] if argv is None else argv)
        text = document(study, ATTEMPTS, VARIANTS, chosen, adopted, runs, arguments.commit, command, limits)
    except (StudyError, CheckError, ConfigError, KitError, SpecError) as error:
        print(f"pushing: {error}", file=sys.stderr)
        return 2
    Path(arguments.out).write_text(text)
    print(f"pushing: wrote {arguments.out}, fraction {known[chosen].fraction:g}, {known[adopted].about}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
