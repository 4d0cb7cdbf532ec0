# ==========================================================================
# output.py  figures of the output bench
# ==========================================================================

import math
import sys
from typing import NamedTuple

import numpy as np

from sulvo.args import Parser, UsageError
from sulvo.bench.figures import emit_checked, run_folder
from sulvo.bench.measure import MeasureError, printed_once, read_wrdata_named, rising_crossings, window_mean

LOG            = "run.log"
WAVES          = "output.txt"
COLUMNS        = ("v(out)", "v(vctrl)", "v(vdd)", "i(vstep)")
TARGET         = 200e6
STEP_AT        = 250e-9
RAMP           = 1e-9
STEP           = 0.020
STOP           = 330e-9
SETTLED        = (150e-9, 250e-9)
CHARGE_BEFORE  = (200e-9, 250e-9)
CHARGE_AFTER   = (270e-9, 330e-9)
EDGE_LEVELS    = (0.1, 0.9)
SETTLE_BAND    = 0.01
STEP_TOLERANCE = 0.01
FLAT_TOLERANCE = 1e-4
DUTY_AGREEMENT = 1.0             # percentage points
PERIOD_AGREEMENT = 0.01
MIN_PERIODS    = 5
# i(vstep) is the current from vctrl through vstep, so the pin takes its negative
INTO_PIN       = -1.0


class OutputError(Exception):
    pass


class Edges(NamedTuple):
    rising: np.ndarray
    falling: np.ndarray


def parser():
    top = Parser(prog="python3 -m sulvo.bench.output", description="output bench figures of adc_clock")
    top.add_argument("--dir", help="run folder, in place of SIGNOFF_DIR")
    return top


# --------------------------------------------------------------------------
# crossings
# --------------------------------------------------------------------------
def crossings(time, value, level, rising=True):
    """Linearly interpolated crossings of level in one direction."""
    # a falling crossing of value is a rising crossing of -value
    sign = 1.0 if rising else -1.0
    time = np.asarray(time, dtype=float)
    span = (time[0], time[-1]) if time.size else (0.0, 1.0)
    try:
        return rising_crossings(time, sign * np.asarray(value, dtype=float), sign * level, *span)
    except MeasureError as error:
        raise OutputError(str(error)) from None


def inside(times, window):
    return times[(times >= window[0]) & (times <= window[1])]


def whole_periods(rising, window):
    """Rising crossings that bound the whole periods inside the window."""
    found = inside(rising, window)
    if found.size - 1 < MIN_PERIODS:
        raise OutputError(f"{max(found.size - 1, 0)} whole periods from {window[0] * 1e9:g} ns to "
                          f"{window[1] * 1e9:g} ns, fewer than {MIN_PERIODS}")
    return found


# --------------------------------------------------------------------------
# duty cycle and edges
# --------------------------------------------------------------------------
def duty_cycle(rising, falling, window):
    """Share of the whole periods in the window that OUT spends above VDD/2."""
    bounds = whole_periods(rising, window)
    high = 0.0
    for start, stop in zip(bounds[:-1], bounds[1:]):
        falls = falling[(falling > start) & (falling < stop)]
        if falls.size != 1:
            raise OutputError(f"{falls.size} falling crossings in the period from {start * 1e9:.4g} ns "
                              f"to {stop * 1e9:.4g} ns, not 1")
        high += falls[0] - start
    return high / (bounds[-1] - bounds[0])


def transition_times(time, out, vdd, window, rising=True):
    """Mean 10 to 90 % time of the edges of one direction that lie wholly in the window.

    Each edge runs from its last crossing of the first level to its
    crossing of the second, so a glitch back across the first level is
    counted in the edge.
    """
    low, high = (fraction * vdd for fraction in EDGE_LEVELS)
    first, second = (low, high) if rising else (high, low)
    starts = crossings(time, out, first, rising)
    ends = inside(crossings(time, out, second, rising), window)
    spans, previous = [], window[0]
    for end in ends:
        candidates = starts[(starts >= previous) & (starts < end)]
        previous = end
        if candidates.size:
            spans.append(end - candidates[-1])
    if len(spans) < MIN_PERIODS:
        raise OutputError(f"{len(spans)} whole {'rising' if rising else 'falling'} edges from "
                          f"{window[0] * 1e9:g} ns to {window[1] * 1e9:g} ns, fewer than {MIN_PERIODS}")
    return float(np.mean(spans))


# --------------------------------------------------------------------------
# start-up
# --------------------------------------------------------------------------
def startup(rising, settled, band=SETTLE_BAND):
    """First rising edge after the release at t = 0, and the time the period settles.

    The settled period is the mean over the whole periods in the settled
    window. The ring has settled at the end of the last period, before the
    window ends, that misses it by more than band, or at the first edge if
    none does.
    """
    bounds = whole_periods(rising, settled)
    final = (bounds[-1] - bounds[0]) / (bounds.size - 1)
    edges = rising[(rising > 0) & (rising <= settled[1])]
    periods = np.diff(edges)
    outside = np.nonzero(np.abs(periods / final - 1) > band)[0]
    settle = edges[0] if outside.size == 0 else edges[outside[-1] + 1]
    if settle > settled[0]:
        raise OutputError(f"the period settles within {100 * band:g} % only at {settle * 1e9:.4g} ns, "
                          f"inside the window from {settled[0] * 1e9:g} ns that gives its final value")
    return float(edges[0]), float(settle), float(final)


# --------------------------------------------------------------------------
# VCTRL input capacitance
# --------------------------------------------------------------------------
def mean_over(time, value, window):
    keep = (time >= window[0]) & (time <= window[1])
    if np.count_nonzero(keep) < 2:
        raise OutputError(f"fewer than two points from {window[0] * 1e9:g} ns to {window[1] * 1e9:g} ns")
    return window_mean(time[keep], value[keep], time[keep][0], time[keep][-1])


def input_capacitance(time, vctrl, current, rising, before, after):
    """Charge taken by the pin over the VCTRL step, over the step in volts.

    The charge is averaged over whole periods on either side, so the ring's
    ripple coupled onto the pin drops out.
    """
    charge = np.concatenate(([0.0], np.cumsum(np.diff(time) * (current[1:] + current[:-1]) / 2)))
    windows = []
    for window in (before, after):
        bounds = whole_periods(rising, window)
        windows.append((bounds[0], bounds[-1]))
    voltage = [mean_over(time, vctrl, window) for window in windows]
    taken = [mean_over(time, charge, window) for window in windows]
    step = voltage[1] - voltage[0]
    if abs(step / STEP - 1) > STEP_TOLERANCE:
        raise OutputError(f"VCTRL steps by {step * 1e3:.4g} mV, not {STEP * 1e3:g} mV")
    capacitance = (taken[1] - taken[0]) / step
    if not capacitance > 0:
        raise OutputError(f"the pin takes {(taken[1] - taken[0]) * 1e15:.4g} fC over a rising step, "
                          f"so its capacitance is not positive")
    return capacitance


# --------------------------------------------------------------------------
# run folder
# --------------------------------------------------------------------------
def flat(name, time, value, window):
    keep = (time >= window[0]) & (time <= window[1])
    spread = float(np.ptp(value[keep])) if np.any(keep) else math.inf
    if spread > FLAT_TOLERANCE:
        raise OutputError(f"{name} moves by {spread * 1e3:.4g} mV from {window[0] * 1e9:g} ns to "
                          f"{window[1] * 1e9:g} ns")


def output_figures(folder):
    log_path = folder / LOG
    if not log_path.is_file():
        raise OutputError(f"{log_path}: no such file")
    log = log_path.read_text(errors="replace")
    try:
        high, low = (printed_once(log, name, log_path) for name in ("output_meas_high_ns", "output_meas_low_ns"))
        time, signals = read_wrdata_named(folder / WAVES)
    except MeasureError as error:
        raise OutputError(str(error)) from None
    for name in COLUMNS:
        if name not in signals:
            raise OutputError(f"{folder / WAVES}: no column {name} among {' '.join(signals)}")
    out, vctrl, vdd = signals["v(out)"], signals["v(vctrl)"], signals["v(vdd)"]
    current = INTO_PIN * signals["i(vstep)"]
    if time[0] > 0 or time[-1] < STOP * (1 - 1e-6):
        raise OutputError(f"{folder / WAVES}: spans {time[0]:.4g} s to {time[-1]:.4g} s, not 0 to {STOP:g} s")

    flat("VDD", time, vdd, (0, STOP))
    flat("VCTRL", time, vctrl, (0, STEP_AT))
    flat("VCTRL", time, vctrl, (STEP_AT + RAMP, STOP))
    supply = float(vdd.mean())

    edges = Edges(crossings(time, out, supply / 2, True), crossings(time, out, supply / 2, False))
    if edges.rising.size == 0:
        raise OutputError(f"{folder / WAVES}: OUT never rises through VDD/2")
    first, settle, period = startup(edges.rising, SETTLED)
    duty = duty_cycle(edges.rising, edges.falling, SETTLED)

    # the measures of the deck read one settled period again
    if not (high > 0 and low > 0):
        raise OutputError(f"{log_path}: high time {high:g} ns and low time {low:g} ns")
    duty_measured = high / (high + low)
    if abs(duty - duty_measured) * 100 > DUTY_AGREEMENT:
        raise OutputError(f"duty cycle {100 * duty:.4g} % over the settled periods, but {100 * duty_measured:.4g} % "
                          f"from the deck's measures, more than {DUTY_AGREEMENT:g} points apart")
    if abs((high + low) * 1e-9 / period - 1) > PERIOD_AGREEMENT:
        raise OutputError(f"period {period * 1e9:.4g} ns over the settled periods, but {high + low:.4g} ns "
                          f"from the deck's measures")

    rise = transition_times(time, out, supply, SETTLED, rising=True)
    fall = transition_times(time, out, supply, SETTLED, rising=False)
    capacitance = input_capacitance(time, vctrl, current, edges.rising, CHARGE_BEFORE, CHARGE_AFTER)
    return {
        "f_point_mhz":   1e-6 / period,
        "vctrl_v":       mean_over(time, vctrl, (0, STEP_AT)),
        "duty_pct":      100 * duty,
        "duty_meas_pct": 100 * duty_measured,
        "rise_ps":       rise * 1e12,
        "fall_ps":       fall * 1e12,
        "first_edge_ns": first * 1e9,
        "settle_ns":     settle * 1e9,
        "cin_ff":        capacitance * 1e15,
    }


# --------------------------------------------------------------------------
# command line
# --------------------------------------------------------------------------
def run(arguments):
    folder = run_folder(arguments.dir, OutputError)

    # every figure is worked out and checked before the first is printed
    emit_checked(output_figures(folder), OutputError)


def main(argv=None):
    try:
        run(parser().parse_args(argv))
    except (UsageError, OutputError, OSError) as error:
        print(f"output: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
