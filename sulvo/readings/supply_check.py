# ==========================================================================
# supply_check.py  second readings of the supply steps and supply current
# ==========================================================================

import argparse
import shutil
import sys
from pathlib import Path

from sulvo.bench import ngspice
from sulvo.bench.measure import MeasureError, printed_once
from sulvo.bench.spec import LOAD, SUPPLY_STEP as STEP
from sulvo.config import ConfigError, load_config
from sulvo.kits import KitError, load_kit
from sulvo.readings.crosscheck import LOAD as LOAD_CAPACITOR, TOP, CrosscheckError, dut_nets, subckt_ports
from sulvo.studies import hand
from sulvo.vco.bias import Bias, BiasSizes
from sulvo.vco.ring import Sizes

AGREE = (0.5, 2.0)
PROCESSES = ("tt", "ss", "ff")

# plain transients of the supply steps, each counted over PERIODS periods
# from the first rising crossing after SETTLE
SUPPLY_TOLERANCE = 0.001
SETTLE           = 60e-9
STOP             = 160e-9
TIME_STEP        = 10e-12
PERIODS          = 15
SUPPLY_FIGURES   = (("low", 1 - STEP, "f_supply_low_mhz"), ("nominal", 1.0, "f_point_mhz"),
                    ("high", 1 + STEP, "f_supply_high_mhz"))


class CheckError(Exception):
    pass


def parser():
    top = argparse.ArgumentParser(prog="python -m sulvo.readings.supply_check",
                                  description="pushing and supply current read again by hand and from DC runs")
    top.add_argument("check", choices=("push", "power"))
    top.add_argument("--kit", required=True)
    top.add_argument("--config", default="adc_clock")
    top.add_argument("--run", required=True, help="signoff run folder with the push and power benches")
    top.add_argument("--corner", default="tt_27")
    top.add_argument("--netlist", help="extracted adc_clock netlist, for push")
    top.add_argument("--out", required=True, help="folder for the runs")
    return top


# --------------------------------------------------------------------------
# figures
# --------------------------------------------------------------------------
def figures(run, bench, corner, names):
    path = Path(run) / "spec" / bench / corner / "post.log"
    if not path.is_file():
        raise CheckError(f"{path}: no such file")
    text = path.read_text()
    try:
        return {name: printed_once(text, name, path) for name in names}
    except MeasureError as error:
        raise CheckError(str(error)) from None


def corner_conditions(corner):
    process, _, temperature = corner.partition("_")
    if process not in PROCESSES or not temperature:
        raise CheckError(f"corner {corner!r} is not PROCESS_TEMP, for example tt_27 or ss_m40")
    try:
        return process, float(temperature.replace("m", "-"))
    except ValueError:
        raise CheckError(f"corner {corner!r} has no temperature") from None


def sensitivity(low, middle, high):
    """Relative change of a current over the relative change of VDD, from runs at -STEP, 0 and +STEP."""
    (v_low, i_low), (v_mid, i_mid), (v_high, i_high) = sorted((low, middle, high))
    if not v_low < v_mid < v_high or i_mid <= 0:
        raise CheckError("the DC runs do not step VDD about a drawn current")
    return (i_high - i_low) / i_mid / ((v_high - v_low) / v_mid)


def agrees(measured, second):
    """Same sign and within a factor of two either way."""
    if measured == 0 or second == 0 or (measured > 0) != (second > 0):
        return False
    low, high = AGREE
    return low <= measured / second <= high


# --------------------------------------------------------------------------
# DC runs of the bias block alone
# --------------------------------------------------------------------------
def dc_deck(kit, bias, units, process, temperature, vctrl, loads):
    """The bias block with the ring's reference units and, with loads, one stage's units at VDD / 2."""
    wp, wn, length = units
    pfet = f"{kit.device(kit.role('bias_p')).model} w={wp / 1000:g} l={length / 1000:g}"
    nfet = f"{kit.device(kit.role('bias_n')).model} w={wn / 1000:g} l={length / 1000:g}"
    lines = ["* supply_check  bias block alone with its ring references",
             f'.lib "{kit.model_library()}" {process}', f".temp {temperature:g}", '.include "bias.spice"',
             f"vdd  vdd  0  {kit.vdd:g}", f"vctrl vctrl 0 {vctrl:.6g}",
             "xbias vctrl vbp vbn vdd 0 pref nref bias_block"]
    for index in range(2):
        lines += [f"xpref{index} pref vbp vdd vdd {pfet}", f"xnref{index} nref vbn 0 0 {nfet}"]
        if loads:
            lines += [f"xpload{index} ps vbp vdd vdd {pfet}", f"xnload{index} ns vbn 0 0 {nfet}"]
    if loads:
        lines += ["eps   ps   0  vdd 0  0.5", "ens   bias 0  vdd 0  0.5", "vsink bias ns 0"]
    lines += [".control", "set num_threads=1"]
    for scale in (1 - STEP, 1.0, 1 + STEP):
        lines += [f"alter vdd dc = {kit.vdd * scale:.6g}", "op", "let supply = v(vdd)", "let drawn = -i(vdd)",
                  "print supply", "print drawn"]
        if loads:
            lines += ["let source = i(eps)", "let sink = i(vsink)", "print source", "print sink"]
        lines += ["destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


def dc_runs(kit, sizes, corner, vctrl, loads, folder):
    process, temperature = corner_conditions(corner)
    folder.mkdir(parents=True, exist_ok=True)
    bias = Bias(kit, BiasSizes(**{key: sizes[key] for key in BiasSizes.keys()}))
    body = [line for line in bias.build().spice().splitlines() if line.strip().lower() != ".end"]
    (folder / "bias.spice").write_text("\n".join(body) + "\n")
    units = (sizes["wrp"] // sizes["frp"], sizes["wrn"] // sizes["frn"], sizes["lref"])
    (folder / "dc.sp").write_text(dc_deck(kit, bias, units, process, temperature, vctrl, loads))
    try:
        text = ngspice.run(folder, "dc.sp", "dc.log", ngspice.kit_init(kit))
    except ngspice.NgspiceError as error:
        raise CheckError(str(error)) from None
    rows = []
    for line in text.splitlines():
        words = line.replace("=", " ").split()
        if len(words) != 2 or words[0] not in ("supply", "drawn", "source", "sink"):
            continue
        try:
            value = float(words[1])
        except ValueError:
            raise CheckError(f"{folder / 'dc.log'}: {line.strip()[:60]!r} is not a number") from None
        if words[0] == "supply":
            rows.append([])
        if not rows:
            raise CheckError(f"{folder / 'dc.log'}: {words[0]} before the first supply")
        rows[-1].append(value)
    width = 4 if loads else 2
    if len(rows) != 3 or any(len(row) != width for row in rows):
        raise CheckError(f"{folder / 'dc.log'}: expected three operating points of {width} values")
    return rows


# --------------------------------------------------------------------------
# plain transients of the supply steps
# --------------------------------------------------------------------------
def supply_deck(library, process, temperature, ports, vctrl, supplies):
    """The extracted block at one VCTRL, one transient for each supply, f from ngspice's own measure.

    Without a library the netlist must hold its own models.
    """
    try:
        nets = dut_nets(ports)
    except CrosscheckError as error:
        raise CheckError(str(error)) from None
    models = [f'.lib "{library}" {process}'] if library else []
    lines = [f"* supply_steps  {TOP} at VCTRL = {vctrl:.6g} V, {process} {temperature:g} C", *models,
             f'.include "{TOP}.spice"', "", f".temp {temperature:g}",
             f"vdd     vdd     0   {supplies[0][1]:.6g}", f"vctrl   vctrl   0   {vctrl:.9g}",
             f"xdut    {nets}  {TOP}", f"cload   out     0   {LOAD_CAPACITOR}", "",
             "* the ring would rest at its metastable point", ".ic v(xdut.osc)=0", "", ".control",
             "set num_threads=1"]
    for name, supply in supplies:
        lines += [f"alter vdd dc = {supply:.6g}",
                  f"tran {TIME_STEP:g} {STOP:g} 0 {TIME_STEP:g}",
                  f"meas tran periods_{name} trig v(out) val={supply / 2:.6g} td={SETTLE:g} rise=1 "
                  f"targ v(out) val={supply / 2:.6g} td={SETTLE:g} rise={PERIODS + 1}",
                  f"print periods_{name}", "destroy all"]
    lines += ["quit", ".endc", "", ".end", ""]
    return "\n".join(lines)


def supply_runs(library, corner, vdd, netlist, vctrl, folder, init=None):
    """f in Hz at each supply step, from plain transients of the extracted block."""
    process, temperature = corner_conditions(corner)
    netlist = Path(netlist)
    if not netlist.is_file():
        raise CheckError(f"{netlist}: no such file")
    if library and not Path(library).is_file():
        raise CheckError(f"model library {library} not found (is PDK_ROOT set?)")
    supplies = [(name, vdd * scale) for name, scale, _ in SUPPLY_FIGURES]
    try:
        text = supply_deck(library, process, temperature, subckt_ports(netlist), vctrl, supplies)
    except CrosscheckError as error:
        raise CheckError(str(error)) from None

    folder.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(netlist, folder / f"{TOP}.spice")
    (folder / "supply.sp").write_text(text)
    try:
        log = ngspice.run(folder, "supply.sp", "supply.log", init)
        spans = {name: printed_once(log, f"periods_{name}", folder / "supply.log") for name, _ in supplies}
    except (ngspice.NgspiceError, MeasureError) as error:
        raise CheckError(str(error)) from None
    for name, span in spans.items():
        if not span > 0:
            raise CheckError(f"{folder / 'supply.log'}: periods_{name} is {span:g} s")
    return {name: PERIODS / span for name, span in spans.items()}


def push_agreement(measured, plain):
    """Each plain f against the push bench's at the same supply, within SUPPLY_TOLERANCE."""
    result = {}
    for name, _, figure in SUPPLY_FIGURES:
        ratio = plain[name] / 1e6 / measured[figure]
        result.update({figure: measured[figure], f"{figure.removesuffix('_mhz')}_plain_mhz": plain[name] / 1e6,
                       f"ratio_{name}": ratio})
    result["push_agrees"] = int(all(abs(result[f"ratio_{name}"] - 1) <= SUPPLY_TOLERANCE
                                    for name, _, _ in SUPPLY_FIGURES))
    return result


# --------------------------------------------------------------------------
# the two checks
# --------------------------------------------------------------------------
def push_check(kit, sizes, arguments):
    names = [figure for _, _, figure in SUPPLY_FIGURES]
    measured = figures(arguments.run, "push", arguments.corner, names + ["vctrl_v"])
    if not arguments.netlist:
        raise CheckError("push needs --netlist, the extracted adc_clock")
    plain = supply_runs(kit.model_library(), arguments.corner, kit.vdd, arguments.netlist, measured["vctrl_v"],
                        Path(arguments.out) / "push", ngspice.kit_init(kit))
    return push_agreement(measured, plain)


def power_check(kit, sizes, arguments):
    measured = figures(arguments.run, "power", arguments.corner, ("idd_ua", "vctrl_v", "f_point_mhz"))
    rows = dc_runs(kit, sizes, arguments.corner, measured["vctrl_v"], False, Path(arguments.out) / "power")
    bias = rows[1][1]
    f = measured["f_point_mhz"] * 1e6
    cox = hand.kit_oxide_capacitance(kit)
    length = sizes["l"] * 1e-9

    # every ring node drives the next stage and its own load inverter, and the last one the buffer too
    node = hand.total_capacitance(cox, (sizes["wp"] + sizes["wlp"]) * 1e-9, length,
                                  (sizes["wn"] + sizes["wln"]) * 1e-9, length)
    buffer = hand.total_capacitance(cox, sizes["wop"] * 1e-9, length, sizes["won"] * 1e-9, length)
    ring = sizes["stages"] * node * kit.vdd * f
    output = (buffer + LOAD) * kit.vdd * f
    second = bias + ring + output
    return {"idd_ua": measured["idd_ua"], "bias_ua": bias * 1e6, "ring_ua": ring * 1e6,
            "buffer_ua": output * 1e6, "idd_hand_ua": second * 1e6,
            "power_agrees": int(agrees(measured["idd_ua"], second * 1e6))}


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        kit = load_kit(arguments.kit)
        sizes = load_config(arguments.config, kit.name, Sizes.keys() + BiasSizes.keys() + ["stages"])
        check = push_check if arguments.check == "push" else power_check
        result = check(kit, sizes, arguments)
    except (CheckError, ngspice.NgspiceError, ConfigError, KitError) as error:
        print(f"supply_check: {error}", file=sys.stderr)
        return 2
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    verdict = result["push_agrees" if arguments.check == "push" else "power_agrees"]
    return 0 if verdict else 1


if __name__ == "__main__":
    sys.exit(main())
