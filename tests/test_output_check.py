# ==========================================================================
# test_output_check.py  second readings of the datasheet's new figures
# ==========================================================================

import shutil

import numpy as np
import pytest

from sulvo.readings import output_check
from sulvo.readings.output_check import CheckError, Reading

from conftest import CASES, ROOT

BIAS = ROOT / "views" / "sky130" / "bias_block.spice"


def test_gate_devices_of_the_bias_block():
    devices = output_check.gate_devices(BIAS)
    # mvi (2 x 5.6 um by 1 um, source on sd) and mdegc (2 x 2.36 um by 2 um, source on VSS)
    assert sorted(devices) == sorted([(5.6e-6, 1e-6, False)] * 2 + [(2.36e-6, 2e-6, True)] * 2)


def test_capacitance_bounds_by_hand():
    low, high = output_check.capacitance_bounds(output_check.gate_devices(BIAS), 4.148e-9)
    cox = 3.9 * 8.854e-12 / 4.148e-9
    assert low == pytest.approx(9.44e-12 * cox) and low * 1e15 == pytest.approx(78.58, abs=0.01)
    assert high == pytest.approx(1.1 * 20.64e-12 * cox) and high * 1e15 == pytest.approx(189.00, abs=0.01)


@pytest.mark.parametrize("value, holds", [(120.0, True), (2 * 120.0, False), (120.0 / 2, False),
                                          (78.6, True), (78.5, False), (189.0, True), (189.1, False)])
def test_capacitance_reading(value, holds):
    low, high = output_check.capacitance_bounds(output_check.gate_devices(BIAS), 4.148e-9)
    assert Reading("cin_ff", value, low * 1e15, high * 1e15, "").holds() is holds


def test_no_gate_on_vctrl(tmp_path):
    path = tmp_path / "bias.spice"
    path.write_text("xm1 d g s VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(CheckError, match="no device has its gate on VCTRL"):
        output_check.gate_devices(path)
    path.write_text("xm1 d VCTRL s VSS sky130_fd_pr__nfet_01v8 w=1\n")
    with pytest.raises(CheckError, match="no w and l"):
        output_check.gate_devices(path)
    path.write_text("xm1 d VCTRL sd VSS sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(CheckError, match="no lower bound"):
        output_check.capacitance_bounds(output_check.gate_devices(path), 4e-9)


def test_one_period():
    time = np.arange(0, 400e-9, 10e-12)
    wave = 0.9 * (1 + np.sin(2 * np.pi * 200e6 * time))
    period_time, period_wave = output_check.one_period(time, wave, 0.9)
    assert period_time[0] == 0 and period_time[-1] == pytest.approx(5e-9, abs=2e-11)
    assert period_wave.max() == pytest.approx(1.8, abs=1e-3)
    with pytest.raises(CheckError, match="fewer than two"):
        output_check.one_period(time, np.full_like(time, 0.1), 0.9)


@pytest.mark.parametrize("value, holds", [(100, True), (119.9, True), (120.1, False), (80.1, True), (79.9, False),
                                          (200, False), (50, False)])
def test_within_a_fifth(value, holds):
    assert output_check.within("rise_ps", value, 100, 0.2, "").holds() is holds


def fixture_run(tmp_path, extra=""):
    shutil.copytree(CASES / "datasheet_run", tmp_path / "run")
    with open(tmp_path / "run" / "spec" / "values.csv", "a") as values:
        values.write(extra)
    return tmp_path / "run"


@pytest.mark.parametrize("point, holds", [(140, True), (137, True), (125, False), (200, False)])
def test_tune_readings_on_the_fixture(tmp_path, point, holds):
    # the fixture's tt_27 curve rises 10 MHz per 45 mV, and its idd is 2 uA/MHz
    # times f plus 20 uA against 300 uA in the power row
    kvco, current = output_check.tune_readings(fixture_run(tmp_path, f"supply_point,tt_27,{point},MHz,layout\n"), 1.8)
    assert kvco.value == pytest.approx(10 / 0.045) and kvco.holds()
    assert current.value == pytest.approx(2 * point + 20)
    assert current.holds() is holds


def test_tune_readings_need_the_power_point(tmp_path):
    with pytest.raises(CheckError, match="supply_point"):
        output_check.tune_readings(fixture_run(tmp_path), 1.8)


def test_edges_deck():
    text = output_check.edges_deck("models.lib", "tt", "out_buffer.spice", 1.8, [0.0, 2.5e-9, 5e-9], [0.9, 1.8, 0.9])
    lines = text.splitlines()
    assert lines[0].startswith("* edges.sp")
    assert "+ 2.500000e-09 1.800000" in lines
    assert "tran 1p 1.500000e-08" in lines
    assert "meas tran rise_start when v(out)=0.18 rise=1 td=5.000000e-09" in lines
    assert "meas tran fall_end when v(out)=0.18 fall=1 td=$&fall_start" in lines
