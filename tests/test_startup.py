# ==========================================================================
# test_startup.py  figures of the start-up bench
# ==========================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from sulvo.bench import ngspice, spec, startup
from sulvo.bench.measure import MeasureError
from sulvo.bench.startup import StartupError

from conftest import CASES, ROOT, printed_figures

VDD    = 1.8
TOP    = 0.9 * VDD
BOTTOM = 0.1 * VDD
F      = 400e6
BEGIN  = 9e-9
FINE   = 5e-12
TIMES  = {
    "supply":           VDD,
    "startup_step":     100e-12,
    "startup_window":   50e-9,
    "powerup_ramp_end": 10e-9,
    "powerup_stop":     2.01e-6,
    "rest_rise_start":  100e-9,
    "rest_rise_end":    120e-9,
    "rest_stop":        2.12e-6,
    "cycle_down":       100e-9,
    "cycle_off":        200e-9,
    "cycle_on":         1.2e-6,
    "cycle_ramp_end":   1.3e-6,
    "cycle_stop":       3.3e-6,
}
FILES = {"powerup": "startup_powerup.txt", "rest": "startup_rest.txt", "cycle": "startup_cycle.txt"}
STOPS = {"powerup": "powerup_stop", "rest": "rest_stop", "cycle": "cycle_stop"}
FIGURES = {"powerup": "f_powerup_mhz", "rest": "f_from_bottom_mhz", "cycle": "f_power_cycle_mhz"}
# the ring of BEGIN crosses VDD/2 upwards at 9.625 ns, inside the ramp, and
# next at 12.125 ns
FIRST_EDGE_NS = 2.125


# --------------------------------------------------------------------------
# run folders
# --------------------------------------------------------------------------
def ring(f, begin=0.0):
    """OUT of a ring at f from begin, rising through VDD/2 a quarter period after each whole period."""
    return lambda time: VDD / 2 * (1 - np.cos(2 * np.pi * f * np.maximum(time - begin, 0.0)))


def stuck(time):
    return np.zeros_like(time)


def supplies(times):
    """VDD and VCTRL of each run as (times, values) of a piecewise-linear source."""
    t = times
    return {
        "powerup": (([0, t["powerup_ramp_end"]], [0, VDD]), ([0, t["powerup_ramp_end"]], [0, TOP])),
        "rest":    (([0], [VDD]), ([0, t["rest_rise_start"], t["rest_rise_end"]], [BOTTOM, BOTTOM, TOP])),
        "cycle":   (([0, t["cycle_down"], t["cycle_off"], t["cycle_on"], t["cycle_ramp_end"]], [VDD, VDD, 0, 0, VDD]),
                    ([0], [TOP])),
    }


def grid(stop, fine=FINE, first=0.0):
    """1 ns steps, 10 ps steps over the first 20 ns, and fine steps over the last 55 ns."""
    count = int(round(55e-9 / fine)) + 1
    late = stop - fine * np.arange(count)[::-1]
    early = np.concatenate((np.arange(0, 20e-9, 10e-12), np.arange(20e-9, late[0] - 0.5e-9, 1e-9)))
    time = np.union1d(early, late)
    return np.union1d([first], time[time > first])


def write_wave(path, time, out, vdd, vctrl):
    table = np.column_stack([column for value in (out, vctrl, vdd) for column in (time, value)])
    np.savetxt(path, table, fmt="%.12e", header="time v(out) time v(vctrl) time v(vdd)", comments="")


def write_log(folder, times):
    (folder / startup.LOG).write_text("".join(f"{name} = {value:.6e}\n" for name, value in times.items()))


def write_folder(folder, times=None, log=None, **changes):
    """A run folder of a ring at F in every run; changes replaces out, vdd, vctrl, fine or first of a run."""
    times = {**TIMES, **(times or {})}
    write_log(folder, {**times, **(log or {})})
    for run, (vdd, vctrl) in supplies(times).items():
        wave = {"out": ring(F, BEGIN if run == "powerup" else 0.0), "vdd": vdd, "vctrl": vctrl, "fine": FINE,
                "first": 0.0, **changes.get(run, {})}
        time = grid(times[STOPS[run]], wave["fine"], wave["first"])
        write_wave(folder / FILES[run], time, wave["out"](time), np.interp(time, *wave["vdd"]),
                   np.interp(time, *wave["vctrl"]))
    return folder


def fails(folder, message):
    with pytest.raises(StartupError, match=message):
        startup.startup_figures(folder)


def printed_figures_of(text):
    """The figures of a run, less the line that stands for a missing first edge."""
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines() if " = " in line)}


def main_fails(capsys, argv, message):
    assert startup.main(argv) == 1
    captured = capsys.readouterr()
    assert captured.out == ""
    assert captured.err.startswith("startup: ") and message in captured.err
    assert len(captured.err.splitlines()) == 1


@pytest.fixture(scope="module")
def good(tmp_path_factory):
    return write_folder(tmp_path_factory.mktemp("startup"))


# --------------------------------------------------------------------------
# figures
# --------------------------------------------------------------------------
def test_constants_stand_in_the_specification():
    for short_form in (False, True):
        limits = spec.read(spec.limits_path("adc_clock", "sky130", short_form))
        powerup, bottom = (limits.row(name).about for name in ("range_high_powerup", "range_high_from_bottom"))
        wait = f"{spec.STARTUP_WAIT * 1e6:g} us after"
        assert wait in powerup and wait in bottom
        assert f"from 0 V in {spec.STARTUP_RAMP * 1e9:g} ns" in powerup
        assert f"raised in {spec.STARTUP_RISE * 1e9:g} ns from {spec.WINDOW[0]:g} VDD" in bottom


def test_running_block(good, capsys):
    figures = startup.startup_figures(good)
    assert [figures[name] for name in FIGURES.values()] == pytest.approx([400] * 3, rel=1e-6)
    assert figures["first_edge_ns"] == pytest.approx(FIRST_EDGE_NS, abs=1e-5)
    assert startup.main(["--dir", str(good)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [*FIGURES.values(), "first_edge_ns"]


def test_signoff_folder_from_the_environment(good):
    result = subprocess.run([sys.executable, "-m", "sulvo.bench.startup"], cwd=ROOT, capture_output=True,
                            text=True, env=dict(os.environ, SIGNOFF_DIR=str(good)))
    assert result.returncode == 0, result.stderr
    assert printed_figures(result)["first_edge_ns"] == pytest.approx(FIRST_EDGE_NS, abs=1e-5)


def test_stuck_powerup(tmp_path, capsys):
    folder = write_folder(tmp_path, powerup={"out": stuck})
    assert startup.main(["--dir", str(folder)]) == 0
    out = capsys.readouterr().out
    assert printed_figures_of(out) == pytest.approx({"f_powerup_mhz": 0, "f_from_bottom_mhz": 400,
                                                     "f_power_cycle_mhz": 400}, rel=1e-6)
    assert out.splitlines()[-1] == startup.NO_EDGE and "=" not in startup.NO_EDGE


@pytest.mark.parametrize("f, expected", [(49.9e6, 0.0), (50.1e6, 50.1), (F, 400)])
def test_floor(tmp_path, f, expected):
    folder = write_folder(tmp_path, rest={"out": ring(f)})
    assert startup.startup_figures(folder)["f_from_bottom_mhz"] == pytest.approx(expected, rel=1e-6)


# the earliest crossing at or after the ramp's end, never one inside the ramp
@pytest.mark.parametrize("begin, first_edge_ns", [(BEGIN, FIRST_EDGE_NS), (7.9e-9, 1.025), (9.5e-9, 0.125),
                                                  (9.376e-9, 0.001), (9.374e-9, 2.499), (12e-9, 2.625)])
def test_first_edge_after_the_ramp(tmp_path, begin, first_edge_ns):
    folder = write_folder(tmp_path, powerup={"out": ring(F, begin)})
    assert startup.startup_figures(folder)["first_edge_ns"] == pytest.approx(first_edge_ns, abs=1e-5)


def test_first_point_one_step_late_after_uic(tmp_path):
    # ngspice saves no point at t = 0 after uic, and the first one lies on the ramps
    folder = write_folder(tmp_path, powerup={"first": 1e-12})
    assert startup.startup_figures(folder)["f_powerup_mhz"] == pytest.approx(400, rel=1e-6)


# --------------------------------------------------------------------------
# steps and levels
# --------------------------------------------------------------------------
@pytest.mark.parametrize("run", ["powerup", "rest", "cycle"])
@pytest.mark.parametrize("fine, passes", [(10e-12, True), (10.05e-12, False)])
def test_window_step(tmp_path, run, fine, passes):
    folder = write_folder(tmp_path, **{run: {"fine": fine}})
    if passes:
        assert startup.startup_figures(folder)[FIGURES[run]] == pytest.approx(400, rel=1e-6)
    else:
        fails(folder, rf"{FILES[run]}: steps by 10.05 ps .* no step may exceed 10 ps")


@pytest.mark.parametrize("order", [(10.2e-12, 10.5e-12), (10.5e-12, 10.2e-12)])
def test_longest_window_step_reported(tmp_path, order):
    stop = TIMES["rest_stop"]
    time = grid(stop)
    for at, step in zip((stop - 40e-9, stop - 20e-9), order):
        start = time[np.searchsorted(time, at)]
        time = np.union1d(time[(time <= start) | (time >= start + step)], [start + step])
    folder = write_folder(tmp_path)
    vdd, vctrl = supplies(TIMES)["rest"]
    write_wave(folder / FILES["rest"], time, ring(F)(time), np.interp(time, *vdd), np.interp(time, *vctrl))
    fails(folder, "steps by 10.5 ps")


@pytest.mark.parametrize("run", ["powerup", "rest", "cycle"])
def test_vctrl_below_the_top_in_the_window(tmp_path, run):
    times, values = supplies(TIMES)[run][1]
    folder = write_folder(tmp_path, **{run: {"vctrl": (times, values[:-1] + [0.8 * VDD])}})
    fails(folder, rf"{FILES[run]}: v\(vctrl\) is 1.44 V .* not 0.9 VDD")


@pytest.mark.parametrize("miss, passes", [(0.5, True), (-0.5, True), (1.5, False), (-1.5, False)])
def test_level_tolerance(tmp_path, miss, passes):
    level = TOP + miss * startup.LEVEL_TOLERANCE * VDD
    folder = write_folder(tmp_path, cycle={"vctrl": ([0], [level])})
    if passes:
        startup.startup_figures(folder)
    else:
        fails(folder, r"startup_cycle.txt: v\(vctrl\) is")


@pytest.mark.parametrize("first, second", [(2e-3, -3e-3), (-3e-3, 2e-3)])
def test_worst_level_reported(tmp_path, first, second):
    vctrl = ([0, 1e-6, 1.001e-6, 1.002e-6, 2e-6, 2.001e-6, 2.002e-6],
             [TOP, TOP, TOP + first, TOP, TOP, TOP + second, TOP])
    fails(write_folder(tmp_path, cycle={"vctrl": vctrl}), r"v\(vctrl\) is 1.617 V")


def test_vdd_below_the_supply_in_the_window(tmp_path):
    folder = write_folder(tmp_path, rest={"vdd": ([0, 2e-6], [VDD, 0.99 * VDD])})
    fails(folder, r"startup_rest.txt: v\(vdd\) is 1.782 V .* not VDD")


def test_power_cycle_that_never_reaches_0_v(tmp_path):
    t = TIMES
    vdd = ([0, t["cycle_down"], t["cycle_off"], t["cycle_on"], t["cycle_ramp_end"]], [VDD, VDD, 0.1, 0.1, VDD])
    fails(write_folder(tmp_path, cycle={"vdd": vdd}), r"startup_cycle.txt: v\(vdd\) is 0.1 V .* not 0 V")


def test_rest_that_starts_above_the_bottom(tmp_path):
    t = TIMES
    vctrl = ([0, t["rest_rise_start"], t["rest_rise_end"]], [2 * BOTTOM, 2 * BOTTOM, TOP])
    fails(write_folder(tmp_path, rest={"vctrl": vctrl}), r"startup_rest.txt: v\(vctrl\) is 0.36 V .* not 0.1 VDD")


def test_powerup_from_a_running_supply(tmp_path):
    folder = write_folder(tmp_path, powerup={"vdd": ([0], [VDD])})
    fails(folder, r"startup_powerup.txt: v\(vdd\) is 1.8 V at 0 ps, so the power-up does not ramp it")


# the last point may lie one step of 100 ps, and 2 ps more, from the stop
@pytest.mark.parametrize("end, passes", [(-0.09e-9, True), (0.09e-9, True), (-0.11e-9, False), (0.11e-9, False)])
def test_file_short_of_or_past_its_stop(tmp_path, end, passes):
    folder = write_folder(tmp_path, times={"cycle_stop": TIMES["cycle_stop"] + end}, log={"cycle_stop": 3.3e-6})
    if passes:
        startup.startup_figures(folder)
    else:
        fails(folder, rf"startup_cycle.txt: spans 0 s to {TIMES['cycle_stop'] + end:.6g} s, not 0 to 3.3e-06 s")


@pytest.mark.parametrize("first, passes", [(0.09e-9, True), (0.11e-9, False)])
def test_file_that_starts_late(tmp_path, first, passes):
    folder = write_folder(tmp_path, rest={"first": first})
    if passes:
        startup.startup_figures(folder)
    else:
        fails(folder, "startup_rest.txt: spans 1.1e-10 s to")


# --------------------------------------------------------------------------
# timing lines
# --------------------------------------------------------------------------
@pytest.mark.parametrize("changes, message", [
    ({"powerup_ramp_end": 11e-9}, "powerup_ramp_end gives 1.1e-08 s, not 1e-08 s"),
    ({"rest_rise_end": 121e-9}, "rest_rise_end gives 2.1e-08 s after rest_rise_start, not 2e-08 s"),
    ({"powerup_stop": 1.91e-6}, "powerup_stop gives 1.9e-06 s after powerup_ramp_end, not 2e-06 s"),
    ({"rest_stop": 2.02e-6}, "rest_stop gives 1.9e-06 s after rest_rise_end"),
    ({"cycle_stop": 3.2e-6}, "cycle_stop gives 1.9e-06 s after cycle_ramp_end"),
    ({"cycle_on": 1.1e-6}, "cycle_on gives 9e-07 s after cycle_off, not 1e-06 s"),
    ({"cycle_off": 210e-9}, "cycle_off gives 1.1e-07 s after cycle_down, not 1e-07 s"),
    ({"cycle_ramp_end": 1.31e-6}, "cycle_ramp_end gives 1.1e-07 s after cycle_on"),
    ({"startup_window": 40e-9}, "startup_window gives 4e-08 s, not 5e-08 s"),
    ({"startup_step": 50e-12}, "startup_step gives 5e-11 s, not 1e-10 s"),
    ({"supply": 0.0}, "supply is 0 V, not positive"),
    ({"rest_rise_start": 0.0, "rest_rise_end": 20e-9, "rest_stop": 2.02e-6}, "rest has no time at the bottom"),
])
def test_timing_line_off(tmp_path, changes, message):
    write_log(tmp_path, {**TIMES, **changes})
    with pytest.raises(StartupError, match=message):
        startup.timing(tmp_path)


@pytest.mark.parametrize("miss, passes", [(0.5, True), (-0.5, True), (1.5, False), (-1.5, False)])
def test_timing_tolerance(tmp_path, miss, passes):
    times = {**TIMES, "powerup_stop": TIMES["powerup_stop"] + miss * startup.TIME_TOLERANCE}
    (tmp_path / startup.LOG).write_text("".join(f"{name} = {value:.9e}\n" for name, value in times.items()))
    if passes:
        startup.timing(tmp_path)
    else:
        with pytest.raises(StartupError, match="powerup_stop gives"):
            startup.timing(tmp_path)


# --------------------------------------------------------------------------
# missing and garbled input
# --------------------------------------------------------------------------
@pytest.mark.parametrize("name", sorted(FILES.values()) + [startup.LOG])
def test_missing_file(tmp_path, capsys, name):
    (write_folder(tmp_path) / name).unlink()
    main_fails(capsys, ["--dir", str(tmp_path)], f"{name}: no such file")


def test_missing_folder(tmp_path, capsys):
    main_fails(capsys, ["--dir", str(tmp_path / "nowhere")], "nowhere: no such folder")


def test_no_folder_given(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    main_fails(capsys, [], "SIGNOFF_DIR is not set")


def test_garbled_row(tmp_path, capsys):
    path = write_folder(tmp_path) / FILES["rest"]
    lines = path.read_text().splitlines()
    lines[100] = lines[100].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    main_fails(capsys, ["--dir", str(tmp_path)], "startup_rest.txt:101: not a row of numbers")


def test_missing_column(tmp_path, capsys):
    path = write_folder(tmp_path) / FILES["cycle"]
    path.write_text(path.read_text().replace("v(vctrl)", "v(vbias)", 1))
    main_fails(capsys, ["--dir", str(tmp_path)], r"no column v(vctrl) among v(out) v(vbias) v(vdd)")


def test_line_printed_twice(tmp_path, capsys):
    write_folder(tmp_path)
    with open(tmp_path / startup.LOG, "a") as log:
        log.write("rest_stop = 2.120000e-06\n")
    main_fails(capsys, ["--dir", str(tmp_path)], "rest_stop is printed 2 times")


def test_garbled_line(tmp_path, capsys):
    write_folder(tmp_path)
    log = tmp_path / startup.LOG
    log.write_text(log.read_text().replace("cycle_on = 1.200000e-06", "cycle_on = 1.2O0000e-06"))
    main_fails(capsys, ["--dir", str(tmp_path)], "cycle_on = '1.2O0000e-06' is not a number")


def test_nan_in_a_line(tmp_path, capsys):
    write_folder(tmp_path, log={"supply": float("nan")})
    main_fails(capsys, ["--dir", str(tmp_path)], "supply is nan")


def test_nan_in_a_wave(tmp_path, capsys):
    path = write_folder(tmp_path) / FILES["powerup"]
    lines = path.read_text().splitlines()
    fields = lines[-10].split()
    fields[1] = "nan"
    lines[-10] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    main_fails(capsys, ["--dir", str(tmp_path)], "NaN or infinite")


def test_crossing_error_names_its_file(tmp_path, monkeypatch):
    def refused(*arguments, **keywords):
        raise MeasureError("refused")
    monkeypatch.setattr(startup, "rising_crossings", refused)
    fails(write_folder(tmp_path), "startup_powerup.txt: refused")


# --------------------------------------------------------------------------
# the deck in ngspice on behavioural rings
# --------------------------------------------------------------------------
def run_deck(folder, fixture):
    text = ngspice.standalone((ROOT / "benches" / "startup.sp").read_text(), None, 27,
                              {"vdd": VDD, "fixture_f": F}, [CASES / fixture])
    title, _, body = text.partition("\n")
    (folder / "startup.sp").write_text(f"{title}\n.option seed=1\n{body}")
    ngspice.run(folder, "startup.sp", "run.log")
    return subprocess.run([sys.executable, "-m", "sulvo.bench.startup", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True)


def test_deck_on_a_running_ring(tmp_path):
    result = run_deck(tmp_path, "startup_behavioural.spice")
    assert result.returncode == 0, result.stderr
    figures = printed_figures(result)
    for name in FIGURES.values():
        assert figures[name] == pytest.approx(F / 1e6, rel=5e-3)

    # f rises with the square of the ramps, so the phase reaches F RAMP / 3
    # cycles at the ramp's end and OUT next rises at 2.25 cycles
    first_edge = (2.25 - F * spec.STARTUP_RAMP / 3) / F
    assert figures["first_edge_ns"] == pytest.approx(first_edge * 1e9, abs=0.1)


def test_deck_on_a_stuck_ring(tmp_path):
    result = run_deck(tmp_path, "startup_behavioural_stuck.spice")
    assert result.returncode == 0, result.stderr
    assert printed_figures_of(result.stdout) == {"f_powerup_mhz": 0, "f_from_bottom_mhz": 0, "f_power_cycle_mhz": 0}
    assert result.stdout.splitlines()[-1] == startup.NO_EDGE
