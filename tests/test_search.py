# ==========================================================================
# test_search.py  VCTRL search, push and power benches
# ==========================================================================

import importlib.util
import math
import re

import numpy as np
import pytest

from sulvo.bench import ngspice
from sulvo.bench.figures import BenchError, Point, pushing
from sulvo.bench.measure import MeasureError, read_wrdata_named, window_mean

from conftest import CASES, ROOT, bench_command, fitted_fixture, kept_vector, printed_figures, window_lines

VDD = 1.8
START, STOP = 60e-9, 160e-9
# floor windows, with the point at the second of three steps
LOG = ("search_steps = 3.000000e+00\nsearch_best_step = 2.000000e+00\n" + window_lines("search_step_2", 200e6)
       + window_lines("push_supply_1", 200e6) + window_lines("push_supply_2", 200e6))
# like ngspice after tran 10p 160n 60n 10p, the first point is one step late
TIME = np.concatenate([np.arange(60.005e-9, STOP, 10e-12), [STOP]])
FIXTURE = CASES / "vco_behavioural.spice"
TARGETS = {"push.sp": 200e6, "power.sp": 300e6}
POINT_ROWS = {"push.sp": (198, 202), "power.sp": (297, 303)}


def load_inserter():
    spec = importlib.util.spec_from_file_location("insert_search", ROOT / "benches" / "insert_search.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def write_named(path, columns, time=TIME):
    """A wrdata file as ngspice writes it after set wr_vecnames."""
    header = " ".join(f"time {name}" for name in columns)
    table = np.column_stack([column for value in columns.values() for column in (time, value)])
    np.savetxt(path, table, fmt="%.8e", header=header, comments="")
    return path


def wave(f, vdd=VDD, time=TIME):
    return vdd / 2 * (1 + np.sin(2 * np.pi * f * time + 0.4))


def write_run(path, f, vctrl, vdd=VDD, current=None, name="i(vdd)"):
    columns = {"v(out)": wave(f, vdd), "v(vctrl)": np.full_like(TIME, vctrl), "v(vdd)": np.full_like(TIME, vdd)}
    if current is not None:
        columns[name] = np.broadcast_to(current, TIME.shape)
    return write_named(path, columns)


def assert_fails(result):
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("bench: ")


@pytest.fixture
def push_folder(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    write_run(tmp_path / "search_point.txt", 200.4e6, 0.85, current=-250e-6)
    write_run(tmp_path / "push_supply_1.txt", 195e6, 0.85, vdd=0.95 * VDD)
    write_run(tmp_path / "push_supply_2.txt", 207e6, 0.85, vdd=1.05 * VDD)
    return tmp_path


@pytest.fixture
def power_folder(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    write_run(tmp_path / "search_point.txt", 300.9e6, 0.99, current=-321e-6)
    return tmp_path


# --------------------------------------------------------------------------
# decks typed in by the generator
# --------------------------------------------------------------------------
def test_committed_decks_equal_the_generated_ones():
    inserter = load_inserter()
    targets = inserter.targets()
    assert {path.name for path in targets} >= {"push.sp", "power.sp", "mc.sp", "range.sp", "tune.sp", "search.inc"}
    routines = inserter.routines()
    assert set(routines) >= {"corner.inc", "search.inc", "point.inc"}
    for path in targets:
        assert path.read_text() == inserter.inserted(path.read_text(), routines, path.name), \
            f"{path.name} differs from its generated text, run python3 benches/insert_search.py"


def test_generator_replaces_the_old_routine():
    inserter = load_inserter()
    deck = ("* title\n.control\n* --- a.inc begins ---\nold line\n* --- a.inc ends ---\nkept\n"
            "* --- b.inc begins ---\n* --- b.inc ends ---\n.endc\n.end\n")
    routines = {"a.inc": "* a.inc  banner\n* ======\n\nlet a = 1\n", "b.inc": "* b.inc  banner\nlet b = 2\n"}
    assert inserter.inserted(deck, routines) == (
        "* title\n.control\n* --- a.inc begins ---\nlet a = 1\n* --- a.inc ends ---\nkept\n"
        "* --- b.inc begins ---\nlet b = 2\n* --- b.inc ends ---\n.endc\n.end\n")


def test_generator_replaces_a_nested_routine():
    inserter = load_inserter()
    deck = ("* title\n* --- a.inc begins ---\nold a\n* --- b.inc begins ---\nold b\n* --- b.inc ends ---\n"
            "* --- a.inc ends ---\n")
    routines = {"a.inc": "* a.inc  banner\n\nlet a = 1\n* --- b.inc begins ---\nlet b = 2\n* --- b.inc ends ---\n",
                "b.inc": "let b = 3\n"}
    assert inserter.inserted(deck, routines) == (
        "* title\n* --- a.inc begins ---\nlet a = 1\n* --- b.inc begins ---\nlet b = 2\n* --- b.inc ends ---\n"
        "* --- a.inc ends ---\n")


@pytest.mark.parametrize("body, message", [
    ("* --- a.inc begins ---\n* --- b.inc begins ---\n* --- a.inc ends ---\n", "inside b.inc"),
    ("* --- a.inc begins ---\n* --- b.inc begins ---\n* --- b.inc ends ---\n", "a.inc begins but never ends"),
    ("* --- a.inc begins ---\n", "begins but never ends"),
    ("* --- a.inc ends ---\n* --- a.inc begins ---\n", "ends before it begins"),
    ("* --- a.inc begins ---\n* --- a.inc begins ---\n* --- a.inc ends ---\n", "inside a.inc"),
    ("* --- a.inc begins ---\n* --- b.inc ends ---\n", "inside a.inc"),
    ("* --- c.inc begins ---\n* --- c.inc ends ---\n", "no routine c.inc")])
def test_generator_needs_known_markers_in_pairs(body, message):
    inserter = load_inserter()
    with pytest.raises(inserter.InsertError, match=message):
        inserter.inserted("* title\n" + body, {"a.inc": "let a = 1\n", "b.inc": "let b = 2\n"})


# --------------------------------------------------------------------------
# pushing
# --------------------------------------------------------------------------
POINT = Point(0.85, VDD, 200e6)


def test_pushing_rises_with_vdd():
    low, high = Point(0.85, 0.95 * VDD, 190e6), Point(0.85, 1.05 * VDD, 214e6)
    assert pushing(POINT, low, high) == pytest.approx(24 / 200 / 0.1)
    assert pushing(POINT, high, low) == pytest.approx(24 / 200 / 0.1)


def test_pushing_falls_with_vdd():
    low, high = Point(0.85, 0.95 * VDD, 204e6), Point(0.85, 1.05 * VDD, 198e6)
    assert pushing(POINT, low, high) == pytest.approx(-6 / 200 / 0.1)
    assert pushing(POINT, high, low) == pytest.approx(-6 / 200 / 0.1)


def test_pushing_takes_vdd_from_the_runs():
    low, high = Point(0.85, 0.9496 * VDD, 190e6), Point(0.85, 1.0504 * VDD, 214e6)
    assert pushing(POINT, low, high) == pytest.approx(24 / 200 / 0.1008)


@pytest.mark.parametrize("low, high, holds", [
    (0.95049, 1.05, True), (0.95051, 1.05, False),
    (0.94951, 1.05, True), (0.94949, 1.05, False),
    (0.95, 1.04951, True), (0.95, 1.04949, False),
    (0.95, 1.05049, True), (0.95, 1.05051, False),
    (1.0, 1.0, False), (1.05, 1.05, False)])
def test_pushing_supply_step_limits(low, high, holds):
    runs = Point(0.85, low * VDD, 190e6), Point(0.85, high * VDD, 214e6)
    if holds:
        assert math.isfinite(pushing(POINT, *runs))
    else:
        with pytest.raises(BenchError, match="supply runs step VDD"):
            pushing(POINT, *runs)


@pytest.mark.parametrize("shift, holds", [(0.9e-6, True), (-0.9e-6, True), (1.1e-6, False), (-1.1e-6, False)])
def test_pushing_vctrl_held_in_volts(shift, holds):
    for runs in [(Point(0.85 + shift, 0.95 * VDD, 190e6), Point(0.85, 1.05 * VDD, 214e6)),
                 (Point(0.85, 0.95 * VDD, 190e6), Point(0.85 + shift, 1.05 * VDD, 214e6))]:
        if holds:
            assert math.isfinite(pushing(POINT, *runs))
        else:
            with pytest.raises(BenchError, match="VCTRL of a supply run"):
                pushing(POINT, *runs)


def test_pushing_without_a_running_point():
    with pytest.raises(BenchError, match="does not run"):
        pushing(Point(0.85, VDD, 0.0), Point(0.85, 0.95 * VDD, 190e6), Point(0.85, 1.05 * VDD, 214e6))


# --------------------------------------------------------------------------
# push command line
# --------------------------------------------------------------------------
def test_push_command(push_folder):
    result = bench_command(push_folder, "push")
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == [
        "f_point_mhz", "vctrl_v", "pushing", "f_supply_low_mhz", "f_supply_high_mhz"]
    figures = printed_figures(result)
    assert figures["f_point_mhz"] == pytest.approx(200.4, rel=1e-5)
    assert figures["vctrl_v"] == pytest.approx(0.85)
    assert figures["pushing"] == pytest.approx(12 / 200.4 / 0.1, rel=1e-4)
    assert figures["f_supply_low_mhz"] == pytest.approx(195, rel=1e-5)
    assert figures["f_supply_high_mhz"] == pytest.approx(207, rel=1e-5)
    assert result.stderr == ""


@pytest.mark.parametrize("f_low, f_high, sign", [(195e6, 207e6, 1), (207e6, 195e6, -1)])
def test_push_supply_files_in_either_order(push_folder, f_low, f_high, sign):
    expected = sign * 12 / 200.4 / 0.1
    for first, second in [(0.95, 1.05), (1.05, 0.95)]:
        write_run(push_folder / "push_supply_1.txt", f_low if first < 1 else f_high, 0.85, vdd=first * VDD)
        write_run(push_folder / "push_supply_2.txt", f_low if second < 1 else f_high, 0.85, vdd=second * VDD)
        result = bench_command(push_folder, "push")
        assert result.returncode == 0, result.stderr
        figures = printed_figures(result)
        assert figures["pushing"] == pytest.approx(expected, rel=1e-4)
        assert (figures["f_supply_low_mhz"], figures["f_supply_high_mhz"]) == pytest.approx(
            (f_low / 1e6, f_high / 1e6), rel=1e-5)


@pytest.mark.parametrize("f, holds", [(49.9e6, False), (50.1e6, True)])
def test_push_point_at_the_floor(push_folder, f, holds):
    write_run(push_folder / "search_point.txt", f, 0.85)
    result = bench_command(push_folder, "push")
    if holds:
        assert printed_figures(result)["f_point_mhz"] == pytest.approx(50.1, rel=1e-5)
    else:
        assert_fails(result)
        assert "does not run" in result.stderr


# --------------------------------------------------------------------------
# mean supply current
# --------------------------------------------------------------------------
def test_window_mean_weights_time():
    time = np.concatenate([np.linspace(60e-9, 110e-9, 6), np.linspace(110.001e-9, 160e-9, 5001)])
    value = np.where(time <= 110e-9, 100e-6, 300e-6)
    assert value.mean() > 290e-6
    assert window_mean(time, value, START, STOP) == pytest.approx(200e-6, rel=1e-4)


def test_window_mean_leaves_out_the_settling():
    time = np.linspace(0, STOP, 16001)
    value = np.where(time < START, 1.0, 2e-4)
    assert window_mean(time, value, START, STOP) == pytest.approx(2e-4)


def test_window_mean_short_of_the_window():
    time = np.linspace(70e-9, STOP, 101)
    with pytest.raises(MeasureError, match="short of the window"):
        window_mean(time, np.ones_like(time), START, STOP)


@pytest.mark.parametrize("name, current", [("i(vdd)", -321e-6), ("vdd#branch", -321e-6), ("idd", 321e-6)])
def test_power_current_of_either_sign(power_folder, name, current):
    write_run(power_folder / "search_point.txt", 300.9e6, 0.99, current=current, name=name)
    result = bench_command(power_folder, "power")
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == ["f_point_mhz", "vctrl_v", "idd_ua"]
    figures = printed_figures(result)
    assert figures["idd_ua"] == pytest.approx(321, rel=1e-6)
    assert figures["f_point_mhz"] == pytest.approx(300.9, rel=1e-5)
    assert figures["vctrl_v"] == pytest.approx(0.99)


@pytest.mark.parametrize("name, current, holds", [
    ("i(vdd)", -1e-9, True), ("i(vdd)", 1e-9, False), ("i(vdd)", 0.0, False),
    ("idd", 1e-9, True), ("idd", -1e-9, False), ("idd", 0.0, False)])
def test_power_current_must_be_drawn(power_folder, name, current, holds):
    write_run(power_folder / "search_point.txt", 300.9e6, 0.99, current=current, name=name)
    result = bench_command(power_folder, "power")
    if holds:
        assert printed_figures(result)["idd_ua"] == pytest.approx(0.001, rel=1e-6)
    else:
        assert_fails(result)
        assert "not drawn from VDD" in result.stderr


def test_power_current_columns(power_folder):
    path = power_folder / "search_point.txt"
    write_run(path, 300.9e6, 0.99)
    result = bench_command(power_folder, "power")
    assert_fails(result)
    assert "0 supply current columns" in result.stderr

    columns = {"v(out)": wave(300.9e6), "v(vctrl)": np.full_like(TIME, 0.99), "v(vdd)": np.full_like(TIME, VDD),
               "i(vdd)": np.full_like(TIME, -321e-6), "idd": np.full_like(TIME, 321e-6)}
    write_named(path, columns)
    result = bench_command(power_folder, "power")
    assert_fails(result)
    assert "2 supply current columns" in result.stderr


# --------------------------------------------------------------------------
# broken inputs
# --------------------------------------------------------------------------
@pytest.mark.parametrize("bench", ["push", "power"])
@pytest.mark.parametrize("log, message", [
    (LOG.replace("search_steps = 3.000000e+00\n", ""), "no line search_steps"),
    (LOG.replace("3.000000e+00", "garbled"), "not a number"),
    (LOG.replace("3.000000e+00", "nan"), "search_steps is nan"),
    (LOG + "search_steps = 3.000000e+00\n", "printed 2 times"),
    (LOG.replace("3.000000e+00", "0.000000e+00"), "reports no point"),
    (LOG.replace("3.000000e+00", "7.000000e+00"), "reports no point"),
    (LOG.replace("3.000000e+00", "2.500000e+00"), "reports no point"),
    (LOG.replace("search_best_step = 2.000000e+00\n", ""), "no line search_best_step"),
    (LOG.replace("search_best_step = 2.000000e+00", "search_best_step = 4.000000e+00"), "not a step from 1 to 3"),
    (LOG.replace("search_best_step = 2.000000e+00", "search_best_step = 0.000000e+00"), "not a step from 1 to 3"),
    (LOG.replace("search_best_step = 2.000000e+00", "search_best_step = 1.500000e+00"), "not a step from 1 to 3"),
    (LOG.replace("search_best_step = 2.000000e+00", "search_best_step = 1.000000e+00"),
     "no line search_step_1_expected_hz"),
    (LOG.replace("search_step_2_window_stop = 1.600000e-07\n", ""), "no line search_step_2_window_stop")])
def test_bad_run_log(push_folder, bench, log, message):
    (push_folder / "run.log").write_text(log)
    result = bench_command(push_folder, bench)
    assert_fails(result)
    assert message in result.stderr


@pytest.mark.parametrize("steps, best", [("2.000000e+00", "2"), ("6.000000e+00", "2"), ("1.000000e+00", "1")])
def test_search_steps_at_the_limits(push_folder, steps, best):
    log = LOG.replace("3.000000e+00", steps).replace("search_step_2", f"search_step_{best}")
    (push_folder / "run.log").write_text(log.replace("search_best_step = 2", f"search_best_step = {best}"))
    assert bench_command(push_folder, "push").returncode == 0


@pytest.mark.parametrize("name", ["search_point.txt", "push_supply_1.txt", "push_supply_2.txt"])
def test_push_missing_file(push_folder, name):
    (push_folder / name).unlink()
    result = bench_command(push_folder, "push")
    assert_fails(result)
    assert f"{name}: no such file" in result.stderr


def test_power_missing_point(power_folder):
    (power_folder / "search_point.txt").unlink()
    result = bench_command(power_folder, "power")
    assert_fails(result)
    assert "search_point.txt: no such file" in result.stderr


def edit_lines(path, edit):
    lines = path.read_text().splitlines()
    edit(lines)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines.__setitem__(500, lines[500].replace("e", "x", 1)), ":501: not a row of numbers"),
    (lambda lines: lines.__setitem__(700, lines[700].replace(lines[700].split()[3], "nan")), "NaN"),
    (lambda lines: lines.__setitem__(300, " ".join(lines[300].split()[:4])), ":301: 4 columns, expected 6"),
    (lambda lines: lines.__delitem__(slice(2, None)), "has 1 points"),
    (lambda lines: lines.__delitem__(slice(1, None)), "no rows below the header"),
    (lambda lines: lines.__delitem__(0), "not a header"),
    (lambda lines: lines.__setitem__(0, lines[0].replace("v(vdd)", "v(vss)")), "no column v(vdd)"),
    (lambda lines: lines.__setitem__(0, lines[0].replace("v(vdd)", "v(out)")), "named twice"),
    (lambda lines: lines.__delitem__(slice(5000, None)), "short of the window")])
def test_push_broken_supply_file(push_folder, edit, message):
    path = push_folder / "push_supply_2.txt"
    edit_lines(path, edit)
    result = bench_command(push_folder, "push")
    assert_fails(result)
    assert message in result.stderr


def test_read_named_time_columns_differ(tmp_path):
    path = tmp_path / "search_point.txt"
    path.write_text(" time v(out) time v(vdd)\n 0 0.1 0 1.8\n 1e-9 0.2 2e-9 1.8\n")
    with pytest.raises(MeasureError, match="time column of v\\(vdd\\) differs"):
        read_wrdata_named(path)


def test_power_nan_in_current(power_folder):
    path = power_folder / "search_point.txt"
    edit_lines(path, lambda lines: lines.__setitem__(900, lines[900].rsplit(None, 1)[0] + " nan"))
    result = bench_command(power_folder, "power")
    assert_fails(result)
    assert "NaN" in result.stderr


# --------------------------------------------------------------------------
# search in ngspice on the behavioural VCO
# --------------------------------------------------------------------------
# f(VCTRL) of the fixture fitted to the extracted block at tt 27 C
TYPICAL = fitted_fixture()
STEP = re.compile(r"^search step (\d+) kind (\d) at (\S+) V gives (\S+) MHz$", re.MULTILINE)
BRACKET = re.compile(r"^search bracket (\S+) V to (\S+) V$", re.MULTILINE)
CORNER = re.compile(r"^corner (\d+), ", re.MULTILINE)


def fixture_f(vctrl, fixture, vdd=VDD):
    f = fixture["fixture_limit"] * math.tanh(fixture["fixture_gain"] * max(vctrl - fixture["fixture_offset"], 0)
                                             / fixture["fixture_limit"])
    return f * (1 + fixture["fixture_pushing"] * (vdd / 1.8 - 1))


def run_deck(folder, deck, temperature=27, **changes):
    """Run a bench deck on the fixture as signoff would, then its post script."""
    fixture = {**TYPICAL, **changes}
    text = ngspice.standalone((ROOT / "benches" / deck).read_text(), None, temperature, {"vdd": VDD, **fixture},
                              [FIXTURE])
    (folder / deck).write_text(text)
    log = ngspice.run(folder, deck, "run.log")
    steps = [(int(step), int(kind), float(vctrl), float(f_mhz) * 1e6) for step, kind, vctrl, f_mhz in STEP.findall(log)]
    assert steps, "no search step in run.log"
    assert [step for step, *_ in steps] == list(range(1, len(steps) + 1))
    assert len(steps) <= 6
    assert sum(kind == 2 for _, kind, _, _ in steps) <= 2
    for _, _, vctrl, f in steps:
        assert f == pytest.approx(fixture_f(vctrl, fixture), rel=1e-4, abs=1e3)
    ends = [float(value) for value in BRACKET.search(log).groups()]
    return log, steps, ends, fixture, bench_command(folder, deck.removesuffix(".sp"))


@pytest.mark.parametrize("deck", ["push.sp", "power.sp"])
def test_search_inside_the_bracket(tmp_path, deck):
    log, steps, ends, fixture, result = run_deck(tmp_path, deck)
    target = TARGETS[deck]
    assert fixture_f(ends[0], fixture) < target < fixture_f(ends[1], fixture)
    # both ends and one or two secant steps; the count follows the kept
    # brackets, which make points moves with the block
    assert len(steps) in (3, 4)
    assert all(kind == 1 for _, kind, _, _ in steps[2:])
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result)
    assert figures["f_point_mhz"] * 1e6 == pytest.approx(target, rel=0.005)
    assert figures["f_point_mhz"] * 1e6 == pytest.approx(fixture_f(figures["vctrl_v"], fixture), rel=1e-4)
    assert figures["vctrl_v"] == pytest.approx(steps[-1][2], abs=1e-6)
    assert printed_value(log, "search_steps") == len(steps)
    if deck == "push.sp":
        assert figures["pushing"] == pytest.approx(0.3, rel=1e-3)
    else:
        assert figures["idd_ua"] == pytest.approx(1e-12 * VDD * figures["f_point_mhz"] * 1e12, rel=1e-3)


def printed_value(log, name):
    return float(re.search(rf"^{name} = (\S+)$", log, re.MULTILINE).group(1))


# moving the curve 0.06 V left puts both ends above the target, right both below, for either deck
@pytest.mark.parametrize("deck", ["push.sp", "power.sp"])
@pytest.mark.parametrize("offset, side", [(TYPICAL["fixture_offset"] - 0.06, 1), (TYPICAL["fixture_offset"] + 0.06, -1)])
def test_search_outside_the_bracket(tmp_path, deck, offset, side):
    log, steps, ends, fixture, result = run_deck(tmp_path, deck, fixture_offset=offset)
    target = TARGETS[deck]
    assert all(side * (fixture_f(end, fixture) - target) > 0 for end in ends)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result)
    assert figures["f_point_mhz"] * 1e6 == pytest.approx(target, rel=0.005)
    low, high = POINT_ROWS[deck]
    assert low <= figures["f_point_mhz"] <= high


# a ring that saturates below the target, or runs above it at 0.1 VDD
@pytest.mark.parametrize("deck", ["push.sp", "power.sp"])
@pytest.mark.parametrize("changes, edge", [({"fixture_limit": 150e6}, 0.9 * VDD),
                                           ({"fixture_offset": -1.0}, 0.1 * VDD)])
def test_target_out_of_reach_fails_the_point_row(tmp_path, deck, changes, edge):
    log, steps, ends, fixture, result = run_deck(tmp_path, deck, **changes)
    assert steps[-1][2] == pytest.approx(edge, abs=1e-6)
    assert "converged 0" in log
    assert result.returncode == 0, result.stderr
    low, high = POINT_ROWS[deck]
    f_point = printed_figures(result)["f_point_mhz"]
    assert not low <= f_point <= high
    assert f_point * 1e6 == pytest.approx(fixture_f(edge, fixture), rel=1e-4)


def test_steep_fixture_bisects(tmp_path):
    # f saturates just above the target inside the bracket, so the secant
    # through the two flat steps would leave the bracket
    low = kept_vector(ROOT / "benches" / "search.inc", "search_low_200")[4]
    log, steps, ends, fixture, result = run_deck(tmp_path, "push.sp", fixture_limit=203e6, fixture_gain=20e9,
                                                 fixture_offset=low - 0.0173)
    assert fixture_f(ends[0], fixture) < 200e6 < fixture_f(ends[1], fixture)
    assert any(kind == 2 for _, kind, _, _ in steps)
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result)
    f_best = min((f for *_, f in steps), key=lambda f: abs(f - 200e6))
    assert figures["f_point_mhz"] * 1e6 == pytest.approx(f_best, rel=1e-4)


# --------------------------------------------------------------------------
# corner recognition
# --------------------------------------------------------------------------
# splits on v(xdut.vbp): ss below the first, ff above the second
SPLITS = dict(zip((-40, 27, 125), zip(*(kept_vector(ROOT / "benches" / "corner.inc", name)
                                         for name in ("corner_split_slow", "corner_split_fast")))))
TEMPERATURE_CLASS = {-40: 0, 27: 1, 125: 2}


def corner_of(tmp_path, temperature, vbp):
    fixture = {**TYPICAL, "fixture_vbp": vbp}
    text = ngspice.standalone((ROOT / "benches" / "push.sp").read_text(), None, temperature, {"vdd": VDD, **fixture},
                              [FIXTURE])
    (tmp_path / "push.sp").write_text(text)
    return int(CORNER.search(ngspice.run(tmp_path, "push.sp", "run.log")).group(1))


@pytest.mark.parametrize("temperature", [-40, 27, 125])
@pytest.mark.parametrize("split, process", [(0, (0, 1)), (1, (1, 2))])
def test_process_splits(tmp_path, temperature, split, process):
    value = SPLITS[temperature][split]
    for vbp, expected in [(value - 1e-3, process[0]), (value + 1e-3, process[1])]:
        assert corner_of(tmp_path, temperature, vbp) == 3 * expected + TEMPERATURE_CLASS[temperature]


@pytest.mark.parametrize("temperature, expected", [(-7, 0), (-6, 1), (75.5, 1), (76.5, 2)])
def test_temperature_splits(tmp_path, temperature, expected):
    assert corner_of(tmp_path, temperature, TYPICAL["fixture_vbp"]) % 3 == expected
