# ==========================================================================
# test_measure.py  crossing frequency, wrdata reader, printed values
# ==========================================================================

import numpy as np
import pytest

from sulvo.bench.measure import (MeasureError, frequency, printed_lines, printed_once, read_wrdata, read_wrdata_signals,
                           rising_crossings)

from conftest import CASES

VDD = 1.8
HALF = VDD / 2


def edges(crossings, stop):
    """Piecewise-linear pulses whose rising edges pass VDD/2 at the given times."""
    points = [(0.0, 0.0)]
    for crossing in crossings:
        points += [(crossing - 0.5e-9, 0.0), (crossing + 0.5e-9, VDD),
                   (crossing + 1.5e-9, VDD), (crossing + 2.5e-9, 0.0)]
    points.append((stop, 0.0))
    time, value = zip(*points)
    return np.array(time), np.array(value)


# --------------------------------------------------------------------------
# frequency
# --------------------------------------------------------------------------
def test_no_crossing():
    time = np.linspace(0, 100e-9, 1001)
    assert frequency(time, np.full_like(time, 0.4), HALF, 0, 100e-9) == 0.0


def test_one_crossing():
    time, value = edges([50e-9], 100e-9)
    assert rising_crossings(time, value, HALF, 0, 100e-9) == pytest.approx([50e-9])
    assert frequency(time, value, HALF, 0, 100e-9) == 0.0


def test_falling_edge_only():
    time = np.linspace(0, 100e-9, 1001)
    value = np.interp(time, [0, 40e-9, 60e-9, 100e-9], [VDD, VDD, 0, 0])
    assert rising_crossings(time, value, HALF, 0, 100e-9).size == 0
    assert frequency(time, value, HALF, 0, 100e-9) == 0.0


def test_sine_of_known_frequency():
    expected = 237e6
    time = np.arange(0, 160e-9 + 5e-12, 10e-12)
    value = HALF * (1 + np.sin(2 * np.pi * expected * time + 0.3))
    assert frequency(time, value, HALF, 60e-9, 160e-9) == pytest.approx(expected, rel=1e-3)


def test_crossings_just_inside_the_window():
    time, value = edges([10e-9, 20e-9, 25e-9], 30e-9)
    assert frequency(time, value, HALF, 10e-9 - 1e-12, 25e-9 + 1e-12) == pytest.approx(2 / 15e-9)


def test_crossings_just_outside_the_window():
    time, value = edges([10e-9, 20e-9, 25e-9], 30e-9)
    assert frequency(time, value, HALF, 10e-9 + 1e-12, 25e-9 + 1e-12) == pytest.approx(1 / 5e-9)
    assert frequency(time, value, HALF, 10e-9 - 1e-12, 25e-9 - 1e-12) == pytest.approx(1 / 10e-9)
    assert frequency(time, value, HALF, 10e-9 + 1e-12, 25e-9 - 1e-12) == 0.0


def test_nan_in_waveform():
    time = np.linspace(0, 100e-9, 101)
    value = HALF * (1 + np.sin(2 * np.pi * 100e6 * time))
    value[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        frequency(time, value, HALF, 0, 100e-9)


def write_pairs(path, rows):
    path.write_text("".join(" ".join(f"{value:.10e}" for value in row) + "\n" for row in rows))
    return path


def sine_rows(count=1001):
    time = np.linspace(0, 100e-9, count)
    value = HALF * (1 + np.sin(2 * np.pi * 100e6 * time))
    return [[t, v, t, 1e-4 * v] for t, v in zip(time, value)]


def test_repeated_last_row_is_dropped(tmp_path):
    rows = sine_rows()
    once = read_wrdata_signals(write_pairs(tmp_path / "once.txt", rows), 2)
    # the repeat differs in its last digits, as ngspice writes it
    repeat = [rows[-1][0], rows[-1][1], rows[-1][2], rows[-1][3] * (1 + 4e-4)]
    twice = read_wrdata_signals(write_pairs(tmp_path / "twice.txt", rows + [repeat]), 2)
    assert np.array_equal(once[0], twice[0])
    assert frequency(twice[0], twice[1][0], HALF, 0, 100e-9) == pytest.approx(100e6, rel=1e-3)


@pytest.mark.parametrize("where", [0, 500, 998])
def test_repeated_time_before_the_end_fails(tmp_path, where):
    rows = sine_rows()
    rows.insert(where + 1, list(rows[where]))
    with pytest.raises(MeasureError, match="not increasing"):
        read_wrdata_signals(write_pairs(tmp_path / "repeat.txt", rows), 2)


def test_two_repeats_at_the_end_fail(tmp_path):
    rows = sine_rows()
    rows += [list(rows[-1]), list(rows[-1])]
    with pytest.raises(MeasureError, match="not increasing"):
        read_wrdata_signals(write_pairs(tmp_path / "repeats.txt", rows), 2)


def test_time_going_backwards():
    time = np.linspace(0, 100e-9, 101)
    time[[40, 41]] = time[[41, 40]]
    with pytest.raises(MeasureError, match="not increasing"):
        frequency(time, np.zeros_like(time), HALF, 0, 100e-9)


def test_waveform_short_of_the_window():
    time = np.linspace(0, 100e-9, 101)
    value = HALF * (1 + np.sin(2 * np.pi * 100e6 * time))
    with pytest.raises(MeasureError, match="short of the window"):
        frequency(time, value, HALF, 60e-9, 160e-9)


def test_slack_at_the_window_ends():
    time = np.linspace(60.005e-9, 159.995e-9, 10001)
    value = HALF * (1 + np.sin(2 * np.pi * 100e6 * time))
    assert frequency(time, value, HALF, 60e-9, 160e-9, slack=5e-12) == pytest.approx(100e6, rel=1e-6)
    with pytest.raises(MeasureError, match="short of the window"):
        frequency(time, value, HALF, 60e-9, 160e-9, slack=4e-12)


# --------------------------------------------------------------------------
# wrdata reader
# --------------------------------------------------------------------------
def test_read_triangle():
    time, value = read_wrdata(CASES / "wrdata_triangle.txt")
    assert time.size == 41
    assert value.max() == pytest.approx(VDD)
    assert rising_crossings(time, value, HALF, 0, 40e-9) == pytest.approx([2.5e-9, 12.5e-9, 22.5e-9, 32.5e-9])
    assert frequency(time, value, HALF, 0, 40e-9) == pytest.approx(100e6)


def test_read_second_signal(tmp_path):
    path = tmp_path / "two.txt"
    path.write_text(" 0  0.1  0  1.1\n 1e-9  0.2  1e-9  1.2\n")
    time, value = read_wrdata(path, signal=1)
    assert list(value) == [1.1, 1.2]


@pytest.mark.parametrize("name, message", [
    ("wrdata_garbled.txt", "not a row of numbers"),
    ("wrdata_nan.txt", "NaN"),
    ("wrdata_backwards.txt", "not increasing"),
])
def test_broken_file(name, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / name)


def test_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "ring_osc.txt")


def test_empty_file(tmp_path):
    path = tmp_path / "ring_osc.txt"
    path.write_text("")
    with pytest.raises(MeasureError, match="empty"):
        read_wrdata(path)


def test_odd_column_count(tmp_path):
    path = tmp_path / "ring_osc.txt"
    path.write_text(" 0  0.1  0\n 1e-9  0.2  1e-9\n")
    with pytest.raises(MeasureError, match="columns"):
        read_wrdata(path)


def test_read_three_signals(tmp_path):
    path = tmp_path / "tune_00.txt"
    path.write_text(" 0  0.1  0  0.18  0  1.8\n 1e-9  0.2  1e-9  0.18  1e-9  1.8\n")
    time, (out, vctrl, vdd) = read_wrdata_signals(path, 3)
    assert list(time) == [0, 1e-9]
    assert list(out) == [0.1, 0.2] and list(vctrl) == [0.18, 0.18] and list(vdd) == [1.8, 1.8]


@pytest.mark.parametrize("text, message", [
    (" 0  0.1  0  0.18\n 1e-9  0.2  1e-9  0.18\n", "4 columns, expected 3"),
    (" 0  0.1  0  0.18  0  1.8\n 1e-9  0.2  2e-9  0.18  1e-9  1.8\n", "signal 1 differs"),
    (" 0  0.1  0  0.18  0  1.8\n 1e-9  0.2  1e-9  0.18  1e-9  nan\n", "NaN")])
def test_broken_three_signals(tmp_path, text, message):
    path = tmp_path / "tune_00.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata_signals(path, 3)


# --------------------------------------------------------------------------
# printed values
# --------------------------------------------------------------------------
LOG = """Circuit: adc_clock range
No. of Data Rows : 10277
window_start = 6.000000e-08
const.window_stop = 1.600000e-07
p5                  =  2.150000e-08 targ=  8.744739e-08 trig=  6.594739e-08
"""


def test_printed_lines():
    assert printed_lines(LOG) == [("window_start", "6.000000e-08"), ("window_stop", "1.600000e-07")]


def test_printed_once():
    assert printed_once(LOG, "window_start", "run.log") == 6e-8
    assert printed_once(LOG, "window_stop", "run.log") == 1.6e-7


@pytest.mark.parametrize("text, message", [
    (LOG, "no line p5 = value"),
    (LOG + "p5 = 2.15e-08\np5 = 2.15e-08\n", "printed 2 times"),
    (LOG + "p5 = garbled\n", "not a number"),
    (LOG + "p5 = nan\n", "p5 is nan"),
    (LOG + "p5 = inf\n", "p5 is inf")])
def test_printed_once_broken(text, message):
    with pytest.raises(MeasureError, match=message):
        printed_once(text, "p5", "run.log")
