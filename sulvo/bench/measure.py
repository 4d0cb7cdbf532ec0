# ==========================================================================
# measure.py  oscillation frequency, wrdata files and printed values
# ==========================================================================

import math
import re
from pathlib import Path

import numpy as np

# print prefixes a vector with its plot (const., tran1.) when it mixes plots
PRINTED = re.compile(r"^(?:\w+\.)?(\w+)\s*=\s*(\S+)\s*$")


class MeasureError(Exception):
    pass


# --------------------------------------------------------------------------
# crossings and frequency
# --------------------------------------------------------------------------
def _checked(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape:
        raise MeasureError(f"time and value must be 1-D arrays of one length, not {time.shape} and {value.shape}")
    if time.size < 2:
        raise MeasureError(f"waveform has {time.size} points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        index = int(np.argmax(np.diff(time) <= 0))
        raise MeasureError(f"time is not increasing after point {index} ({time[index]:.6g} s)")
    return time, value


def _spanning(time, value, start, stop, slack):
    """A checked waveform that covers the window, give or take slack at either end."""
    time, value = _checked(time, value)
    if not start < stop:
        raise MeasureError(f"window start {start:.6g} s is not before stop {stop:.6g} s")
    if time[0] > start + slack or time[-1] < stop - slack:
        raise MeasureError(f"waveform spans {time[0]:.6g} s to {time[-1]:.6g} s, "
                           f"short of the window {start:.6g} s to {stop:.6g} s")
    return time, value


def rising_crossings(time, value, threshold, start, stop, slack=0.0):
    """Rising crossings inside the window, linearly interpolated.

    The waveform may begin up to slack after start and end up to slack
    before stop.
    """
    time, value = _spanning(time, value, start, stop, slack)

    before, after = value[:-1], value[1:]
    index = np.nonzero((before < threshold) & (after >= threshold))[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    return crossings[(crossings >= start) & (crossings <= stop)]


def crossing_frequency(crossings):
    """Whole periods between the first and last crossing over their span, 0 with fewer than two."""
    if crossings.size < 2:
        return 0.0
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


def frequency(time, value, threshold, start, stop, slack=0.0):
    return crossing_frequency(rising_crossings(time, value, threshold, start, stop, slack))


def window_mean(time, value, start, stop, slack=0.0):
    """Time-weighted mean of value over the window, by the trapezoid rule.

    The waveform may begin up to slack after start and end up to slack
    before stop, and its time steps need not be equal.
    """
    time, value = _spanning(time, value, start, stop, slack)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError(f"fewer than two points inside the window {start:.6g} s to {stop:.6g} s")
    time, value = time[inside], value[inside]
    return float(np.trapezoid(value, time) / (time[-1] - time[0]))


# --------------------------------------------------------------------------
# ngspice wrdata files
# --------------------------------------------------------------------------
def _table(path, columns_ok, expected):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")

    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if not line.strip():
            continue
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if not columns_ok(len(row)):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {expected}")
        if rows and len(row) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(row)} columns after {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: empty")
    return path, without_repeated_end(np.array(rows))


def without_repeated_end(table):
    """The table less a last row that repeats the time of the row before.

    ngspice can write the last point of a run twice, its values differing in
    the last digits; the repeat adds no time to any window, so it is dropped.
    A repeated time anywhere else still fails the time check.
    """
    if len(table) >= 2 and np.array_equal(table[-1, 0::2], table[-2, 0::2]):
        return table[:-1]
    return table


def read_wrdata(path, signal=0):
    """Return time and the value of one signal from a wrdata file.

    The file holds one (time, value) column pair per vector, without the
    header that `set wr_vecnames` would add.
    """
    path, table = _table(path, lambda count: count >= 2 * (signal + 1) and count % 2 == 0,
                         f"time/value pairs for signal {signal}")
    time, value = table[:, 2 * signal], table[:, 2 * signal + 1]
    try:
        return _checked(time, value)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def read_wrdata_signals(path, signals):
    """Return time and a list of every signal of a wrdata file of exactly that many signals."""
    path, table = _table(path, lambda count: count == 2 * signals, f"{signals} time/value pairs")
    time = table[:, 0]
    values = []
    for signal in range(signals):
        if not np.array_equal(table[:, 2 * signal], time, equal_nan=True):
            raise MeasureError(f"{path}: time column of signal {signal} differs from that of signal 0")
        try:
            time, value = _checked(time, table[:, 2 * signal + 1])
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
        values.append(value)
    return time, values


def read_wrdata_named(path):
    """Return time and a dict of every signal of a wrdata file with vector names.

    `set wr_vecnames` heads the file with one line that names each column,
    time before every vector. Names are given in lower case.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")

    header = lines[0].lower().split()
    scales, names = header[0::2], header[1::2]
    if not names or len(header) % 2 or any(scale != "time" for scale in scales):
        raise MeasureError(f"{path}:1: not a header of time and vector names: {lines[0].strip()[:60]!r}")
    if len(set(names)) != len(names):
        raise MeasureError(f"{path}:1: a vector is named twice")

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        try:
            row = [float(field) for field in line.split()]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]!r}") from None
        if len(row) != len(header):
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {len(header)}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: no rows below the header")

    table = without_repeated_end(np.array(rows))
    time = table[:, 0]
    signals = {}
    for index, name in enumerate(names):
        if not np.array_equal(table[:, 2 * index], time, equal_nan=True):
            raise MeasureError(f"{path}: time column of {name} differs from that of {names[0]}")
        try:
            time, signals[name] = _checked(time, table[:, 2 * index + 1])
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return time, signals


# --------------------------------------------------------------------------
# printed lines
# --------------------------------------------------------------------------
def printed_lines(text):
    """Name and value text of every `name = value` line."""
    return [match.groups() for match in map(PRINTED.match, text.splitlines()) if match]


def printed_once(text, name, where):
    """The finite value printed exactly once under name."""
    found = [value for key, value in printed_lines(text) if key == name]
    if not found:
        raise MeasureError(f"{where}: no line {name} = value")
    if len(found) > 1:
        raise MeasureError(f"{where}: {name} is printed {len(found)} times")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{where}: {name} = {found[0][:40]!r} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{where}: {name} is {found[0]}")
    return value
