# ==========================================================================
# edges.py  supply pushing of adc_clock split into the terms of one stage
# ==========================================================================
"""Command bench `edges`: the pushing of the extracted block at the kept
200 MHz point of a corner, split into the terms of one stage's two edges.

Each edge of the probed stage runs from the crossing of VDD/2 by its input
to the crossing of VDD/2 by its output. Over that delay t the starving
device delivers the charge Q_cs; the inverter device that turns on passes
Q_on, the device that turns off passes Q_cb away from the output (the
crowbar), and the starving node gives Q_st = Q_on - Q_cs from its own
capacitance. The output node takes Q_node = Q_on - Q_cb over its swing dV,
so C = Q_node / dV, and

    t = (C dV + Q_cb - Q_st) / I_dc / s

where I_dc is the starving current with its drain held at VDD/2 (a replica
on the same bias bus) and s = Q_cs / (t I_dc) the shape of the current in
the edge. The ring's period is N times the sum of the two edges of a stage,
so the pushing is minus the delay-weighted sum of d ln t / d ln VDD of both
edges, and each of its six terms is one part of that sum, taken between the
runs at VDD -5 % and +5 % with VCTRL held, as the push bench does.

Channel currents are read from each device's [id], which ngspice gives
without the junction and overlap currents and as a magnitude; its sense is
that of the drop across the device, from the higher of drain and source to
the lower.
"""

import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from sulvo.args import Parser, UsageError
from sulvo.bench import ngspice
from sulvo.bench.figures import BenchError, RunLog, operating_point
from sulvo.bench.measure import MeasureError, rising_crossings
from sulvo.bench.points import PointsError, deck_corners, limits_of
from sulvo.bench.spec import SUPPLY_STEP
from sulvo.studies.mismatch import (POINT, TOP, BudgetError, bench_inputs, bench_options, block_lines, joined_lines,
                                    kept_point, line_word, parse_devices, print_figures, top_span)

CONFIG   = "signoff/adc_clock_sky130.toml"
DECK     = "benches/mc.sp"
EXPECTED = 200e6
STAGE    = 6
FOLDER   = "edges"
TABLE    = "edges.csv"
RUNS     = (("vdd_low", -SUPPLY_STEP), ("vdd_nominal", 0.0), ("vdd_high", SUPPLY_STEP))
EDGES    = ("rise", "fall")
TERMS    = ("current", "shape", "stored", "crowbar", "capacitance", "swing")
MINIMUM  = 3
# the replica's drain is held at this fraction of VDD
REPLICA  = 0.5


class EdgeError(Exception):
    pass


@dataclass(frozen=True)
class Probe:
    """Net names and device names of the probed stage in the flat netlist."""
    stage: int
    input: str
    output: str
    psource: str
    nsource: str
    pcs: tuple
    mp: tuple
    mn: tuple
    ncs: tuple


def parser():
    top = Parser(prog="python3 -m sulvo.studies.edges",
                 description="pushing of adc_clock split into the terms of one stage's edges")
    bench_options(top)
    top.add_argument("--stage", type=int, default=STAGE, help="index of the probed stage")
    top.add_argument("--config", default=CONFIG, help="signoff configuration whose corners the points table follows")
    top.add_argument("--deck", default=DECK, help="bench deck with the kept 200 MHz points")
    return top


# --------------------------------------------------------------------------
# probed stage
# --------------------------------------------------------------------------
def probe_of(devices, stage):
    """The devices of one stage: starving PMOS, inverter PMOS and NMOS, starving NMOS.

    The stage's input must be the output of the stage before it and its
    output must not drive the output buffer, so that it is a plain stage.
    """
    if stage < 1:
        raise EdgeError(f"stage {stage}: the probed stage must have a stage before it")
    names = dict(input=f"xring_n{stage - 1}", output=f"xring_n{stage}",
                 psource=f"xring_xs{stage}_ps", nsource=f"xring_xs{stage}_ns")

    def pick(kind, gate, nets):
        found = tuple(device for device in devices
                      if f"__{kind}_" in device.model and device.gate.lower() == gate
                      and {device.drain, device.source} == set(nets))
        if not found:
            raise EdgeError(f"stage {stage}: no {kind} with gate {gate} between {' and '.join(nets)}")
        return found

    pcs = pick("pfet", "vbp", ("VDD", names["psource"]))
    mp = pick("pfet", names["input"], (names["output"], names["psource"]))
    mn = pick("nfet", names["input"], (names["output"], names["nsource"]))
    ncs = pick("nfet", "vbn", ("VSS", names["nsource"]))
    buffered = [device.name for device in devices
                if device.gate == names["output"] and names["output"] not in (device.drain, device.source)
                and "oscb" in (device.drain, device.source)]
    if buffered:
        raise EdgeError(f"stage {stage}: its output {names['output']} drives the output buffer ({buffered[0]})")
    return Probe(stage, **names, pcs=pcs, mp=mp, mn=mn, ncs=ncs)


def channel_vector(device):
    """The [id] vector of a kit device inside the block instance xdut."""
    return f"@m.xdut.{device.name.lower()}.m{device.model.lower()}[id]"


def replica_lines(text, probe):
    """Copies of the probed stage's starving devices with their drains held at VDD/2 on the same bias buses."""
    lines = joined_lines(text)
    start, end = top_span(lines)
    by_name = {line.split()[0]: line for line in lines[start + 1:end] if line.split()}
    added = []
    for index, (device, drain) in enumerate([(device, "edges_rep_p") for device in probe.pcs]
                                            + [(device, "edges_rep_n") for device in probe.ncs]):
        fields = by_name[device.name].split()
        positional = [field for field in fields if "=" not in field]
        keywords = [field for field in fields if "=" in field]
        terminal = probe.psource if device in probe.pcs else probe.nsource
        nets = [drain if net == terminal else net for net in positional[1:5]]
        added.append(" ".join([f"Xedges_rep{index}", *nets, positional[5], *keywords]))
    added += [f"Eedges_rep_p edges_rep_p VSS VDD VSS {REPLICA:g}",
              f"Eedges_rep_n edges_rep_n VSS VDD VSS {REPLICA:g}"]
    return added


def replica_devices(probe):
    return [f"xedges_rep{index}" for index in range(len(probe.pcs) + len(probe.ncs))]


def probed_netlist(text, probe):
    """The block with the replicas added before its .ends line."""
    lines = joined_lines(text)
    start, end = top_span(lines)
    if any(line_word(line).startswith(("xedges_", "eedges_")) for line in lines[start + 1:end]):
        raise EdgeError("the netlist already holds devices named like the replicas")
    return "\n".join(lines[:end] + replica_lines(text, probe) + lines[end:]) + "\n"


def saved_vectors(probe):
    """Node voltages and channel currents that each run writes, with their column names."""
    voltages = [f"v(xdut.{net})" for net in (probe.input, probe.output, probe.psource, probe.nsource)]
    devices = [*probe.pcs, *probe.mp, *probe.mn, *probe.ncs]
    replicas = [f"@m.xdut.{name}.m{device.model.lower()}[id]"
                for name, device in zip(replica_devices(probe), [*probe.pcs, *probe.ncs])]
    return ["v(out)", "v(vctrl)", "v(vdd)", *voltages, *map(channel_vector, devices), *replicas]


def deck(header, text, probe, vctrl, vdd, point_text, corner):
    vectors = saved_vectors(probe)
    lines = [f"* edges.sp  {TOP} stage {probe.stage} edges at VDD -5 %, 0 and +5 % at {corner}",
             f".include {header}",
             f".include {TOP}.spice",
             "",
             *block_lines(text, vctrl, vdd, EdgeError),
             "save " + " ".join(vectors)]
    for name, step in RUNS:
        lines += ["", f"* {name}",
                  f"alter vdd dc = {vdd * (1 + step):.9g}",
                  f"alter vctrl dc = {vctrl:.9g}",
                  f"let point_expected = {EXPECTED:g}",
                  "let point_short    = 1",
                  f"set point_name = {name}",
                  point_text.rstrip(),
                  f"wrdata {name}.txt " + " ".join(vectors),
                  "destroy all"]
    lines += [".endc", "", ".end", ""]
    return "\n".join(lines)


# --------------------------------------------------------------------------
# edges
# --------------------------------------------------------------------------
def crossings(time, value, level, rising):
    """Interpolated crossings of level over the whole waveform, rising or falling.

    A falling crossing is a rising one of the negated waveform.
    """
    sense = 1 if rising else -1
    return rising_crossings(time, sense * value, sense * level, time[0], time[-1])


def integral(time, value, start, stop):
    """Trapezoid integral of value from start to stop, both interpolated."""
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    values = np.interp(points, time, value)
    return float(np.trapezoid(values, points))


def channel(signals, devices, high, low):
    """Channel current from net high to net low summed over devices, from [id] and the drop's sense."""
    sense = np.sign(signals[high] - signals[low])
    total = 0
    for device in devices:
        name = channel_vector(device)
        if name not in signals:
            raise EdgeError(f"no column {name}")
        total = total + np.abs(signals[name])
    return sense * total


def replica_current(signals, probe, polarity):
    devices = probe.pcs if polarity == "p" else probe.ncs
    offset = 0 if polarity == "p" else len(probe.pcs)
    total = 0
    for index, device in enumerate(devices):
        name = f"@m.xdut.xedges_rep{offset + index}.m{device.model.lower()}[id]"
        if name not in signals:
            raise EdgeError(f"no column {name}")
        total = total + np.abs(signals[name])
    return total


def edge_table(time, signals, probe, start, stop):
    """Mean delay, charges, swing and replica current of both edges of the probed stage in the window.

    rise: the input falls, the output rises through the PMOS side; fall:
    the reverse. Every edge whose input crossing lies in the window and
    whose output crossing follows before the next input crossing counts.
    """
    vdd = signals["v(vdd)"]
    level = float(vdd.mean()) / 2
    voltage = {"VDD": vdd, "VSS": np.zeros_like(vdd)}
    for net in (probe.input, probe.output, probe.psource, probe.nsource):
        voltage[net] = signals[f"v(xdut.{net})"]
    currents = {**signals, **voltage}
    i_pcs = channel(currents, probe.pcs, "VDD", probe.psource)
    i_mp = channel(currents, probe.mp, probe.psource, probe.output)
    i_mn = channel(currents, probe.mn, probe.output, probe.nsource)
    i_ncs = channel(currents, probe.ncs, probe.nsource, "VSS")
    replica = {"rise": replica_current(signals, probe, "p"), "fall": replica_current(signals, probe, "n")}
    sides = {"rise": (i_pcs, i_mp, i_mn, +1), "fall": (i_ncs, i_mn, i_mp, -1)}

    table = {}
    for edge in EDGES:
        source, on, off, sense = sides[edge]
        starts = crossings(time, voltage[probe.input], level, rising=(edge == "fall"))
        ends = crossings(time, voltage[probe.output], level, rising=(edge == "rise"))
        starts = starts[(starts >= start) & (starts <= stop)]
        rows = []
        for index, begin in enumerate(starts):
            following = ends[ends > begin]
            if not following.size:
                continue
            end = following[0]
            if index + 1 < starts.size and end > starts[index + 1]:
                continue
            q_cs = integral(time, source, begin, end)
            q_on = integral(time, on, begin, end)
            q_cb = integral(time, off, begin, end)
            swing = sense * float(np.interp(end, time, voltage[probe.output]) - np.interp(begin, time,
                                                                                        voltage[probe.output]))
            i_dc = integral(time, replica[edge], begin, end) / (end - begin)
            rows.append((end - begin, q_cs, q_on - q_cs, q_cb, q_on - q_cb, swing, i_dc))
        if len(rows) < MINIMUM:
            raise EdgeError(f"{len(rows)} whole {edge} edges of stage {probe.stage} in the window, "
                            f"fewer than {MINIMUM}")
        mean = np.mean(np.array(rows), axis=0)
        delay, q_cs, q_st, q_cb, q_node, swing, i_dc = (float(value) for value in mean)
        if not (delay > 0 and q_cs > 0 and swing > 0 and i_dc > 0 and q_node > 0):
            raise EdgeError(f"the {edge} edge of stage {probe.stage} reads a delay, charge, swing or current "
                            f"that is not positive")
        table[edge] = dict(delay=delay, q_cs=q_cs, q_st=q_st, q_cb=q_cb, q_node=q_node, swing=swing, i_dc=i_dc,
                           capacitance=q_node / swing, shape=q_cs / delay / i_dc, count=len(rows))
    return table


def terms(low, nominal, high, step=SUPPLY_STEP):
    """The six pushing terms of each edge between the runs at VDD -step and +step.

    Each relative change is taken as the push bench takes f: the
    difference over the nominal value, over the relative supply step.
    """
    span = 2 * step
    weights = {edge: nominal[edge]["delay"] / sum(nominal[side]["delay"] for side in EDGES) for edge in EDGES}
    found = {}
    for edge in EDGES:
        a, n, b = low[edge], nominal[edge], high[edge]

        def change(key):
            return (b[key] - a[key]) / span

        charge = n["q_cs"]
        found[edge] = {
            "current": weights[edge] * change("i_dc") / n["i_dc"],
            "shape": weights[edge] * change("shape") / n["shape"],
            "stored": weights[edge] * change("q_st") / charge,
            "crowbar": -weights[edge] * change("q_cb") / charge,
            "capacitance": -weights[edge] * n["swing"] * change("capacitance") / charge,
            "swing": -weights[edge] * n["capacitance"] * change("swing") / charge,
            "delay": -weights[edge] * change("delay") / n["delay"],
        }
    return found


def pushing_of(low, nominal, high, step=SUPPLY_STEP):
    """(df/f)/(dVDD/VDD), as the push bench gives it."""
    if not nominal > 0:
        raise EdgeError("the ring does not run at the nominal supply")
    return (high - low) / nominal / (2 * step)


# --------------------------------------------------------------------------
# run
# --------------------------------------------------------------------------
def write_table(path, runs, found):
    names = ("delay", "q_cs", "q_st", "q_cb", "q_node", "swing", "capacitance", "i_dc", "shape", "count")
    lines = ["run,edge," + ",".join(names)]
    for run, table in runs.items():
        for edge in EDGES:
            lines.append(f"{run},{edge}," + ",".join(f"{table[edge][name]:.6g}" for name in names))
    lines.append("")
    lines.append("edge," + ",".join([*TERMS, "delay"]))
    for edge in EDGES:
        lines.append(f"{edge}," + ",".join(f"{found[edge][name]:.6g}" for name in [*TERMS, "delay"]))
    path.write_text("\n".join(lines) + "\n")


def run(arguments):
    folder, netlist, header, corner, vdd = bench_inputs(arguments, EdgeError)

    try:
        corners = deck_corners(limits_of(arguments.config))
        vctrl = kept_point(Path(arguments.deck).read_text(), corners, corner, arguments.deck)
    except (PointsError, BudgetError) as error:
        raise EdgeError(str(error)) from None
    text = netlist.read_text(errors="replace")
    try:
        probe = probe_of(parse_devices(text, netlist), arguments.stage)
    except BudgetError as error:
        raise EdgeError(str(error)) from None

    work = folder / FOLDER
    work.mkdir(exist_ok=True)
    for stale in [*(work / f"{name}.txt" for name, _ in RUNS), work / TABLE]:
        stale.unlink(missing_ok=True)
    (work / f"{TOP}.spice").write_text(probed_netlist(text, probe))
    (work / "edges.sp").write_text(deck(header.resolve(), text, probe, vctrl, vdd, Path(POINT).read_text(), corner))
    try:
        ngspice.run(work, "edges.sp", "run.log")
        log = RunLog(work)
        points, tables = {}, {}
        for name, _ in RUNS:
            window = log.window(name)
            point, time, signals = operating_point(work / f"{name}.txt", window)
            points[name] = point
            tables[name] = edge_table(time, signals, probe, window.start, window.stop)
    except (ngspice.NgspiceError, BenchError, MeasureError) as error:
        raise EdgeError(str(error)) from None

    found = terms(*(tables[name] for name, _ in RUNS))
    write_table(work / TABLE, tables, found)
    pushing = pushing_of(*(points[name].f for name, _ in RUNS))
    nominal = tables["vdd_nominal"]
    figures = [("vctrl_v", vctrl), ("stage", probe.stage), ("f_nominal_mhz", points["vdd_nominal"].f / 1e6),
               ("pushing", pushing)]
    for edge in EDGES:
        row = nominal[edge]
        figures += [(f"{edge}_delay_ps", row["delay"] * 1e12), (f"{edge}_q_cs_fc", row["q_cs"] * 1e15),
                    (f"{edge}_q_st_fc", row["q_st"] * 1e15), (f"{edge}_q_cb_fc", row["q_cb"] * 1e15),
                    (f"{edge}_capacitance_ff", row["capacitance"] * 1e15), (f"{edge}_swing_v", row["swing"]),
                    (f"{edge}_i_dc_ua", row["i_dc"] * 1e6), (f"{edge}_shape", row["shape"])]
    for term in TERMS:
        figures.append((f"term_{term}", sum(found[edge][term] for edge in EDGES)))
    for edge in EDGES:
        figures += [(f"{edge}_term_{term}", found[edge][term]) for term in TERMS]
    total = sum(found[edge][term] for edge in EDGES for term in TERMS)
    delays = sum(found[edge]["delay"] for edge in EDGES)
    figures += [("terms_sum", total), ("delays_pushing", delays), ("residual", pushing - total)]
    print_figures(figures, EdgeError)


def main(argv=None):
    try:
        run(parser().parse_args(argv))
    except UsageError as error:
        print(f"edges: {error}", file=sys.stderr)
        return 2
    except EdgeError as error:
        print(f"edges: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
