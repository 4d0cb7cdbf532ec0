# ==========================================================================
# bench.py  range and tune figures from the bench waveforms
# ==========================================================================

import os
import sys
from pathlib import Path

import numpy as np

from sulvo.args import Parser, UsageError
from sulvo.measure import MeasureError, frequency, printed_once, read_wrdata_signals

LOG              = "run.log"
WINDOW           = (60e-9, 160e-9)
WINDOW_TOLERANCE = 1e-12
STEP_MAX         = 10e-12
FLOOR            = 50e6
BAND             = (100e6, 300e6)
TUNE_POINTS      = 33
TABLE            = "tune.csv"


class BenchError(Exception):
    pass


def parser():
    top = Parser(prog="python3 -m sulvo.bench", description="range and tune figures of adc_clock")
    top.add_argument("bench", choices=("range", "tune"))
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

    if arguments.bench == "range":
        for name, value in range_figures(folder).items():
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
