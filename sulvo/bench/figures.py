# ==========================================================================
# figures.py  figures of the range, tune, push, power and mc benches
# ==========================================================================

import math
import os
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from sulvo.args import Parser, UsageError
from sulvo.bench.measure import (MeasureError, crossing_frequency, printed_once, read_wrdata_named, read_wrdata_signals,
                           rising_crossings, window_mean)
from sulvo.bench.spec import FLOOR_MHZ, KVCO_BAND_MHZ, SUPPLY_STEP, TUNE_POINTS

LOG                = "run.log"
FLOOR              = FLOOR_MHZ * 1e6
SETTLE_PERIODS     = 3
SETTLE_TIME        = 40e-9
FLOOR_PERIODS      = 5
RUN_PERIODS        = 7
COUNTED_PERIODS    = 5
FLOOR_WINDOW       = (SETTLE_PERIODS / FLOOR, (SETTLE_PERIODS + FLOOR_PERIODS) / FLOOR)
STEP_FRACTION      = 0.003
STEP_MIN           = 10e-12
WINDOW_TOLERANCE   = 1e-12
EXPECTED_TOLERANCE = 1e-5
SHORT_FROM         = 100e6
BAND               = tuple(value * 1e6 for value in KVCO_BAND_MHZ)
TABLE              = "tune.csv"
SEARCH_POINT       = "search_point.txt"
SEARCH_LIMIT       = 6
SUPPLY_RUNS        = ("push_supply_1", "push_supply_2")
MISMATCH_RUNS      = ("mc_nominal", "mc_sample")
RANGE_RUNS         = ("range_low", "range_high")
STEP_TOLERANCE     = 5e-4
VCTRL_TOLERANCE    = 1e-6
# sign that turns each supply current column into current drawn from VDD
DRAWN              = {"i(vdd)": -1.0, "vdd#branch": -1.0, "idd": 1.0}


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
# windows
# --------------------------------------------------------------------------
class Window(NamedTuple):
    name: str
    expected: float
    start: float
    stop: float
    step: float
    short: bool


def short_window(expected):
    """Settling and running periods of the expected frequency, settling for at least SETTLE_TIME."""
    start = max(SETTLE_PERIODS / expected, SETTLE_TIME)
    return start, start + RUN_PERIODS / expected


def step_limit(expected):
    return max(STEP_MIN, STEP_FRACTION / max(expected, FLOOR))


class RunLog:
    """The printed lines of one run's log."""

    def __init__(self, folder):
        self.path = folder / LOG
        if not self.path.is_file():
            raise BenchError(f"{self.path}: no such file")
        self.text = self.path.read_text(errors="replace")

    def value(self, name):
        return printed_once(self.text, name, self.path)

    def window(self, name):
        """The window of one run, which must be the floor's or that of its printed expected frequency."""
        expected, start, stop, step = (self.value(f"{name}_{key}")
                                       for key in ("expected_hz", "window_start", "window_stop", "step"))
        if expected < 0:
            raise BenchError(f"{self.path}: {name} expects {expected:.6g} Hz")

        def near(value, target):
            return abs(value - target) <= WINDOW_TOLERANCE

        floor = all(map(near, (start, stop), FLOOR_WINDOW))
        short = expected > 0 and all(map(near, (start, stop), short_window(expected)))
        if not (floor or short):
            raise BenchError(f"{self.path}: {name} runs from {start:.6g} s to {stop:.6g} s, which is neither the "
                             f"floor window nor {SETTLE_PERIODS} periods, at least {SETTLE_TIME * 1e9:g} ns, and "
                             f"then {RUN_PERIODS} periods of its expected {expected / 1e6:.6g} MHz")
        limit = step_limit(expected)
        if not 0 < step <= limit * (1 + EXPECTED_TOLERANCE):
            raise BenchError(f"{self.path}: {name} steps by {step:.6g} s, not up to {limit:.6g} s")
        return Window(name, expected, start, stop, step, not floor)


def counted(path, time, out, vdd, window):
    """f over the window's whole periods, 0 below the floor.

    A short window must count COUNTED_PERIODS whole periods, because a run
    with fewer is repeated in the floor window and only that run counts.
    """
    # tran with a start time saves its first point one step after it, so the
    # data may begin up to one step late
    try:
        crossings = rising_crossings(time, out, vdd.mean() / 2, window.start, window.stop,
                                     slack=window.step + WINDOW_TOLERANCE)
    except MeasureError as error:
        raise BenchError(f"{path}: {error}") from None
    periods = max(crossings.size - 1, 0)
    if window.short and periods < COUNTED_PERIODS:
        raise BenchError(f"{path}: {periods} whole periods in the window of {window.expected / 1e6:.6g} MHz, "
                         f"fewer than {COUNTED_PERIODS}, and no run in the floor window")
    f = crossing_frequency(crossings)
    return f if f >= FLOOR else 0.0


def point(path, window):
    """VCTRL and f of one wrdata file of v(out), v(vctrl) and v(vdd)."""
    time, (out, vctrl, vdd) = read_wrdata_signals(path, 3)
    return float(vctrl.mean()), counted(path, time, out, vdd, window)


def tune_point(path, window):
    """VCTRL, f and the mean current drawn from VDD over the counted window of one grid point.

    The file holds v(out), v(vctrl), v(vdd) and i(vdd), without names.
    """
    time, (out, vctrl, vdd, current) = read_wrdata_signals(path, 4)
    drawn = drawn_current(path, time, {"i(vdd)": current}, window)
    return float(vctrl.mean()), counted(path, time, out, vdd, window), drawn


def operating_point(path, window):
    """VCTRL, VDD and f of one named wrdata file, and its time and signals."""
    time, signals = read_wrdata_named(path)
    for name in ("v(out)", "v(vctrl)", "v(vdd)"):
        if name not in signals:
            raise BenchError(f"{path}: no column {name} among {' '.join(signals)}")
    vdd = signals["v(vdd)"]
    f = counted(path, time, signals["v(out)"], vdd, window)
    return Point(float(signals["v(vctrl)"].mean()), float(vdd.mean()), f), time, signals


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


def search_point(log):
    """Window of the search step whose waveform is the point, after a search that left one."""
    steps = log.value("search_steps")
    if steps != int(steps) or not 1 <= steps <= SEARCH_LIMIT:
        raise BenchError(f"{log.path}: search_steps is {steps:g}, not a whole number from 1 to {SEARCH_LIMIT}, "
                         f"so the search reports no point")
    best = log.value("search_best_step")
    if best != int(best) or not 1 <= best <= steps:
        raise BenchError(f"{log.path}: search_best_step is {best:g}, not a step from 1 to {steps:g}")
    return log.window(f"search_step_{int(best)}")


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


def drawn_current(path, time, signals, window):
    """Mean current drawn from VDD over the window, from whichever supply current column the file has."""
    found = [name for name in DRAWN if name in signals]
    if len(found) != 1:
        raise BenchError(f"{path}: {len(found)} supply current columns, expected one of {' '.join(DRAWN)}")
    name = found[0]
    try:
        current = DRAWN[name] * window_mean(time, signals[name], window.start, window.stop,
                                            slack=window.step + WINDOW_TOLERANCE)
    except MeasureError as error:
        raise BenchError(f"{path}: {error}") from None
    if not current > 0:
        raise BenchError(f"{path}: mean supply current is {current * 1e6:.6g} uA, not drawn from VDD")
    return current


def push_figures(folder):
    log = RunLog(folder)
    point, *_ = operating_point(folder / SEARCH_POINT, search_point(log))
    first, second = (operating_point(folder / f"{name}.txt", log.window(name))[0] for name in SUPPLY_RUNS)
    low, high = sorted((first, second), key=lambda run: run.vdd)
    return {"f_point_mhz": point.f / 1e6, "vctrl_v": point.vctrl, "pushing": pushing(point, first, second),
            "f_supply_low_mhz": low.f / 1e6, "f_supply_high_mhz": high.f / 1e6}


def power_figures(folder):
    log = RunLog(folder)
    window = search_point(log)
    path = folder / SEARCH_POINT
    point, time, signals = operating_point(path, window)
    current = drawn_current(path, time, signals, window)
    return {"f_point_mhz": point.f / 1e6, "vctrl_v": point.vctrl, "idd_ua": current * 1e6}


def mc_figures(folder):
    log = RunLog(folder)
    nominal, sample = (operating_point(folder / f"{name}.txt", log.window(name))[0] for name in MISMATCH_RUNS)
    if abs(sample.vctrl - nominal.vctrl) > VCTRL_TOLERANCE:
        raise BenchError(f"VCTRL of {MISMATCH_RUNS[1]}.txt is {sample.vctrl:.9g} V, not the {nominal.vctrl:.9g} V "
                         f"of {MISMATCH_RUNS[0]}.txt")

    # equal figures mean the sample run drew no mismatch, and such a run
    # would lower sigma/mean
    if sample.f == nominal.f:
        raise BenchError(f"f is {nominal.f / 1e6:.9g} MHz with mismatch off and on, so the run carries "
                         f"no mismatch")
    return {"f_point_mhz": nominal.f / 1e6, "f_mhz": sample.f / 1e6}


def range_figures(folder):
    log = RunLog(folder)
    (v_low, f_low), (v_high, f_high) = (point(folder / f"{name}.txt", log.window(name)) for name in RANGE_RUNS)
    if not v_low < v_high:
        raise BenchError(f"VCTRL of range_low.txt ({v_low:.6g} V) is not below that of range_high.txt "
                         f"({v_high:.6g} V)")
    return {"f_low_mhz": f_low / 1e6, "f_high_mhz": f_high / 1e6}


def tune_window(log, index, previous):
    """Window of one grid point, which follows the point before it.

    previous is that point's f, 0 below the floor, or None for the first
    point. A point runs in the floor window where the one before it lies
    below SHORT_FROM, and otherwise expects its frequency.
    """
    window = log.window(f"tune_{index:02d}")
    if previous is None:
        agrees = window.expected == 0
    elif previous == 0:
        agrees = window.expected < FLOOR
    else:
        agrees = abs(window.expected - previous) <= EXPECTED_TOLERANCE * previous
    before = "no point" if previous is None else f"{previous / 1e6:.6g} MHz"
    if not agrees:
        raise BenchError(f"{log.path}: {window.name} expects {window.expected / 1e6:.6g} MHz after {before}")
    if window.short and (previous is None or previous < SHORT_FROM):
        raise BenchError(f"{log.path}: {window.name} runs in a short window after {before}, where the floor "
                         f"window is due below {SHORT_FROM / 1e6:g} MHz")
    return window


def tune_points(folder):
    log = RunLog(folder)
    names = [f"tune_{index:02d}.txt" for index in range(TUNE_POINTS)]
    found = sorted(path.name for path in folder.glob("tune_*.txt"))
    if found != names:
        missing = sorted(set(names) - set(found))
        extra = sorted(set(found) - set(names))
        detail = ", ".join(filter(None, [missing and f"missing {' '.join(missing)}",
                                         extra and f"unexpected {' '.join(extra)}"]))
        raise BenchError(f"{folder}: {len(found)} tune files, expected tune_00.txt to "
                         f"tune_{TUNE_POINTS - 1:02d}.txt ({detail})")

    vctrl, f, current, previous = [], [], [], None
    for index, name in enumerate(names):
        voltage, value, drawn = tune_point(folder / name, tune_window(log, index, previous))
        vctrl.append(voltage)
        f.append(value)
        current.append(drawn)
        previous = value
    vctrl, f, current = np.array(vctrl), np.array(f), np.array(current)
    falling = np.nonzero(np.diff(vctrl) <= 0)[0]
    if falling.size:
        index = int(falling[0])
        raise BenchError(f"VCTRL does not rise from {names[index]} ({vctrl[index]:.6g} V) to "
                         f"{names[index + 1]} ({vctrl[index + 1]:.6g} V)")
    return vctrl, f, current


def write_table(path, vctrl, f, current):
    rows = ["vctrl_v,f_mhz,idd_ua"] + [f"{voltage:.6g},{value / 1e6:.6g},{drawn * 1e6:.6g}"
                                       for voltage, value, drawn in zip(vctrl, f, current)]
    path.write_text("\n".join(rows) + "\n")


# --------------------------------------------------------------------------
# command line
# --------------------------------------------------------------------------
def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def emit_checked(figures, error=BenchError):
    """Every figure, once all of them are known to be finite."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise error(f"{name} is {value}")
    for name, value in figures.items():
        emit(name, value)


def run_folder(directory, error=None):
    """--dir, or the SIGNOFF_DIR of a signoff post script."""
    folder = directory or os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise UsageError("SIGNOFF_DIR is not set and no --dir is given")
    folder = Path(folder)
    if not folder.is_dir():
        raise (error or BenchError)(f"{folder}: no such folder")
    return folder


def run(arguments):
    folder = run_folder(arguments.dir)

    benches = {"range": range_figures, "push": push_figures, "power": power_figures, "mc": mc_figures}
    if arguments.bench in benches:
        # every figure is worked out and checked before the first is printed
        emit_checked(benches[arguments.bench](folder))
        return

    # a failed run must not leave the table of an earlier one behind
    (folder / TABLE).unlink(missing_ok=True)
    vctrl, f, current = tune_points(folder)
    write_table(folder / TABLE, vctrl, f, current)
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
