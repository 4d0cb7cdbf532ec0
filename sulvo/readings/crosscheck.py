# ==========================================================================
# crosscheck.py  range_high against a plain ngspice measure
# ==========================================================================

import csv
import math
import re
import shutil
import sys
from pathlib import Path

from sulvo.args import Parser, UsageError
from sulvo.bench import ngspice
from sulvo.bench.measure import MeasureError, printed_once
from sulvo.bench.spec import LOAD as LOAD_CAPACITANCE, WINDOW
from sulvo.kits import KitError, load_kit

ROW            = "range_high"
CORNER         = "tt_27"
NETLIST_KIND   = "layout"
COLUMNS        = ("row", "where", "value", "unit", "netlist")
TOLERANCE      = 0.05
TEMPERATURE    = 27
VCTRL_FRACTION = WINDOW[1]
LOAD           = f"{LOAD_CAPACITANCE * 1e15:g}f"
TOP            = "adc_clock"
PORTS          = ("VDD", "VSS", "VSUB", "VCTRL", "OUT")
NETS           = {"VDD": "vdd", "VSS": "0", "VSUB": "0", "VCTRL": "vctrl", "OUT": "out"}
DECK           = "crosscheck.sp"
LOG            = "ngspice.log"
MEASURE        = "five_periods"


class CrosscheckError(Exception):
    pass


def parser():
    top = Parser(prog="python3 -m sulvo.readings.crosscheck",
                 description="range_high of signoff against a plain ngspice run")
    top.add_argument("--values", required=True, help="values.csv of a signoff run")
    top.add_argument("--netlist", required=True, help="extracted adc_clock netlist")
    top.add_argument("--kit", required=True)
    top.add_argument("--run", required=True, help="run folder")
    return top


# --------------------------------------------------------------------------
# signoff figure
# --------------------------------------------------------------------------
def signoff_figure(path, row=ROW, corner=CORNER, unit="MHz", positive=True):
    """The value of one row and corner of a values.csv, extracted netlist only.

    The row must be given in unit, and with positive a value of zero or
    below is refused as well.
    """
    path = Path(path)
    if not path.is_file():
        raise CrosscheckError(f"{path}: no such file")
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header is None or [name.strip() for name in header] != list(COLUMNS):
            raise CrosscheckError(f"{path}: header is {header}, expected {','.join(COLUMNS)}")
        lines = []
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != len(COLUMNS):
                raise CrosscheckError(f"{path}:{number}: {len(fields)} fields, expected {len(COLUMNS)}")
            lines.append((number, dict(zip(COLUMNS, (field.strip() for field in fields)))))

    named = [(number, line) for number, line in lines if line["row"] == row]
    if not named:
        raise CrosscheckError(f"{path}: no row {row}")
    placed = [(number, line) for number, line in named if line["where"] == corner]
    if not placed:
        corners = ", ".join(sorted({line["where"] for _, line in named}))
        raise CrosscheckError(f"{path}: row {row} has no corner {corner}, only {corners}")
    chosen = [(number, line) for number, line in placed if line["netlist"] == NETLIST_KIND]
    if not chosen:
        kinds = ", ".join(sorted({line["netlist"] for _, line in placed}))
        raise CrosscheckError(f"{path}: row {row} at {corner} is given for {kinds}, not {NETLIST_KIND}")
    if len(chosen) > 1:
        raise CrosscheckError(f"{path}: row {row} at {corner} appears on lines "
                              f"{', '.join(str(number) for number, _ in chosen)}")

    number, line = chosen[0]
    if line["unit"] != unit:
        raise CrosscheckError(f"{path}:{number}: unit is {line['unit']!r}, not {unit}")
    try:
        value = float(line["value"])
    except ValueError:
        raise CrosscheckError(f"{path}:{number}: value {line['value']!r} is not a number") from None
    if not math.isfinite(value) or (positive and value <= 0):
        raise CrosscheckError(f"{path}:{number}: {row} at {corner} is {line['value']} {unit}, nothing to compare")
    return value


def agrees(ratio):
    return abs(ratio - 1) <= TOLERANCE


# --------------------------------------------------------------------------
# run folder and deck
# --------------------------------------------------------------------------
def subckt_ports(path, name=TOP):
    """Ports of one subcircuit of a SPICE netlist, continuation lines joined."""
    text = re.sub(r"\n\+", " ", Path(path).read_text(errors="replace"))
    for line in text.splitlines():
        fields = line.split()
        if len(fields) >= 2 and fields[0].lower() == ".subckt" and fields[1].lower() == name.lower():
            return [field for field in fields[2:] if "=" not in field]
    raise CrosscheckError(f"{path}: no subcircuit {name}")


def dut_nets(ports):
    """The bench nets in the order of the block's ports."""
    # the extracted port order may differ from the schematic, so the nets
    # follow the names on the .subckt line
    upper = [port.upper() for port in ports]
    if sorted(upper) != sorted(PORTS):
        raise CrosscheckError(f"{TOP} has the ports {' '.join(ports)}, expected {' '.join(PORTS)}")
    return " ".join(NETS[port] for port in upper)


def deck(library, corner, ports, vdd):
    nets = dut_nets(ports)
    threshold = vdd / 2
    return "\n".join([
        f"* {DECK}  {TOP} at VCTRL = {VCTRL_FRACTION} VDD, {corner} {TEMPERATURE} C",
        f'.lib "{library}" {corner}',
        f'.include "{TOP}.spice"',
        "",
        f".temp {TEMPERATURE}",
        f"vdd     vdd     0   {vdd:g}",
        f"vctrl   vctrl   0   {VCTRL_FRACTION * vdd:g}",
        f"xdut    {nets}  {TOP}",
        f"cload   out     0   {LOAD}",
        "",
        "* the ring would rest at its metastable point",
        ".ic v(xdut.osc)=0",
        "",
        ".control",
        "set num_threads=1",
        "tran 10p 160n 0 10p",
        f"meas tran {MEASURE} trig v(out) val={threshold:g} td=60n rise=2 "
        f"targ v(out) val={threshold:g} td=60n rise=7",
        f"print {MEASURE}",
        "quit",
        ".endc",
        "",
        ".end",
        ""])


def prepare(run, netlist, kit):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CrosscheckError(f"{netlist}: no such file")
    library = kit.model_library()
    if not Path(library).is_file():
        raise CrosscheckError(f"model library {library} not found (is PDK_ROOT set?)")
    text = deck(library, kit.models.get("typical", "tt"), subckt_ports(netlist), kit.vdd)

    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / LOG).unlink(missing_ok=True)
    shutil.copyfile(netlist, run / f"{TOP}.spice")
    (run / DECK).write_text(text)
    return run


def simulate(run, init=None):
    try:
        text = ngspice.run(run, DECK, LOG, init)
    except ngspice.NgspiceError as error:
        raise CrosscheckError(str(error)) from None
    period = printed_once(text, MEASURE, run / LOG)
    if period <= 0:
        raise CrosscheckError(f"{MEASURE} is {period:g} s, see {run / LOG}")
    return 5 / period


# --------------------------------------------------------------------------
# command line
# --------------------------------------------------------------------------
def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        f_signoff = signoff_figure(arguments.values)
        kit = load_kit(arguments.kit)
        run = prepare(arguments.run, arguments.netlist, kit)
        f_measured = simulate(run, ngspice.kit_init(kit)) / 1e6
    except (UsageError, CrosscheckError, ngspice.NgspiceError, KitError, MeasureError, OSError) as error:
        print(f"crosscheck: {error}", file=sys.stderr)
        return 1

    ratio = f_measured / f_signoff
    print(f"f_measured_mhz = {f_measured:.6g}")
    print(f"f_signoff_mhz = {f_signoff:.6g}")
    print(f"ratio = {ratio:.6g}")
    if not agrees(ratio):
        print(f"crosscheck: ratio {ratio:.4g} is outside {1 - TOLERANCE:g} to {1 + TOLERANCE:g}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
