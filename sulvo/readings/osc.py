# ==========================================================================
# osc.py  ring oscillation check against the hand estimate
# ==========================================================================

import argparse
import math
import shutil
import sys
from pathlib import Path

from sulvo.bench import ngspice
from sulvo.bench.measure import MeasureError, frequency, printed_lines, read_wrdata
from sulvo.config import ROOT, ConfigError, load_config
from sulvo.kits import KitError, load_kit
from sulvo.readings import crosscheck
from sulvo.readings.crosscheck import CrosscheckError
from sulvo.studies import hand

DECK = ROOT / "benches" / "ring_osc.sp"
WAVEFORM = "ring_osc.txt"
LOG = "ngspice.log"
RATIO_LIMITS = (0.5, 2.0)

# bench nets of each instance, by port name
RING = ("xring", "ring_core", {"VDD": "vdd", "VSS": "0", "VBP": "vbp", "VBN": "vbn", "OSC": "osc", "OSCB": "oscb",
                                "PREF": "vbn", "NREF": "vbn"})
FIXTURES = (
    ("xpull_down", "starved_stage", {"IN": "vdd", "OUT": "pd_out", "LD": "pd_load", "VBP": "vbp", "VBN": "vbn",
                                     "VDD": "vdd", "VSS": "0"}),
    ("xpull_up", "starved_stage", {"IN": "0", "OUT": "pu_out", "LD": "pu_load", "VBP": "vbp", "VBN": "vbn",
                                   "VDD": "vdd", "VSS": "0"}),
)


class OscError(Exception):
    pass


def parser():
    top = argparse.ArgumentParser(prog="python -m sulvo.readings.osc",
                                  description="oscillation of the extracted ring core")
    top.add_argument("--kit", required=True)
    top.add_argument("--config", default="adc_clock")
    top.add_argument("--netlist", required=True, help="extracted ring_core netlist")
    top.add_argument("--stage", required=True, help="extracted starved_stage netlist")
    top.add_argument("--deck", default=str(DECK))
    top.add_argument("--run", required=True, help="run folder")
    return top


# --------------------------------------------------------------------------
# instances in the port order of the netlists
# --------------------------------------------------------------------------
def subckt_ports(path, name):
    try:
        return crosscheck.subckt_ports(path, name)
    except CrosscheckError as error:
        raise OscError(str(error)) from None


def instance(label, cell, nets, ports):
    upper = [port.upper() for port in ports]
    if sorted(upper) != sorted(nets):
        raise OscError(f"{cell} has the ports {' '.join(ports)}, the bench connects {' '.join(nets)}")
    return f"{label}  {' '.join(nets[port] for port in upper)}  {cell}"


def instances(sources):
    ring_ports = subckt_ports(sources["ring_core.spice"], "ring_core")
    stage_ports = subckt_ports(sources["starved_stage.spice"], "starved_stage")
    lines = [instance(*RING, ring_ports)]
    lines += [instance(*fixture, stage_ports) for fixture in FIXTURES]
    return lines


# --------------------------------------------------------------------------
# run folder
# --------------------------------------------------------------------------
def prepare(arguments, kit):
    deck = Path(arguments.deck)
    sources = {"ring_core.spice": Path(arguments.netlist), "starved_stage.spice": Path(arguments.stage)}
    for path in (deck, *sources.values()):
        if not path.is_file():
            raise OscError(f"{path}: no such file")
    library = kit.model_library()
    if not Path(library).is_file():
        raise OscError(f"model library {library} not found (is PDK_ROOT set?)")
    placed = instances(sources)

    run = Path(arguments.run)
    run.mkdir(parents=True, exist_ok=True)
    for name, source in sources.items():
        shutil.copyfile(source, run / name)
    for stale in (WAVEFORM, LOG):
        (run / stale).unlink(missing_ok=True)

    # the title line must stay first, so the setup goes right below it
    title, _, body = deck.read_text().partition("\n")
    setup = [f'.lib "{library}" {kit.models.get("typical", "tt")}']
    setup += [f'.include "{name}"' for name in sources]
    setup += placed
    (run / deck.name).write_text("\n".join([title, *setup, body]))
    return run, deck.name


def simulate(run, deck, init=None):
    try:
        text = ngspice.run(run, deck, LOG, init)
    except ngspice.NgspiceError as error:
        raise OscError(str(error)) from None
    printed = printed_values(text, f"see {run / LOG}")
    if not (run / WAVEFORM).is_file():
        raise OscError(f"ngspice wrote no {run / WAVEFORM}, see {run / LOG}")
    return printed


def printed_values(text, where=""):
    printed = {}
    for name, value in printed_lines(text):
        try:
            printed[name] = float(value)
        except ValueError:
            pass
    for name in ("window_start", "window_stop", "i_d"):
        value = printed.get(name)
        if value is None or not math.isfinite(value):
            raise OscError(f"ngspice printed no {name}{', ' + where if where else ''}")
    return printed


def ratio_agrees(ratio):
    low, high = RATIO_LIMITS
    return low < ratio < high


# --------------------------------------------------------------------------
# figures
# --------------------------------------------------------------------------
def figures(kit, sizes, printed, waveform):
    time, value = read_wrdata(waveform)
    f_sim = frequency(time, value, kit.vdd / 2, printed["window_start"], printed["window_stop"])

    i_d = printed["i_d"]
    length = sizes["l"] * 1e-9
    c_tot = hand.total_capacitance(hand.kit_oxide_capacitance(kit), sizes["wp"] * 1e-9, length,
                                   sizes["wn"] * 1e-9, length)
    f_hand = hand.frequency(i_d, sizes["stages"], c_tot, kit.vdd)
    return {"f_mhz": f_sim / 1e6, "i_d_ua": i_d * 1e6, "c_tot_ff": c_tot * 1e15,
            "f_hand_mhz": f_hand / 1e6, "ratio": f_sim / f_hand}


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        kit = load_kit(arguments.kit)
        sizes = load_config(arguments.config, kit.name)
        run, deck = prepare(arguments, kit)
        printed = simulate(run, deck, ngspice.kit_init(kit))
        result = figures(kit, sizes, printed, run / WAVEFORM)
    except (OscError, ngspice.NgspiceError, KitError, ConfigError, MeasureError) as error:
        print(f"osc: {error}", file=sys.stderr)
        return 1

    for name, value in result.items():
        print(f"{name} = {value:.4g}")

    if not ratio_agrees(result["ratio"]):
        low, high = RATIO_LIMITS
        print(f"osc: ratio {result['ratio']:.3g} is outside {low} to {high}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
