# ==========================================================================
# output_check.py  second readings of the datasheet's new figures
# ==========================================================================

import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from sulvo.args import Parser, UsageError
from sulvo.bench import ngspice
from sulvo.bench.measure import MeasureError, printed_once, read_wrdata_named
from sulvo.bench.spec import LOAD
from sulvo.documents import inputs
from sulvo.documents.datasheet import KVCO_AT, read_report, read_tune, read_values
from sulvo.documents.inputs import DatasheetError
from sulvo.kits import KitError, load_kit

CORNER          = "tt_27"
TEMPERATURE     = 27
EPSILON_OX      = 3.9 * 8.854e-12    # F/m
# toxe of the kit's 1.8 V NMOS model at the typical corner
OXIDE           = {"sky130": 4.148e-9}
OVERLAP_ALLOWED = 1.1
EDGE_TOLERANCE  = 0.2
CURRENT_TOLERANCE = 0.03
KVCO_TOLERANCE  = 0.05
DUTY_POINTS     = 1.0
BUFFER          = "out_buffer"
DECK            = "edges.sp"
LOG             = "edges.log"
SETTLED_FROM    = 200e-9
DEVICE          = re.compile(r"^x\S+\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$", re.IGNORECASE)


class CheckError(Exception):
    pass


class Reading(NamedTuple):
    name: str
    value: float
    low: float
    high: float
    basis: str

    def holds(self):
        return self.low <= self.value <= self.high


def parser():
    top = Parser(prog="python3 -m sulvo.readings.output_check",
                 description="second readings of the output testbench and the tuning curve at tt 27 C")
    top.add_argument("--kit", required=True)
    top.add_argument("--run", required=True, help="signoff run folder")
    top.add_argument("--output", required=True, help="signoff sim folder of the output testbench")
    top.add_argument("--schematic", required=True, help="folder of the committed schematics")
    top.add_argument("--work", required=True, help="folder for the plain ngspice run")
    return top


# --------------------------------------------------------------------------
# VCTRL input capacitance against the gate area
# --------------------------------------------------------------------------
def gate_devices(path, net="VCTRL", ground="VSS"):
    """W L of every device whose gate is on net, and whether its source is on ground."""
    found = []
    for line in Path(path).read_text().splitlines():
        match = DEVICE.match(line.strip())
        if not match or match.group(2) != net:
            continue
        sizes = dict(re.findall(r"(\w+)=([\d.eE+-]+)", match.group(6)))
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError):
            raise CheckError(f"{path}: the device on {net} has no w and l: {line.strip()[:60]!r}") from None
        found.append((width * 1e-6, length * 1e-6, match.group(3) == ground))
    if not found:
        raise CheckError(f"{path}: no device has its gate on {net}")
    return found


def capacitance_bounds(devices, oxide):
    """Least and greatest gate capacitance that VCTRL can show, in F.

    The V-to-I device's source follows VCTRL and its channel is pinched at
    the drain, so the pin sees less than the full Cox W L. The degeneration
    device in triode has its channel near VSS and shows all of its own.
    Overlap and wiring may add a tenth.
    """
    cox = EPSILON_OX / oxide
    total = sum(width * length for width, length, _ in devices) * cox
    grounded = sum(width * length for width, length, on_ground in devices if on_ground) * cox
    if grounded == 0:
        raise CheckError("no device on VCTRL has its source on VSS, so there is no lower bound")
    return grounded, OVERLAP_ALLOWED * total


# --------------------------------------------------------------------------
# edges of the output buffer in a plain transient
# --------------------------------------------------------------------------
def one_period(time, wave, threshold, start=SETTLED_FROM):
    """Times and values of one settled period of a waveform, starting at a rising crossing."""
    before, after = wave[:-1], wave[1:]
    rising = np.nonzero((before < threshold) & (after >= threshold) & (time[:-1] >= start))[0]
    if rising.size < 2:
        raise CheckError(f"fewer than two rising crossings of {threshold:g} V after {start * 1e9:g} ns")
    keep = slice(rising[0], rising[1] + 1)
    return time[keep] - time[rising[0]], wave[keep]


def edges_deck(library, section, buffer, vdd, period_time, period_wave):
    low, high = 0.1 * vdd, 0.9 * vdd
    points = [f"+ {moment:.6e} {value:.6f}" for moment, value in zip(period_time, period_wave)]
    return "\n".join([
        f"* {DECK}  output buffer on {LOAD * 1e15:g} fF driven by its input from the output testbench",
        f'.lib "{library}" {section}',
        f'.include "{buffer}"',
        "",
        f".temp {TEMPERATURE}",
        f"vdd     vdd     0   {vdd:g}",
        "va      a       0   pwl(",
        *points,
        "+ ) r=0",
        f"xbuffer a out vdd 0 {BUFFER}",
        f"cload   out     0   {LOAD * 1e15:g}f",
        "",
        ".control",
        "set num_threads=1",
        f"tran 1p {3 * period_time[-1]:.6e}",
        "* each edge ends at the first crossing of its second level after it starts",
        f"meas tran rise_start when v(out)={low:g} rise=1 td={period_time[-1]:.6e}",
        f"meas tran rise_end when v(out)={high:g} rise=1 td=$&rise_start",
        f"meas tran fall_start when v(out)={high:g} fall=1 td={period_time[-1]:.6e}",
        f"meas tran fall_end when v(out)={low:g} fall=1 td=$&fall_start",
        "let edge_rise = rise_end - rise_start",
        "let edge_fall = fall_end - fall_start",
        "print edge_rise",
        "print edge_fall",
        "quit",
        ".endc",
        "",
        ".end",
        ""])


def edges(work, kit, buffer, time, wave):
    """Rise and fall time of the buffer alone, in s, over three repeats of the input period."""
    period_time, period_wave = one_period(time, wave, kit.vdd / 2)
    work = Path(work)
    work.mkdir(parents=True, exist_ok=True)
    library = kit.model_library()
    if not Path(library).is_file():
        raise CheckError(f"model library {library} not found (is PDK_ROOT set?)")
    (work / DECK).write_text(edges_deck(library, kit.models.get("typical", "tt"), Path(buffer).resolve(),
                                        kit.vdd, period_time, period_wave))
    try:
        text = ngspice.run(work, DECK, LOG, ngspice.kit_init(kit))
        return printed_once(text, "edge_rise", work / LOG), printed_once(text, "edge_fall", work / LOG)
    except (ngspice.NgspiceError, MeasureError) as error:
        raise CheckError(str(error)) from None


# --------------------------------------------------------------------------
# readings
# --------------------------------------------------------------------------
def within(name, value, reference, tolerance, basis):
    return Reading(name, value, reference * (1 - tolerance), reference * (1 + tolerance), basis)


def tune_readings(run, vdd, corner=CORNER):
    """Kvco against a wider difference, and the tuning curve's current against the power testbench."""
    vctrl, f, current = read_tune(run / "spec" / "tune" / corner / "tune.csv", vdd)
    index = inputs.bracket(f, KVCO_AT)
    if index < 1 or index + 2 >= len(f):
        raise CheckError(f"the step that holds {KVCO_AT} MHz has no neighbour on either side")
    local = inputs.kvco_at(vctrl, f, KVCO_AT)
    wide = (f[index + 2] - f[index - 1]) / (vctrl[index + 2] - vctrl[index - 1])

    values, _ = read_values(run, read_report(run).corners)
    try:
        drawn = values["supply_current", corner][0]
        point = values["supply_point", corner][0]
    except KeyError:
        raise CheckError(f"the run has no supply_current or supply_point at {corner}") from None
    return [
        within("kvco_at_200_mhz_per_v", local, wide, KVCO_TOLERANCE,
               f"difference over three grid steps, {wide:.5g} MHz/V"),
        within("tune_current_ua", inputs.current_at(f, current, point), drawn, CURRENT_TOLERANCE,
               f"power testbench, {drawn:.5g} uA at {point:.5g} MHz"),
    ]


def check(arguments):
    kit = load_kit(arguments.kit)
    if kit.name not in OXIDE:
        raise CheckError(f"no oxide thickness known for kit {kit.name}")
    run, output = Path(arguments.run), Path(arguments.output)
    schematic = Path(arguments.schematic)
    folder = output / "spec" / "output" / CORNER
    figures = inputs.read_output(folder / "post.log")

    low, high = capacitance_bounds(gate_devices(schematic / "bias_block.spice"), OXIDE[kit.name])
    readings = [Reading("cin_ff", figures["cin_ff"], low * 1e15, high * 1e15,
                        "Cox W L of the VCTRL gates, the grounded ones at least")]

    time, signals = read_wrdata_named(folder / "output.txt")
    if "v(xdut.oscb)" not in signals:
        raise CheckError(f"{folder / 'output.txt'}: no column v(xdut.oscb)")
    rise, fall = edges(arguments.work, kit, schematic / f"{BUFFER}.spice", time, signals["v(xdut.oscb)"])
    readings += [
        within("rise_ps", figures["rise_ps"], rise * 1e12, EDGE_TOLERANCE, f"plain transient, {rise * 1e12:.4g} ps"),
        within("fall_ps", figures["fall_ps"], fall * 1e12, EDGE_TOLERANCE, f"plain transient, {fall * 1e12:.4g} ps"),
        Reading("duty_pct", figures["duty_pct"], figures["duty_meas_pct"] - DUTY_POINTS,
                figures["duty_meas_pct"] + DUTY_POINTS, "ngspice measures of one period"),
    ]
    return readings + tune_readings(run, kit.vdd)


def main(argv=None):
    try:
        readings = check(parser().parse_args(argv))
    except (UsageError, CheckError, DatasheetError, KitError, MeasureError, OSError) as error:
        print(f"output_check: {error}", file=sys.stderr)
        return 1
    for reading in readings:
        verdict = "agrees" if reading.holds() else "DIFFERS"
        print(f"{reading.name} = {reading.value:.5g}  ({reading.low:.5g} to {reading.high:.5g}, "
              f"{reading.basis})  {verdict}")
    return 0 if all(reading.holds() for reading in readings) else 1


if __name__ == "__main__":
    sys.exit(main())
