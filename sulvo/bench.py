# ==========================================================================
# bench.py  figures of the range, tune, push, power and mc benches
# ==========================================================================

import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from sulvo.args import Parser, UsageError
from sulvo.measure import (MeasureError, frequency, printed_once, read_wrdata_named, read_wrdata_signals,
                           window_mean)

LOG              = "run.log"
WINDOW           = (60e-9, 160e-9)
WINDOW_TOLERANCE = 1e-12
STEP_MAX         = 10e-12
FLOOR            = 50e6
BAND             = (100e6, 300e6)
TUNE_POINTS      = 33
TABLE            = "tune.csv"
SEARCH_POINT     = "search_point.txt"
SEARCH_LIMIT     = 6
SUPPLY_RUNS      = ("push_supply_1.txt", "push_supply_2.txt")
MISMATCH_RUNS    = ("mc_nominal.txt", "mc_sample.txt")
SUPPLY_STEP      = 0.05
STEP_TOLERANCE   = 5e-4
VCTRL_TOLERANCE  = 1e-6
# sign that turns each supply current column into current drawn from VDD
DRAWN            = {"i(vdd)": -1.0, "vdd#branch": -1.0, "idd": 1.0}


class BenchError(Exception):
    pass


class Point(NamedTuple):
    vctrl: float
    vdd: float
    f: float


def parser():
    top = Parser(prog="python3 -m sulvo.bench", description="bench figures of adc_clock")
    top.add_argument("bench", choices=("range", "tune", "push", "power", "mc"))
    top.add_argument("--dir", help="run folder, in place of SIGNOFF_DIR")
    return top


# --------------------------------------------------------------------------
# window and points
# --------------------------------------------------------------------------
def window(folder):
    log = folder / LOG
    if not log.is_file():
        raise BenchError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    printed = {name: printed_once(text, name, log) for name in ("window_start", "window_stop")}
    for (name, value), expected in zip(printed.items(), WINDOW):
        if abs(value - expected) > WINDOW_TOLERANCE:
            raise BenchError(f"{log}: {name} is {value:.6g} s, not {expected:.6g} s")
    return WINDOW


def point(path, start, stop):
    """VCTRL and f of one wrdata file of v(out), v(vctrl) and v(vdd)."""
    time, (out, vctrl, vdd) = read_wrdata_signals(path, 3)

    # tran with a start time saves its first point one step after it, so the
    # data may begin up to STEP_MAX late
    try:
        f = frequency(time, out, vdd.mean() / 2, start, stop, slack=STEP_MAX + WINDOW_TOLERANCE)
    except MeasureError as error:
        raise BenchError(f"{path}: {error}") from None
    if f < FLOOR:
        f = 0.0
    return float(vctrl.mean()), f


def operating_point(path, time, signals, start, stop):
    """VCTRL, VDD and f of the signals of one named wrdata file."""
    for name in ("v(out)", "v(vctrl)", "v(vdd)"):
        if name not in signals:
            raise BenchError(f"{path}: no column {name} among {' '.join(signals)}")
    vdd = signals["v(vdd)"]
    try:
        f = frequency(time, signals["v(out)"], vdd.mean() / 2, start, stop, slack=STEP_MAX + WINDOW_TOLERANCE)
    except MeasureError as error:
        raise BenchError(f"{path}: {error}") from None
    if f < FLOOR:
        f = 0.0
    return Point(float(signals["v(vctrl)"].mean()), float(vdd.mean()), f)


# --------------------------------------------------------------------------
# figures
# --------------------------------------------------------------------------
def steps_down(f):
    return int(np.count_nonzero(np.diff(f) < 0))


def kvco_ratio(vctrl, f):
    low, high = BAND
    kvco = []
    for index in range(len(f) - 1):
        if all(low <= value <= high for value in f[index:index + 2]):
            kvco.append((f[index + 1] - f[index]) / (vctrl[index + 1] - vctrl[index]))
    if not kvco:
        raise BenchError(f"no grid step lies inside {low / 1e6:g} to {high / 1e6:g} MHz, so kvco_ratio "
                         f"cannot be given")
    if min(kvco) <= 0:
        raise BenchError(f"smallest Kvco inside {low / 1e6:g} to {high / 1e6:g} MHz is "
                         f"{min(kvco) / 1e6:.6g} MHz/V, not positive, so kvco_ratio cannot be given")
    return max(kvco) / min(kvco)


def search_steps(folder):
    """Steps of the VCTRL search, which must have left a point."""
    log = folder / LOG
    steps = printed_once(log.read_text(errors="replace"), "search_steps", log)
    if steps != int(steps) or not 1 <= steps <= SEARCH_LIMIT:
        raise BenchError(f"{log}: search_steps is {steps:g}, not a whole number from 1 to {SEARCH_LIMIT}, "
                         f"so the search reports no point")
    return int(steps)


def pushing(point, first, second):
    """(df/f)/(dVDD/VDD) between two supply runs at the VCTRL of the point, in either order."""
    low, high = sorted((first, second), key=lambda run: run.vdd)
    for run in (low, high):
        if abs(run.vctrl - point.vctrl) > VCTRL_TOLERANCE:
            raise BenchError(f"VCTRL of a supply run is {run.vctrl:.9g} V, not the {point.vctrl:.9g} V "
                             f"of the point")
    steps = (low.vdd / point.vdd - 1, high.vdd / point.vdd - 1)
    if abs(steps[0] + SUPPLY_STEP) > STEP_TOLERANCE or abs(steps[1] - SUPPLY_STEP) > STEP_TOLERANCE:
        raise BenchError(f"supply runs step VDD by {100 * steps[0]:+.4g} % and {100 * steps[1]:+.4g} % from "
                         f"{point.vdd:.6g} V, not by -{100 * SUPPLY_STEP:g} % and +{100 * SUPPLY_STEP:g} %")
    if point.f <= 0:
        raise BenchError("the ring does not run at the point, so pushing cannot be given")
    return (high.f - low.f) / point.f / ((high.vdd - low.vdd) / point.vdd)


def drawn_current(path, time, signals, start, stop):
    """Mean current drawn from VDD over the window, from whichever supply current column the file has."""
    found = [name for name in DRAWN if name in signals]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} supply current columns, expected one of {' '.join(DRAWN)}")
    name = found[0]
    try:
        current = DRAWN[name] * window_mean(time, signals[name], start, stop, slack=STEP_MAX + WINDOW_TOLERANCE)
    except MeasureError as error:
        raise BenchError(f"{path}: {error}") from None
    if not current > 0:
        raise BenchError(f"{path}: mean supply current is {current * 1e6:.6g} uA, not drawn from VDD")
    return current


def push_figures(folder):
    start, stop = window(folder)
    search_steps(folder)
    point, first, second = (operating_point(path, *read_wrdata_named(path), start, stop)
                            for path in [folder / SEARCH_POINT] + [folder / name for name in SUPPLY_RUNS])
    return {"f_point_mhz": point.f / 1e6, "vctrl_v": point.vctrl, "pushing": pushing(point, first, second)}


def power_figures(folder):
    start, stop = window(folder)
    search_steps(folder)
    path = folder / SEARCH_POINT
    time, signals = read_wrdata_named(path)
    point = operating_point(path, time, signals, start, stop)
    current = drawn_current(path, time, signals, start, stop)
    return {"f_point_mhz": point.f / 1e6, "vctrl_v": point.vctrl, "idd_ua": current * 1e6}


def mc_figures(folder):
    start, stop = window(folder)
    nominal, sample = (operating_point(path, *read_wrdata_named(path), start, stop)
                       for path in (folder / name for name in MISMATCH_RUNS))
    if abs(sample.vctrl - nominal.vctrl) > VCTRL_TOLERANCE:
        raise BenchError(f"VCTRL of {MISMATCH_RUNS[1]} is {sample.vctrl:.9g} V, not the {nominal.vctrl:.9g} V "
                         f"of {MISMATCH_RUNS[0]}")

    # equal figures mean the sample run drew no mismatch, and such a run
    # would lower sigma/mean
    if sample.f == nominal.f:
        raise BenchError(f"f is {nominal.f / 1e6:.9g} MHz with mismatch off and on, so the run carries "
                         f"no mismatch")
    return {"f_point_mhz": nominal.f / 1e6, "f_mhz": sample.f / 1e6}


def range_figures(folder):
    start, stop = window(folder)
    (v_low, f_low), (v_high, f_high) = (point(folder / name, start, stop)
                                        for name in ("range_low.txt", "range_high.txt"))
    if not v_low < v_high:
        raise BenchError(f"VCTRL of range_low.txt ({v_low:.6g} V) is not below that of range_high.txt "
                         f"({v_high:.6g} V)")
    return {"f_low_mhz": f_low / 1e6, "f_high_mhz": f_high / 1e6}


def tune_points(folder):
    start, stop = window(folder)
    names = [f"tune_{index:02d}.txt" for index in range(TUNE_POINTS)]
    found = sorted(path.name for path in folder.glob("tune_*.txt"))
    if found != names:
        missing = sorted(set(names) - set(found))
        extra = sorted(set(found) - set(names))
        detail = ", ".join(filter(None, [missing and f"missing {' '.join(missing)}",
                                         extra and f"unexpected {' '.join(extra)}"]))
        raise BenchError(f"{folder}: {len(found)} tune files, expected tune_00.txt to "
                         f"tune_{TUNE_POINTS - 1:02d}.txt ({detail})")

    vctrl, f = zip(*(point(folder / name, start, stop) for name in names))
    vctrl, f = np.array(vctrl), np.array(f)
    falling = np.nonzero(np.diff(vctrl) <= 0)[0]
    if falling.size:
        index = int(falling[0])
        raise BenchError(f"VCTRL does not rise from {names[index]} ({vctrl[index]:.6g} V) to "
                         f"{names[index + 1]} ({vctrl[index + 1]:.6g} V)")
    return vctrl, f


def write_table(path, vctrl, f):
    rows = ["vctrl_v,f_mhz"] + [f"{voltage:.6g},{value / 1e6:.6g}" for voltage, value in zip(vctrl, f)]
    path.write_text("\n".join(rows) + "\n")


# --------------------------------------------------------------------------
# command line
# --------------------------------------------------------------------------
def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run(arguments):
    folder = arguments.dir or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise UsageError("SIGNOFF_DIR is not set and no --dir is given")
    folder = Path(folder)
    if not folder.is_dir():
        raise BenchError(f"{folder}: no such folder")

    benches = {"range": range_figures, "push": push_figures, "power": power_figures, "mc": mc_figures}
    if arguments.bench in benches:
        # every figure is worked out and checked before the first is printed
        figures = benches[arguments.bench](folder)
        for name, value in figures.items():
            if not math.isfinite(value):
                raise BenchError(f"{name} is {value}")
        for name, value in figures.items():
            emit(name, value)
        return

    # a failed run must not leave the table of an earlier one behind
    (folder / TABLE).unlink(missing_ok=True)
    vctrl, f = tune_points(folder)
    write_table(folder / TABLE, vctrl, f)
    emit("steps_down", steps_down(f))
    emit("kvco_ratio", kvco_ratio(vctrl, f))


def main(argv=None):
    try:
        run(parser().parse_args(argv))
    except (UsageError, BenchError, MeasureError, OSError) as error:
        print(f"bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
