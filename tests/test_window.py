# ==========================================================================
# test_window.py  bench windows sized to the expected frequency
# ==========================================================================

import importlib.util
import re

import numpy as np
import pytest

from sulvo.bench import ngspice
from sulvo.bench.figures import BenchError, FLOOR_WINDOW, RunLog, Window, point, short_window, step_limit, tune_window
from sulvo.bench.measure import MeasureError
from sulvo.kits import load_kit

from conftest import CASES, ROOT, bench_command, fitted_fixture, printed_figures, window_lines

VDD = 1.8
FIXTURE = CASES / "vco_behavioural.spice"
GRID = VDD * (0.1 + 0.8 * np.arange(33) / 32)


def sine(f, time, phase=0.4):
    return VDD / 2 * (1 + np.sin(2 * np.pi * f * time + phase))


def write_wave(path, f, start, stop, step, vctrl=1.62, phase=0.4):
    """A wrdata file of v(out), v(vctrl) and v(vdd), its first point one step late as ngspice writes it."""
    time = np.append(np.arange(start + step / 2, stop, step), stop)
    columns = [sine(f, time, phase), np.full_like(time, vctrl), np.full_like(time, VDD)]
    np.savetxt(path, np.column_stack([column for value in columns for column in (time, value)]), fmt="%.12e")
    return path


def short(expected):
    start, stop = short_window(expected)
    return Window("run", expected, start, stop, step_limit(expected), True)


# --------------------------------------------------------------------------
# the rule on made-up waveforms
# --------------------------------------------------------------------------
def test_windows_of_the_rule():
    assert FLOOR_WINDOW == pytest.approx((60e-9, 160e-9))
    assert short_window(300e6) == pytest.approx((40e-9, 63.333333e-9))
    assert short_window(200e6) == pytest.approx((40e-9, 75e-9))
    # 3 periods reach the 40 ns of settling at 75 MHz
    assert short_window(74e6) == pytest.approx((3 / 74e6, 10 / 74e6))
    assert short_window(76e6) == pytest.approx((40e-9, 40e-9 + 7 / 76e6))
    assert step_limit(300e6) == pytest.approx(10e-12)
    assert step_limit(450e6) == pytest.approx(10e-12)
    assert step_limit(200e6) == pytest.approx(15e-12)
    assert step_limit(0.0) == pytest.approx(60e-12)
    assert step_limit(30e6) == pytest.approx(60e-12)


# with a phase of 0.4 rad the sine rises through VDD/2 at 0.064 of a period
# before each whole period, so the periods counted follow from f alone
@pytest.mark.parametrize("ratio, periods", [(5.99 / 7, 5), (6.05 / 7, 5), (1.0, 6), (4.99 / 7, 4), (0.7, 4)])
def test_periods_counted_in_a_short_window(tmp_path, ratio, periods):
    window = short(300e6)
    path = write_wave(tmp_path / "wave.txt", ratio * 300e6, window.start, window.stop, window.step)
    if periods >= 5:
        assert point(path, window)[1] == pytest.approx(ratio * 300e6, rel=1e-6)
    else:
        with pytest.raises(BenchError, match=f"{periods} whole periods in the window of 300 MHz, fewer than 5"):
            point(path, window)


@pytest.mark.parametrize("f, expected", [(300e6 * 0.7, 210e6), (40e6, 0.0), (0.0, 0.0)])
def test_floor_window_counts_whatever_runs(tmp_path, f, expected):
    window = Window("run", 300e6, *FLOOR_WINDOW, 10e-12, False)
    path = write_wave(tmp_path / "wave.txt", f, window.start, window.stop, window.step)
    assert point(path, window)[1] == pytest.approx(expected, rel=1e-6)


def test_short_window_with_no_crossing(tmp_path):
    window = short(300e6)
    path = write_wave(tmp_path / "wave.txt", 0.0, window.start, window.stop, window.step)
    with pytest.raises(BenchError, match="0 whole periods"):
        point(path, window)


def run_log(tmp_path, text):
    (tmp_path / "run.log").write_text(text)
    return RunLog(tmp_path)


@pytest.mark.parametrize("expected, start, stop, step", [
    (300e6, 40e-9, 63.333333e-9, 10e-12), (200e6, 40e-9, 75e-9, 15e-12), (0.0, 60e-9, 160e-9, 60e-12),
    (300e6, 60e-9, 160e-9, 10e-12), (123.4567e6, 40e-9, 40e-9 + 7 / 123.4567e6, 0.003 / 123.4567e6),
    (70e6, 3 / 70e6, 10 / 70e6, 0.003 / 70e6)])
def test_windows_that_follow_a_rule(tmp_path, expected, start, stop, step):
    window = run_log(tmp_path, window_lines("run", expected, start, stop, step)).window("run")
    assert (window.start, window.stop) == pytest.approx((start, stop), rel=1e-6)
    assert window.short == (start != 60e-9)


@pytest.mark.parametrize("expected, start, stop, step, message", [
    (300e6, 40e-9, 80e-9, 10e-12, "neither the floor window"),
    (300e6, 10e-9, 33.333333e-9, 10e-12, "neither the floor window"),
    (200e6, 15e-9, 50e-9, 15e-12, "neither the floor window"),
    (0.0, 40e-9, 63.333333e-9, 10e-12, "neither the floor window"),
    (300e6, 40.002e-9, 63.333333e-9, 10e-12, "neither the floor window"),
    (300e6, 40e-9, 63.335e-9, 10e-12, "neither the floor window"),
    (300e6, 60e-9, 159.998e-9, 10e-12, "neither the floor window"),
    (-300e6, 60e-9, 160e-9, 10e-12, r"expects -3e\+08 Hz"),
    (300e6, 40e-9, 63.333333e-9, 10.001e-12, "not up to 1e-11 s"),
    (0.0, 60e-9, 160e-9, 60.01e-12, "not up to 6e-11 s"),
    (300e6, 40e-9, 63.333333e-9, 0.0, "not up to")])
def test_windows_that_follow_no_rule(tmp_path, expected, start, stop, step, message):
    with pytest.raises(BenchError, match=message):
        run_log(tmp_path, window_lines("run", expected, start, stop, step)).window("run")


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("run_window_stop = 3.333333e-08\n", ""), "no line run_window_stop"),
    (lambda text: text.replace("run_expected_hz = 3.000000e+08", "run_expected_hz = 3.0e+O8"), "not a number"),
    (lambda text: text.replace("run_step = 1.000000e-11", "run_step = nan"), "run_step is nan"),
    (lambda text: text + "run_window_start = 1.000000e-08\n", "printed 2 times"),
    (lambda text: "", "no line run_expected_hz")])
def test_missing_or_garbled_window_lines(tmp_path, edit, message):
    text = edit(window_lines("run", 300e6, 10e-9, 33.333333e-9, 10e-12))
    with pytest.raises(MeasureError, match=message):
        run_log(tmp_path, text).window("run")


def test_missing_log(tmp_path):
    with pytest.raises(BenchError, match="no such file"):
        RunLog(tmp_path)


# --------------------------------------------------------------------------
# the tune table's expected frequencies
# --------------------------------------------------------------------------
def tune_log(tmp_path, previous, expected, start, stop):
    log = run_log(tmp_path, window_lines("tune_05", expected, start, stop, step_limit(expected)))
    return tune_window(log, 5, previous)


@pytest.mark.parametrize("previous, expected, short_run", [
    (None, 0.0, False), (0.0, 0.0, False), (0.0, 42e6, False), (99.9e6, 99.9e6, False),
    (100e6, 100e6, True), (100e6, 100e6, False), (250e6, 250e6, True), (250e6, 250e6 * (1 + 9e-6), True)])
def test_tune_window_after_its_previous_point(tmp_path, previous, expected, short_run):
    start, stop = short_window(expected) if short_run else FLOOR_WINDOW
    assert tune_log(tmp_path, previous, expected, start, stop).short == short_run


@pytest.mark.parametrize("previous, expected, short_run, message", [
    (None, 150e6, False, "expects 150 MHz after no point"),
    (0.0, 50e6, False, "expects 50 MHz after 0 MHz"),
    (250e6, 250e6 * (1 + 11e-6), True, "after 250 MHz"),
    (250e6, 200e6, True, "expects 200 MHz after 250 MHz"),
    (99.9e6, 99.9e6, True, "short window after 99.9 MHz"),
    (None, 0.0, True, "neither the floor window")])
def test_tune_window_against_the_rule(tmp_path, previous, expected, short_run, message):
    start, stop = short_window(expected) if short_run and expected else FLOOR_WINDOW
    if short_run and not expected:
        start, stop = short_window(300e6)
    with pytest.raises(BenchError, match=message):
        tune_log(tmp_path, previous, expected, start, stop)


# --------------------------------------------------------------------------
# the decks in ngspice on behavioural rings
# --------------------------------------------------------------------------
WINDOW_LINE = re.compile(r"^(\w+)_(expected_hz|window_start|window_stop|step) = (\S+)$", re.MULTILINE)


def windows_of(log):
    found = {}
    for name, key, value in WINDOW_LINE.findall(log):
        found.setdefault(name, {})[key] = float(value)
    return found


def run_bench(folder, deck, fixture, parameters):
    text = ngspice.standalone((ROOT / "benches" / deck).read_text(), None, 27, {"vdd": VDD, **parameters},
                              [fixture])
    (folder / deck).write_text(text)
    return ngspice.run(folder, deck, "run.log"), bench_command(folder, deck.removesuffix(".sp"))


def linear_ring(f_top):
    """Behavioural ring whose f is f_top at 0.9 VDD and falls in proportion to VCTRL."""
    return {**fitted_fixture(), "fixture_limit": 1e15, "fixture_offset": 0.0, "fixture_gain": f_top / (0.9 * VDD)}


@pytest.mark.parametrize("ratio", [1.0, 6 / 7])
def test_range_at_and_below_the_expected_frequency(tmp_path, ratio):
    # the behavioural ring crosses VDD/2 at whole periods from t = 0, so at
    # exactly 300 MHz its crossings fall on both ends of the short window
    log, result = run_bench(tmp_path, "range.sp", FIXTURE, linear_ring(ratio * 300e6))
    assert result.returncode == 0, result.stderr
    assert printed_figures(result)["f_high_mhz"] == pytest.approx(ratio * 300, rel=1e-5)
    high = windows_of(log)["range_high"]
    assert (high["window_start"], high["window_stop"]) == pytest.approx(short_window(300e6), rel=1e-6)
    assert "run again in the floor window" not in log


@pytest.mark.parametrize("f_top", [0.75 * 300e6, 150e6])
def test_range_reruns_a_slow_top_in_the_floor_window(tmp_path, f_top):
    log, result = run_bench(tmp_path, "range.sp", FIXTURE, linear_ring(f_top))
    assert "range_high: fewer than 5 whole periods of 300 MHz, run again in the floor window" in log
    high = windows_of(log)["range_high"]
    assert (high["window_start"], high["window_stop"]) == pytest.approx(FLOOR_WINDOW, rel=1e-6)
    assert high["step"] == pytest.approx(10e-12)
    assert result.returncode == 0, result.stderr
    assert printed_figures(result)["f_high_mhz"] == pytest.approx(f_top / 1e6, rel=1e-5)


def test_range_of_a_stopped_ring(tmp_path):
    log, result = run_bench(tmp_path, "range.sp", FIXTURE, linear_ring(0.0))
    assert "range_high: fewer than 5 whole periods" in log
    assert result.returncode == 0, result.stderr
    assert printed_figures(result) == {"f_low_mhz": 0.0, "f_high_mhz": 0.0}


# f of the tune grid, in MHz: stopped, a rise through the floor and the band,
# two falls of more than a seventh that must run again, and a smaller fall
TUNE_MHZ = ([0.0] * 6 + [30, 55, 80, 99, 101, 140, 180, 220, 260, 300, 330, 360, 380, 300, 235, 260, 270]
            + [255, 280, 300, 320, 330, 340, 350, 360, 370, 380])


@pytest.fixture(scope="module")
def tune_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tune")
    pairs = ", ".join(f"{vctrl:.6g}, {f * 1e6:.6g}" for vctrl, f in zip(GRID, TUNE_MHZ))
    text = FIXTURE.read_text()
    body = re.sub(r"^bfreq .*\n(\+.*\n)*", f"bfreq   freq    VSS     v = pwl(v(VCTRL, VSS), {pairs})\n", text,
                  flags=re.MULTILINE)
    # the tune post refuses a point that draws no supply current, as the
    # stopped ring of the first points would, so the bias gets a quiescent draw
    body = body.replace("bdraw ", "rquiet  VDD     VSS     1e6\nbdraw ", 1)
    (folder / "table_ring.spice").write_text(body)
    log, result = run_bench(folder, "tune.sp", folder / "table_ring.spice", fitted_fixture())
    return folder, log, result


def test_tune_follows_its_points_up_and_down(tune_run):
    folder, log, result = tune_run
    # the falls inside the band leave no kvco_ratio, after steps_down and the table
    assert result.returncode == 1
    assert "not positive, so kvco_ratio cannot be given" in result.stderr
    table = np.loadtxt(folder / "tune.csv", delimiter=",", skiprows=1)
    expected = np.where(np.array(TUNE_MHZ) < 50, 0.0, TUNE_MHZ)
    assert table[:, 1] == pytest.approx(expected, rel=1e-5)
    assert printed_figures(result)["steps_down"] == 3

    windows = windows_of(log)
    reruns = re.findall(r"^(tune_\d+): fewer than 5 whole periods", log, re.MULTILINE)
    for index in range(33):
        window = windows[f"tune_{index:02d}"]
        previous = TUNE_MHZ[index - 1] * 1e6 if index else 0.0
        assert window["expected_hz"] == pytest.approx(previous, rel=1e-5)
        short_run = previous >= 100e6 and f"tune_{index:02d}" not in reruns
        bounds = short_window(previous) if short_run else FLOOR_WINDOW
        assert (window["window_start"], window["window_stop"]) == pytest.approx(bounds, rel=1e-6)
    # 380 to 300 MHz and 300 to 235 MHz leave 4 whole periods in the short window
    assert reruns == ["tune_19", "tune_20"]


def test_tune_post_refuses_a_deck_that_breaks_the_rule(tune_run, tmp_path):
    folder, log, result = tune_run
    for path in folder.glob("tune_*.txt"):
        (tmp_path / path.name).write_bytes(path.read_bytes())
    (tmp_path / "run.log").write_text(log.replace("tune_10_expected_hz = 9.900000e+07",
                                                  "tune_10_expected_hz = 9.800000e+07"))
    broken = bench_command(tmp_path, "tune")
    assert broken.returncode == 1
    assert "tune_10 expects 98 MHz after 99 MHz" in broken.stderr


# --------------------------------------------------------------------------
# a real ring at exactly its expected frequency
# --------------------------------------------------------------------------
REAL_DECK = """* window_real  adc_clock schematic at 0.9 VDD
vdd     vdd     0   {vdd}
vctrl   vctrl   0   {0.9 * vdd}
xdut    vdd 0 0 vctrl out   adc_clock
cload   out     0   50f
.ic v(xdut.osc)=0
.control
set num_threads=1
let point_expected = {expected}
let point_short    = {short}
set point_name     = ring
* --- point.inc begins ---
* --- point.inc ends ---
wrdata ring.txt v(out) v(vctrl) v(vdd)
.endc
.end
"""


def load_inserter():
    spec = importlib.util.spec_from_file_location("insert_search", ROOT / "benches" / "insert_search.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def real_run(folder, expected, short_run):
    folder.mkdir()
    inserter = load_inserter()
    deck = inserter.inserted(REAL_DECK.replace("{expected}", f"{expected:.12g}").replace("{short}", str(short_run)),
                             inserter.routines())
    text = ngspice.standalone(deck, load_kit("sky130"), 27, {"vdd": VDD},
                              [ROOT / "views" / "sky130" / name for name in
                               ("starved_stage.spice", "ring_core.spice", "bias_block.spice", "out_buffer.spice",
                                "adc_clock.spice")])
    (folder / "ring.sp").write_text(text)
    log = ngspice.run(folder, "ring.sp", "run.log")
    window = RunLog(folder).window("ring")
    return log, window, point(folder / "ring.txt", window)[1]


def test_real_ring_at_exactly_its_expected_frequency(tmp_path):
    # the schematic ring in the window of 300 MHz, then in the window of the
    # frequency that it gave there
    log, window, f_first = real_run(tmp_path / "first", 300e6, 1)
    assert window.short and f_first > 300e6
    log, window, f_own = real_run(tmp_path / "own", f_first, 1)
    assert window.short and "run again" not in log
    assert window.expected == pytest.approx(f_first, rel=1e-6)
    assert f_own == pytest.approx(f_first, rel=2e-3)
