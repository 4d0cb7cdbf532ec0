# ==========================================================================
# test_output_bench.py  figures of the output testbench
# ==========================================================================

import os
import subprocess
import sys

import numpy as np
import pytest

from sulvo.bench import output
from sulvo.bench.output import OutputError

from conftest import ROOT

VDD     = 1.8
PERIOD  = 5e-9
STEP_NS = 5e-12


def clock(time, periods, duty, rise, fall, delay=0.5e-9):
    """A trapezoid clock whose 10 to 90 % edges take rise and fall, one period after another."""
    full_rise, full_fall = rise / 0.8, fall / 0.8
    points, values, start = [0.0], [0.0], delay
    while start < time[-1]:
        period = periods[0] if periods else PERIOD
        periods = periods[1:]
        # the VDD/2 crossings sit at start and start + duty * period
        high = start + duty * period
        points += [start - full_rise / 2, start + full_rise / 2, high - full_fall / 2, high + full_fall / 2]
        values += [0.0, VDD, VDD, 0.0]
        start += period
    return np.interp(time, points, values)


def waves(duty=0.5, rise=200e-12, fall=150e-12, periods=(5.2e-9, 5.1e-9, 5.03e-9), capacitance=30e-15,
          step=0.020, vdd_wobble=0.0, sign=1.0):
    time = np.arange(0, output.STOP + STEP_NS / 2, STEP_NS)
    out = clock(time, list(periods), duty, rise, fall)
    vctrl = 1.14 + np.interp(time, [0, output.STEP_AT, output.STEP_AT + output.RAMP, 1], [0, 0, step, step])
    slope = np.where((time > output.STEP_AT) & (time < output.STEP_AT + output.RAMP), step / output.RAMP, 0.0)
    ripple = 2e-6 * np.sin(2 * np.pi * time / PERIOD)
    into_pin = capacitance * slope + ripple
    vdd = VDD + vdd_wobble * np.sin(2 * np.pi * time / 50e-9)
    return time, {"v(out)": out, "v(vctrl)": vctrl, "v(vdd)": vdd, "i(vstep)": -sign * into_pin}


def write_run(folder, time, signals, high=2.5, low=2.5):
    header = " ".join(f"time {name}" for name in signals)
    table = np.column_stack([column for value in signals.values() for column in (time, value)])
    np.savetxt(folder / output.WAVES, table, fmt="%.10e", header=header, comments="")
    (folder / output.LOG).write_text(f"output_meas_high_ns = {high}\noutput_meas_low_ns = {low}\n")
    return folder


@pytest.fixture(scope="module")
def good_figures(tmp_path_factory):
    folder = write_run(tmp_path_factory.mktemp("output"), *waves())
    return output.output_figures(folder)


def test_good_run(good_figures):
    figures = good_figures
    assert figures["f_point_mhz"] == pytest.approx(200, rel=1e-4)
    assert figures["vctrl_v"] == pytest.approx(1.14)
    assert figures["duty_pct"] == pytest.approx(50, abs=0.01)
    assert figures["duty_meas_pct"] == pytest.approx(50)
    assert figures["rise_ps"] == pytest.approx(200, rel=1e-3)
    assert figures["fall_ps"] == pytest.approx(150, rel=1e-3)
    assert figures["first_edge_ns"] == pytest.approx(0.5, abs=1e-3)
    # periods of 5.2 and 5.1 ns miss 5 ns by more than 1 %, 5.03 ns does not
    assert figures["settle_ns"] == pytest.approx(0.5 + 5.2 + 5.1, abs=1e-3)
    assert figures["cin_ff"] == pytest.approx(30, rel=0.01)


def test_duty_and_edges_keep_their_sense(tmp_path):
    time, signals = waves(duty=0.3, rise=120e-12, fall=240e-12)
    figures = output.output_figures(write_run(tmp_path, time, signals, high=1.5, low=3.5))
    assert figures["duty_pct"] == pytest.approx(30, abs=0.01)
    assert figures["rise_ps"] == pytest.approx(120, rel=1e-3)
    assert figures["fall_ps"] == pytest.approx(240, rel=1e-3)


def test_settled_from_the_first_edge(tmp_path):
    figures = output.output_figures(write_run(tmp_path, *waves(periods=(5.04e-9,))))
    assert figures["settle_ns"] == pytest.approx(figures["first_edge_ns"])


@pytest.mark.parametrize("high, low, reason", [
    (2.6, 2.4, "from the deck's measures, more than 1 points apart"),
    (2.45, 2.45, "period"),
    (0, 5, "high time"),
])
def test_measures_disagree(tmp_path, high, low, reason):
    with pytest.raises(OutputError, match=reason):
        output.output_figures(write_run(tmp_path, *waves(), high=high, low=low))


def test_measures_just_inside(tmp_path):
    figures = output.output_figures(write_run(tmp_path, *waves(), high=2.548, low=2.452))
    assert figures["duty_meas_pct"] == pytest.approx(50.96)


@pytest.mark.parametrize("change, reason", [
    ({"sign": -1.0}, "capacitance is not positive"),
    ({"step": 0.010}, "steps by 10 mV"),
    ({"step": 0.0203}, "steps by"),
    ({"vdd_wobble": 0.001}, "VDD moves"),
    ({"periods": (5.2e-9,) * 30}, "settles within 1 %"),
    ({"periods": (1e-6,)}, "whole periods"),
])
def test_bad_waves(tmp_path, change, reason):
    with pytest.raises(OutputError, match=reason):
        output.output_figures(write_run(tmp_path, *waves(**change)))


def test_step_just_inside(tmp_path):
    figures = output.output_figures(write_run(tmp_path, *waves(step=0.0201)))
    assert figures["cin_ff"] == pytest.approx(30, rel=0.01)


def test_missing_inputs(tmp_path):
    time, signals = waves()
    folder = write_run(tmp_path, time, signals)
    (folder / output.LOG).write_text("output_meas_high_ns = 2.5\n")
    with pytest.raises(OutputError, match="no line output_meas_low_ns"):
        output.output_figures(folder)
    (folder / output.LOG).unlink()
    with pytest.raises(OutputError, match="run.log: no such file"):
        output.output_figures(folder)
    signals.pop("i(vstep)")
    write_run(folder, time, signals)
    with pytest.raises(OutputError, match="no column i\\(vstep\\)"):
        output.output_figures(folder)
    (folder / output.WAVES).write_text("time v(out)\n0 garbled\n")
    with pytest.raises(OutputError, match="not a row of numbers"):
        output.output_figures(folder)
    (folder / output.WAVES).unlink()
    with pytest.raises(OutputError, match="no such file"):
        output.output_figures(folder)


def test_short_waves(tmp_path):
    time, signals = waves()
    keep = time <= 300e-9
    with pytest.raises(OutputError, match="not 0 to"):
        output.output_figures(write_run(tmp_path, time[keep], {name: value[keep] for name, value in signals.items()}))


# --------------------------------------------------------------------------
# pieces
# --------------------------------------------------------------------------
def test_crossings_in_both_directions():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 1.0, 0.0, 1.0, 0.0])
    assert list(output.crossings(time, value, 0.25, True)) == [0.25, 2.25]
    assert list(output.crossings(time, value, 0.25, False)) == [1.75, 3.75]
    with pytest.raises(OutputError):
        output.crossings(time[::-1], value, 0.5)
    with pytest.raises(OutputError):
        output.crossings(time, value[:-1], 0.5)


def test_duty_needs_one_fall_per_period():
    rising = np.arange(0, 10) * 1.0
    with pytest.raises(OutputError, match="2 falling crossings"):
        output.duty_cycle(rising, np.array([0.3, 0.5, 1.5, 2.5, 3.5, 4.5, 5.5, 6.5, 7.5, 8.5]), (0, 9))
    assert output.duty_cycle(rising, rising + 0.25, (0, 9)) == pytest.approx(0.25)
    assert output.duty_cycle(rising, rising + 0.75, (0, 9)) == pytest.approx(0.75)


def test_command_line(tmp_path):
    write_run(tmp_path, *waves())
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, "-m", "sulvo.bench.output"], cwd=ROOT, capture_output=True, text=True,
                            env={**environment, "SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == list(output.output_figures(tmp_path))
    result = subprocess.run([sys.executable, "-m", "sulvo.bench.output"], cwd=ROOT, capture_output=True, text=True,
                            env=environment)
    assert result.returncode == 1 and result.stdout == ""
    assert result.stderr.startswith("output: SIGNOFF_DIR is not set")
