# ==========================================================================
# startup.py  figures of the start-up bench
# ==========================================================================

import sys
from typing import NamedTuple

import numpy as np

from sulvo.args import Parser, UsageError
from sulvo.bench.figures import FLOOR, emit_checked, run_folder, step_limit
from sulvo.bench.measure import MeasureError, crossing_frequency, printed_once, read_wrdata_named, rising_crossings
from sulvo.bench.spec import STARTUP_RAMP, STARTUP_RISE, STARTUP_WAIT, WINDOW

LOG             = "run.log"
COLUMNS         = ("v(out)", "v(vctrl)", "v(vdd)")
COARSE_STEP     = 100e-12
READ_SPAN       = 50e-9
CYCLE_EDGE      = 100e-9
CYCLE_OFF       = 1e-6
FINE_STEP       = step_limit(300e6)
# print gives times to 7 digits, 1 ps at a few microseconds, so the
# difference of two printed times may be 1 ps off
TIME_TOLERANCE  = 2e-12
# wrdata gives times to 9 digits, 10 fs at a few microseconds
STEP_TOLERANCE  = 20e-15
LEVEL_TOLERANCE = 1e-4           # of the supply
NO_EDGE         = "the power-up run shows no rising edge of OUT after its ramp"

# each timed line, the line it is counted from, and the span between them
SPANS = (
    ("startup_step",     None,               COARSE_STEP),
    ("startup_window",   None,               READ_SPAN),
    ("powerup_ramp_end", None,               STARTUP_RAMP),
    ("powerup_stop",     "powerup_ramp_end", STARTUP_WAIT),
    ("rest_rise_end",    "rest_rise_start",  STARTUP_RISE),
    ("rest_stop",        "rest_rise_end",    STARTUP_WAIT),
    ("cycle_off",        "cycle_down",       CYCLE_EDGE),
    ("cycle_on",         "cycle_off",        CYCLE_OFF),
    ("cycle_ramp_end",   "cycle_on",         CYCLE_EDGE),
    ("cycle_stop",       "cycle_ramp_end",   STARTUP_WAIT),
)
PRINTED = ("supply", "startup_step", "startup_window", "powerup_ramp_end", "powerup_stop", "rest_rise_start",
           "rest_rise_end", "rest_stop", "cycle_down", "cycle_off", "cycle_on", "cycle_ramp_end", "cycle_stop")


class StartupError(Exception):
    pass


class Level(NamedTuple):
    column: str
    value: float
    name: str
    start: float
    stop: float


class Run(NamedTuple):
    name: str
    file: str
    settled: float
    stop: float
    levels: tuple


def parser():
    top = Parser(prog="python3 -m sulvo.bench.startup", description="start-up bench figures of adc_clock")
    top.add_argument("--dir", help="run folder, in place of SIGNOFF_DIR")
    return top


# --------------------------------------------------------------------------
# timing
# --------------------------------------------------------------------------
def timing(folder):
    """The printed times and supply, checked against the specification and the bench."""
    path = folder / LOG
    if not path.is_file():
        raise StartupError(f"{path}: no such file")
    text = path.read_text(errors="replace")
    times = {name: printed_once(text, name, path) for name in PRINTED}

    if not times["supply"] > 0:
        raise StartupError(f"{path}: supply is {times['supply']:.6g} V, not positive")
    for name, since, span in SPANS:
        value = times[name] - (times[since] if since else 0.0)
        if abs(value - span) > TIME_TOLERANCE:
            after = f" after {since}" if since else ""
            raise StartupError(f"{path}: {name} gives {value:.6g} s{after}, not {span:.6g} s")
    if not times["rest_rise_start"] > TIME_TOLERANCE:
        raise StartupError(f"{path}: rest_rise_start is {times['rest_rise_start']:.6g} s, so the rest has no "
                           f"time at the bottom of the window")
    return times


def runs(times):
    """The three runs, each with the levels of VDD and VCTRL that make it what it claims."""
    supply = times["supply"]
    bottom, top = (fraction * supply for fraction in WINDOW)
    low, high = (f"{fraction:g} VDD" for fraction in WINDOW)
    powerup = Run("powerup", "startup_powerup.txt", times["powerup_ramp_end"], times["powerup_stop"], (
        Level("v(vdd)",   supply, "VDD",  times["powerup_ramp_end"], times["powerup_stop"]),
        Level("v(vctrl)", top,    high,   times["powerup_ramp_end"], times["powerup_stop"])))
    rest = Run("rest", "startup_rest.txt", times["rest_rise_end"], times["rest_stop"], (
        Level("v(vdd)",   supply, "VDD",  0.0,                       times["rest_stop"]),
        Level("v(vctrl)", bottom, low,    0.0,                       times["rest_rise_start"]),
        Level("v(vctrl)", top,    high,   times["rest_rise_end"],    times["rest_stop"])))
    cycle = Run("cycle", "startup_cycle.txt", times["cycle_ramp_end"], times["cycle_stop"], (
        Level("v(vctrl)", top,    high,   0.0,                       times["cycle_stop"]),
        Level("v(vdd)",   supply, "VDD",  0.0,                       times["cycle_down"]),
        Level("v(vdd)",   0.0,    "0 V",  times["cycle_off"],        times["cycle_on"]),
        Level("v(vdd)",   supply, "VDD",  times["cycle_ramp_end"],   times["cycle_stop"])))
    return powerup, rest, cycle


# --------------------------------------------------------------------------
# waveforms
# --------------------------------------------------------------------------
def waves(path, stop, step):
    """Time and signals of one run, which must span 0 to its stop give or take one step."""
    time, signals = read_wrdata_named(path)
    for name in COLUMNS:
        if name not in signals:
            raise StartupError(f"{path}: no column {name} among {' '.join(signals)}")
    slack = step + TIME_TOLERANCE
    if not -TIME_TOLERANCE <= time[0] <= slack or abs(time[-1] - stop) > slack:
        raise StartupError(f"{path}: spans {time[0]:.6g} s to {time[-1]:.6g} s, not 0 to {stop:.6g} s")
    return time, signals


def check_level(path, time, signals, level, tolerance):
    keep = (time >= level.start) & (time <= level.stop)
    if not np.any(keep):
        raise StartupError(f"{path}: no point from {level.start * 1e9:g} ns to {level.stop * 1e9:g} ns")
    value = signals[level.column][keep]
    worst = int(np.argmax(np.abs(value - level.value)))
    if abs(value[worst] - level.value) > tolerance:
        raise StartupError(f"{path}: {level.column} is {value[worst]:.6g} V at {time[keep][worst] * 1e9:.6g} ns, "
                           f"not {level.name} ({level.value:.6g} V) from {level.start * 1e9:g} ns to "
                           f"{level.stop * 1e9:g} ns")


def check_steps(path, time, start):
    """Every step inside the window, and the one into it, must be fine."""
    first = max(int(np.searchsorted(time, start, side="right")) - 1, 0)
    steps = np.diff(time[first:])
    worst = int(np.argmax(steps))
    if steps[worst] > FINE_STEP + STEP_TOLERANCE:
        raise StartupError(f"{path}: steps by {steps[worst] * 1e12:.6g} ps at {time[first + worst] * 1e9:.6g} ns, "
                           f"in the window from {start * 1e9:.6g} ns, where no step may exceed "
                           f"{FINE_STEP * 1e12:g} ps")


def check_powerup_start(path, time, signals, times):
    """VDD and VCTRL at the first point may be no higher than the ramps from 0 V reach by then.

    ngspice saves no point at t = 0 after uic, so the first one lies on the ramps.
    """
    supply, ramp = times["supply"], times["powerup_ramp_end"]
    for column, final in (("v(vdd)", supply), ("v(vctrl)", WINDOW[1] * supply)):
        reached = final * max(time[0], 0.0) / ramp
        if abs(signals[column][0]) > reached + LEVEL_TOLERANCE * supply:
            raise StartupError(f"{path}: {column} is {signals[column][0]:.6g} V at {time[0] * 1e12:.6g} ps, "
                               f"so the power-up does not ramp it from 0 V")


# --------------------------------------------------------------------------
# figures
# --------------------------------------------------------------------------
def crossings(path, time, out, level, start, stop, slack):
    try:
        return rising_crossings(time, out, level, start, stop, slack=slack)
    except MeasureError as error:
        raise StartupError(f"{path}: {error}") from None


def startup_figures(folder):
    times = timing(folder)
    supply, step = times["supply"], times["startup_step"]
    slack = step + TIME_TOLERANCE
    figures, first_edge = {}, None
    for run in runs(times):
        path = folder / run.file
        time, signals = waves(path, run.stop, step)
        if run.name == "powerup":
            check_powerup_start(path, time, signals, times)
        for level in run.levels:
            check_level(path, time, signals, level, LEVEL_TOLERANCE * supply)
        start = run.stop - times["startup_window"]
        check_steps(path, time, start)

        out = signals["v(out)"]
        f = crossing_frequency(crossings(path, time, out, supply / 2, start, run.stop, slack))
        figures[run.name] = f if f >= FLOOR else 0.0
        if run.name == "powerup":
            edges = crossings(path, time, out, supply / 2, run.settled, run.stop, slack)
            if edges.size:
                first_edge = edges[0] - run.settled

    result = {"f_powerup_mhz":     figures["powerup"] / 1e6,
              "f_from_bottom_mhz": figures["rest"] / 1e6,
              "f_power_cycle_mhz": figures["cycle"] / 1e6}
    if first_edge is not None:
        result["first_edge_ns"] = first_edge * 1e9
    return result


# --------------------------------------------------------------------------
# command line
# --------------------------------------------------------------------------
def run(arguments):
    folder = run_folder(arguments.dir, StartupError)

    # every figure is worked out and checked before the first is printed
    figures = startup_figures(folder)
    emit_checked(figures, StartupError)

    # signoff reads name = value lines only, so this line gives no figure
    if "first_edge_ns" not in figures:
        print(NO_EDGE, flush=True)


def main(argv=None):
    try:
        run(parser().parse_args(argv))
    except (UsageError, StartupError, MeasureError, OSError) as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
