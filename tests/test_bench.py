# ==========================================================================
# test_bench.py  range and tune figures and their command line
# ==========================================================================

import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

from sulvo.bench.figures import BenchError, Window, kvco_ratio, point, steps_down
from sulvo.bench.measure import MeasureError

from conftest import ROOT, window_lines

VDD = 1.8
START, STOP = 60e-9, 160e-9
FLOOR = Window("point", 0.0, START, STOP, 10e-12, False)
LOG = window_lines("range_low", 100e6) + window_lines("range_high", 300e6)
# like ngspice after tran 10p 160n 60n 10p, the first point is one step late
TIME = np.concatenate([np.arange(60.005e-9, STOP, 10e-12), [STOP]])
GRID = np.linspace(0.1 * VDD, 0.9 * VDD, 33)
TUNE_MHZ = 60 + 360 * np.linspace(0, 1, 33) ** 1.3
TUNE_IDD_PER_MHZ = 1.5e-6


def write_wave(path, f, vctrl, vdd=VDD, swing=None, time=TIME, current=None):
    swing = vdd if swing is None else swing
    out = swing / 2 * (1 + np.sin(2 * np.pi * f * time + 0.4)) if f else np.full_like(time, 0.1)
    columns = [time, out, time, np.full_like(time, vctrl), time, np.full_like(time, vdd)]
    if current is not None:
        columns += [time, current(time)]
    np.savetxt(path, np.column_stack(columns), fmt="%.8e")
    return path


def command(folder, bench, environment=None):
    arguments = [sys.executable, "-m", "sulvo.bench", bench]
    if folder is not None:
        arguments += ["--dir", str(folder)]
    inherited = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run(arguments, cwd=ROOT, capture_output=True, text=True,
                          env={**inherited, **(environment or {})})


def assert_fails(result):
    assert result.returncode == 1
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("bench: ")


def tune_expected():
    f = TUNE_MHZ * 1e6
    return steps_down(f), kvco_ratio(GRID, f)


def write_tune(folder, f_mhz):
    """Floor-window runs of the grid, each expecting the frequency of the point before it."""
    previous = [0.0] + [f * 1e6 for f in f_mhz[:-1]]
    (folder / "run.log").write_text("Circuit: adc_clock tune\n" + "".join(
        window_lines(f"tune_{index:02d}", expected) for index, expected in enumerate(previous)))
    for index, (vctrl, f) in enumerate(zip(GRID, f_mhz)):
        write_wave(folder / f"tune_{index:02d}.txt", f * 1e6, vctrl, current=tune_current(f))


def tune_current(f_mhz):
    """i(vdd) of a grid point, negative for current drawn, with a ripple at 1 GHz that averages out."""
    drawn = TUNE_IDD_PER_MHZ * f_mhz
    return lambda time: -drawn * (1 + 0.3 * np.sin(2 * np.pi * 1e9 * time))


@pytest.fixture(scope="module")
def tune_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tune")
    write_tune(folder, TUNE_MHZ)
    return folder


@pytest.fixture
def tune_copy(tune_folder, tmp_path):
    return shutil.copytree(tune_folder, tmp_path / "run")


@pytest.fixture
def range_folder(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: adc_clock range\n" + LOG.replace("range_high_window_stop",
                                                                                 "const.range_high_window_stop"))
    write_wave(tmp_path / "range_low.txt", 73.5e6, 0.1 * VDD)
    write_wave(tmp_path / "range_high.txt", 412.25e6, 0.9 * VDD)
    return tmp_path


# --------------------------------------------------------------------------
# frequency of one file
# --------------------------------------------------------------------------
@pytest.mark.parametrize("f", [0.0, 237e6, 412.25e6])
def test_point_frequency(tmp_path, f):
    vctrl, measured = point(write_wave(tmp_path / "wave.txt", f, 1.2), FLOOR)
    assert vctrl == pytest.approx(1.2)
    assert measured == pytest.approx(f, rel=1e-6)


def test_point_one_crossing(tmp_path):
    path = write_wave(tmp_path / "wave.txt", 0.0, 0.9)
    table = np.loadtxt(path)
    table[TIME > 100e-9, 1] = VDD
    np.savetxt(path, table)
    assert point(path, FLOOR)[1] == 0.0


@pytest.mark.parametrize("f, expected", [(49.9e6, 0.0), (50.1e6, 50.1e6)])
def test_point_floor(tmp_path, f, expected):
    assert point(write_wave(tmp_path / "wave.txt", f, 0.9), FLOOR)[1] == pytest.approx(expected, rel=1e-6)


def test_point_threshold_follows_vdd(tmp_path):
    path = write_wave(tmp_path / "wave.txt", 200e6, 0.6, vdd=1.2, swing=0.8)
    assert point(path, FLOOR)[1] == pytest.approx(200e6, rel=1e-6)


def test_point_vctrl_is_the_mean(tmp_path):
    path = write_wave(tmp_path / "wave.txt", 200e6, 0.0)
    table = np.loadtxt(path)
    table[:, 3] = np.linspace(0.5, 0.7, len(table))
    np.savetxt(path, table)
    assert point(path, FLOOR)[0] == pytest.approx(0.6)


def test_point_starting_late(tmp_path):
    path = write_wave(tmp_path / "wave.txt", 200e6, 0.9, time=np.linspace(60.05e-9, STOP, 10001))
    with pytest.raises(BenchError, match="short of the window"):
        point(path, FLOOR)


def test_point_extra_signal(tmp_path):
    path = write_wave(tmp_path / "wave.txt", 200e6, 0.9)
    table = np.loadtxt(path)
    np.savetxt(path, np.column_stack([table, table[:, :2]]))
    with pytest.raises(MeasureError, match="8 columns"):
        point(path, FLOOR)


# --------------------------------------------------------------------------
# steps down and Kvco ratio
# --------------------------------------------------------------------------
@pytest.mark.parametrize("f_mhz, expected", [
    ([100, 200, 300, 400], 0),
    ([100, 200, 200, 400], 0),
    ([100, 200, 300, 299.999999, 400], 1),
    ([300, 200, 250, 0], 2)])
def test_steps_down(f_mhz, expected):
    assert steps_down(np.array(f_mhz) * 1e6) == expected


def kvco_of(f_mhz):
    return kvco_ratio(np.arange(len(f_mhz)) * 0.05, np.array(f_mhz) * 1e6)


@pytest.mark.parametrize("f_mhz, expected", [
    ([99.999, 200, 210, 230], 2.0),
    ([100, 200, 210, 230], 10.0),
    ([200, 210, 230, 300.001], 2.0),
    ([200, 210, 230, 300], 7.0)])
def test_kvco_band_edges(f_mhz, expected):
    assert kvco_of(f_mhz) == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("steps", [[40, 10, 20], [20, 10, 40], [10, 40, 20], [20, 40, 10]])
def test_kvco_largest_and_smallest_anywhere(steps):
    assert kvco_of(np.cumsum([150] + steps)) == pytest.approx(4.0)


@pytest.mark.parametrize("f_mhz, message", [
    ([50, 90, 99.999, 300.001, 400], "no grid step"),
    ([150, 200, 190, 250], "-200 MHz/V, not positive"),
    ([150, 200, 200, 250], "is 0 MHz/V, not positive")])
def test_kvco_cannot_be_given(f_mhz, message):
    with pytest.raises(BenchError, match=message):
        kvco_of(f_mhz)


# --------------------------------------------------------------------------
# command line, good folders
# --------------------------------------------------------------------------
def test_range_command(range_folder):
    result = command(range_folder, "range")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "f_low_mhz = 73.5\nf_high_mhz = 412.25\n"
    assert result.stderr == ""


def test_tune_command(tune_copy):
    result = command(None, "tune", {"SIGNOFF_DIR": str(tune_copy)})
    assert result.returncode == 0, result.stderr
    names = [line.split(" = ")[0] for line in result.stdout.splitlines()]
    assert names == ["steps_down", "kvco_ratio"]
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    down, ratio = tune_expected()
    assert down == 0 and printed["steps_down"] == "0"
    assert float(printed["kvco_ratio"]) == pytest.approx(ratio, rel=1e-4)
    assert result.stderr == ""

    table = (tune_copy / "tune.csv").read_text().splitlines()
    assert table[0] == "vctrl_v,f_mhz,idd_ua"
    rows = np.array([[float(field) for field in row.split(",")] for row in table[1:]])
    assert rows.shape == (33, 3)
    assert rows[:, 0] == pytest.approx(GRID, rel=1e-5)
    assert rows[:, 1] == pytest.approx(TUNE_MHZ, rel=1e-5)
    assert rows[:, 2] == pytest.approx(TUNE_IDD_PER_MHZ * TUNE_MHZ * 1e6, rel=2e-3)


def test_tune_kvco_cannot_be_given(tune_copy):
    write_tune(tune_copy, 60 + np.arange(33))
    result = command(tune_copy, "tune")
    assert result.stdout == "steps_down = 0\n"
    assert_fails(result)
    assert "no grid step" in result.stderr


# --------------------------------------------------------------------------
# command line, bad folders
# --------------------------------------------------------------------------
def test_garbled_row(range_folder):
    path = range_folder / "range_high.txt"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    path.write_text("\n".join(lines) + "\n")
    result = command(range_folder, "range")
    assert_fails(result)
    assert "range_high.txt:501: not a row of numbers" in result.stderr


def test_nan_in_waveform(range_folder):
    path = range_folder / "range_low.txt"
    table = np.loadtxt(path)
    table[700, 1] = np.nan
    np.savetxt(path, table)
    result = command(range_folder, "range")
    assert_fails(result)
    assert "NaN" in result.stderr


def test_missing_file(range_folder):
    (range_folder / "range_low.txt").unlink()
    result = command(range_folder, "range")
    assert_fails(result)
    assert "range_low.txt: no such file" in result.stderr


@pytest.mark.parametrize("log, message", [
    (LOG.replace("range_high_window_stop = 1.600000e-07\n", ""), "no line range_high_window_stop"),
    ("", "no line range_low_expected_hz"),
    (LOG + LOG, "printed 2 times"),
    (LOG.replace("range_low_step = 1.000000e-11", "range_low_step = nan"), "range_low_step is nan"),
    (LOG.replace("range_low_window_stop = 1.600000e-07", "range_low_window_stop = garbled"), "not a number"),
    (LOG.replace("range_low_window_stop = 1.600000e-07", "range_low_window_stop = 1.500000e-07"),
     "neither the floor window"),
    (LOG.replace("range_high_window_start = 6.000000e-08", "range_high_window_start = 6.000200e-08"),
     "neither the floor window"),
    (LOG.replace("range_low_window_stop = 1.600000e-07", "range_low_window_stop = 1.599980e-07"),
     "neither the floor window")])
def test_bad_window(range_folder, log, message):
    (range_folder / "run.log").write_text(log)
    result = command(range_folder, "range")
    assert_fails(result)
    assert message in result.stderr


@pytest.mark.parametrize("old, new", [("6.000000e-08", "6.000050e-08"), ("1.600000e-07", "1.599995e-07")])
def test_window_within_a_picosecond(range_folder, old, new):
    (range_folder / "run.log").write_text(LOG.replace(old, new))
    assert command(range_folder, "range").returncode == 0


def test_missing_run_log(range_folder):
    (range_folder / "run.log").unlink()
    assert_fails(command(range_folder, "range"))


def test_range_files_swapped(range_folder):
    low, high = range_folder / "range_low.txt", range_folder / "range_high.txt"
    text = low.read_text()
    low.write_text(high.read_text())
    high.write_text(text)
    result = command(range_folder, "range")
    assert_fails(result)
    assert "not below" in result.stderr


def test_tune_32_files(tune_copy):
    (tune_copy / "tune_32.txt").unlink()
    (tune_copy / "tune.csv").write_text("stale\n")
    result = command(tune_copy, "tune")
    assert_fails(result)
    assert "32 tune files" in result.stderr and "missing tune_32.txt" in result.stderr
    assert not (tune_copy / "tune.csv").exists()


def test_tune_34_files(tune_copy):
    shutil.copyfile(tune_copy / "tune_32.txt", tune_copy / "tune_33.txt")
    result = command(tune_copy, "tune")
    assert_fails(result)
    assert "unexpected tune_33.txt" in result.stderr


@pytest.mark.parametrize("vctrl", [GRID[16], GRID[16] - 0.001])
def test_tune_vctrl_not_rising(tune_copy, vctrl):
    write_wave(tune_copy / "tune_17.txt", TUNE_MHZ[17] * 1e6, vctrl, current=tune_current(TUNE_MHZ[17]))
    result = command(tune_copy, "tune")
    assert_fails(result)
    assert "VCTRL does not rise from tune_16.txt" in result.stderr


def test_tune_garbled_row(tune_copy):
    path = tune_copy / "tune_05.txt"
    path.write_text(path.read_text() + "Error: no such vector\n")
    result = command(tune_copy, "tune")
    assert_fails(result)
    assert "tune_05.txt" in result.stderr


def test_no_folder_given():
    assert_fails(command(None, "range"))


def test_folder_missing(tmp_path):
    assert_fails(command(tmp_path / "absent", "tune"))


def test_unknown_bench(tmp_path):
    assert_fails(command(tmp_path, "jitter"))


def test_tune_without_supply_current(tune_copy):
    write_wave(tune_copy / "tune_05.txt", TUNE_MHZ[5] * 1e6, GRID[5])
    result = command(tune_copy, "tune")
    assert_fails(result)
    assert "tune_05.txt:1: 6 columns, expected 4 time/value pairs" in result.stderr
    assert not (tune_copy / "tune.csv").exists()


def test_tune_current_not_drawn(tune_copy):
    write_wave(tune_copy / "tune_05.txt", TUNE_MHZ[5] * 1e6, GRID[5], current=lambda time: 1e-4 + 0 * time)
    result = command(tune_copy, "tune")
    assert_fails(result)
    assert "not drawn from VDD" in result.stderr
