# ==========================================================================
# test_measure.py  crossing frequency and wrdata reader
# ==========================================================================

import numpy as np
import pytest

from sulvo.measure import MeasureError, frequency, read_wrdata, rising_crossings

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
