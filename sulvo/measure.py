# ==========================================================================
# measure.py  oscillation frequency from simulated waveforms
# ==========================================================================

from pathlib import Path

import numpy as np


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


def rising_crossings(time, value, threshold, start, stop):
    time, value = _checked(time, value)
    if not start < stop:
        raise MeasureError(f"window start {start:.6g} s is not before stop {stop:.6g} s")
    if time[0] > start or time[-1] < stop:
        raise MeasureError(f"waveform spans {time[0]:.6g} s to {time[-1]:.6g} s, "
                           f"short of the window {start:.6g} s to {stop:.6g} s")

    before, after = value[:-1], value[1:]
    index = np.nonzero((before < threshold) & (after >= threshold))[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    crossings = time[index] + fraction * (time[index + 1] - time[index])
    return crossings[(crossings >= start) & (crossings <= stop)]


def frequency(time, value, threshold, start, stop):
    crossings = rising_crossings(time, value, threshold, start, stop)
    if crossings.size < 2:
        return 0.0
    return (crossings.size - 1) / (crossings[-1] - crossings[0])


# --------------------------------------------------------------------------
# ngspice wrdata files
# --------------------------------------------------------------------------
def read_wrdata(path, signal=0):
    """Return time and the value of one signal from a wrdata file.

    The file holds one (time, value) column pair per vector, without the
    header that `set wr_vecnames` would add.
    """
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
        if len(row) < 2 * (signal + 1) or len(row) % 2:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected time/value pairs "
                               f"for signal {signal}")
        if rows and len(row) != len(rows[0]):
            raise MeasureError(f"{path}:{number}: {len(row)} columns after {len(rows[0])}")
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: empty")

    table = np.array(rows)
    time, value = table[:, 2 * signal], table[:, 2 * signal + 1]
    try:
        return _checked(time, value)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None
