# ==========================================================================
# mirror_check.py  mirror_ratio against a plain ngspice operating point
# ==========================================================================

import re
import shutil
import sys
from pathlib import Path

from sulvo.args import Parser, UsageError
from sulvo.bench import ngspice
from sulvo.bench.measure import MeasureError, printed_once
from sulvo.kits import KitError, load_kit
from sulvo.readings.crosscheck import CrosscheckError, signoff_figure

ROW          = "mirror_ratio"
CORNER       = "tt_27"
UNIT         = "%"
NOMINAL      = 4
TOLERANCE    = 0.05
TEMPERATURE  = 27
INPUT        = 10e-6
HELD_SLACK   = 1e-3
CELL         = "mirror_nfet_1x4_w4000_l4000_d2_ring"
PORTS        = ("IN", "OUT", "S", "B")
NETS         = {"IN": "in", "OUT": "out", "S": "0", "B": "0"}
DEPTH        = 16
DECK         = "mirror_check.sp"
LOG          = "ngspice.log"


class MirrorCheckError(Exception):
    pass


def parser():
    top = Parser(prog="python3 -m sulvo.readings.mirror_check",
                 description="mirror_ratio of signoff against a plain ngspice run")
    top.add_argument("--values", required=True, help="values.csv of a signoff run")
    top.add_argument("--netlist", required=True, help=f"schematic netlist of {CELL}")
    top.add_argument("--kit", required=True)
    top.add_argument("--run", required=True, help="run folder")
    return top


# --------------------------------------------------------------------------
# signoff figure
# --------------------------------------------------------------------------
def signoff_ratio(path):
    """Iout / Iin at tt 27 C from the ratio error that signoff judged."""
    try:
        error_pct = signoff_figure(path, ROW, CORNER, unit=UNIT, positive=False)
    except CrosscheckError as error:
        raise MirrorCheckError(str(error)) from None
    ratio = NOMINAL * (1 + error_pct / 100)
    if ratio <= 0:
        raise MirrorCheckError(f"{path}: {ROW} at {CORNER} is {error_pct:g} %, a ratio of {ratio:g}")
    return ratio


def agrees(measured, signoff):
    return abs(measured / signoff - 1) <= TOLERANCE


# --------------------------------------------------------------------------
# netlist
# --------------------------------------------------------------------------
def subcircuits(path):
    """Ports and instance lines of every subcircuit of a netlist, by lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise MirrorCheckError(f"{path}: no such file")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))

    found = {}
    current = None
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head == ".subckt":
            if current is not None:
                raise MirrorCheckError(f"{path}: subcircuit {fields[1]} opens inside {current}")
            current = fields[1].lower()
            found[current] = ([field for field in fields[2:] if "=" not in field], [])
        elif head == ".ends":
            current = None
        elif current is not None and not head.startswith("."):
            found[current][1].append(fields)
    return found


def devices(found, cell, nets, path=()):
    """Path, model and nets of every kit device below cell, with nets as seen from the top."""
    if len(path) > DEPTH:
        raise MirrorCheckError(f"{cell} is nested more than {DEPTH} deep")
    _, lines = found[cell]
    for fields in lines:
        name = fields[0].lower()
        if not name.startswith("x"):
            raise MirrorCheckError(f"{cell}: {fields[0]} is not a subcircuit instance")
        positional = [field for field in fields[1:] if "=" not in field]
        if len(positional) < 2:
            raise MirrorCheckError(f"{cell}: {fields[0]} names no subcircuit")
        model = positional[-1].lower()
        inside = [net if net == "0" else nets.get(net.upper(), ".".join([*path, net.lower()]))
                  for net in positional[:-1]]
        if model in found:
            ports = found[model][0]
            if len(ports) != len(inside):
                raise MirrorCheckError(f"{cell}: {fields[0]} has {len(inside)} nets, {model} has {len(ports)} ports")
            yield from devices(found, model, dict(zip((port.upper() for port in ports), inside)), (*path, name))
        else:
            yield (*path, name), model, inside


def output_probes(netlist):
    """The ports of the cell and the drain current probes of its devices on OUT."""
    found = subcircuits(netlist)
    if CELL not in found:
        raise MirrorCheckError(f"{netlist}: no subcircuit {CELL}")
    ports = found[CELL][0]
    if sorted(port.upper() for port in ports) != sorted(PORTS):
        raise MirrorCheckError(f"{CELL} has the ports {' '.join(ports)}, expected {' '.join(PORTS)}")

    # the kit's fets are subcircuits around one device named m plus the model
    probes = []
    for path, model, nets in devices(found, CELL, {port.upper(): port.upper() for port in ports}):
        if len(nets) < 4:
            raise MirrorCheckError(f"{CELL}: {'.'.join(path)} has {len(nets)} nets, expected d g s b")
        if nets[0] == "OUT":
            probes.append(f"@m.xdut.{'.'.join(path)}.m{model}[id]")
    if not probes:
        raise MirrorCheckError(f"{netlist}: no device of {CELL} drains into OUT")
    return ports, probes


# --------------------------------------------------------------------------
# run folder and deck
# --------------------------------------------------------------------------
def deck(ports, probes):
    nets = " ".join(NETS[port.upper()] for port in ports)
    return "\n".join([
        f"* {DECK}  {CELL} at {INPUT * 1e6:g} uA in, OUT on V(IN)",
        "vdd     vdd     0   {vdd}",
        f"iin     vdd     in  {INPUT:g}",
        "vout    out     0   {vdd / 2}",
        f"xdut    {nets}  {CELL}",
        "",
        ".control",
        "set num_threads=1",
        "let iout          = 0",
        "let input_voltage = 0",
        "op",
        "let input_voltage = v(in)",
        "alter vout dc = $&input_voltage",
        "op",
        *(f"let iout = iout + {probe}" for probe in probes),
        "let output_voltage = v(out)",
        "print input_voltage",
        "print output_voltage",
        "print iout",
        "quit",
        ".endc",
        "",
        ".end",
        ""])


def prepare(run, netlist, kit):
    ports, probes = output_probes(netlist)
    run = Path(run)
    run.mkdir(parents=True, exist_ok=True)
    (run / LOG).unlink(missing_ok=True)
    shutil.copyfile(netlist, run / f"{CELL}.spice")
    text = ngspice.standalone(deck(ports, probes), kit, TEMPERATURE, {"vdd": kit.vdd}, [f"{CELL}.spice"])
    (run / DECK).write_text(text)
    return run


def simulate(run, init=None):
    """Iout / Iin from the sum of the output devices' drain currents."""
    try:
        text = ngspice.run(run, DECK, LOG, init)
    except ngspice.NgspiceError as error:
        raise MirrorCheckError(str(error)) from None
    where = run / LOG
    input_voltage = printed_once(text, "input_voltage", where)
    output_voltage = printed_once(text, "output_voltage", where)
    if abs(output_voltage - input_voltage) > HELD_SLACK:
        raise MirrorCheckError(f"OUT is at {output_voltage:.4g} V, not at V(IN) = {input_voltage:.4g} V, see {where}")
    return printed_once(text, "iout", where) / INPUT


# --------------------------------------------------------------------------
# command line
# --------------------------------------------------------------------------
def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        ratio_signoff = signoff_ratio(arguments.values)
        kit = load_kit(arguments.kit)
        run = prepare(arguments.run, arguments.netlist, kit)
        ratio_measured = simulate(run, ngspice.kit_init(kit))
    except (UsageError, MirrorCheckError, ngspice.NgspiceError, KitError, MeasureError, OSError) as error:
        print(f"mirror_check: {error}", file=sys.stderr)
        return 1

    agreement = ratio_measured / ratio_signoff
    print(f"ratio_measured = {ratio_measured:.6g}")
    print(f"ratio_signoff = {ratio_signoff:.6g}")
    print(f"agreement = {agreement:.6g}")
    if not agrees(ratio_measured, ratio_signoff):
        print(f"mirror_check: measured ratio {ratio_measured:.4g} is not within {TOLERANCE:.0%} "
              f"of {ratio_signoff:.4g} from signoff", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
