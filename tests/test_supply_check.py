# ==========================================================================
# test_supply_check.py  second readings of the supply steps and supply current
# ==========================================================================

import math
import shutil

import pytest

from sulvo.readings import supply_check
from sulvo.readings.supply_check import (CheckError, agrees, corner_conditions, figures, push_agreement, sensitivity,
                                supply_deck, supply_runs)

from conftest import CASES, fitted_fixture

RUN = CASES / "supply_run"
VDD = 1.8


# --------------------------------------------------------------------------
# sensitivity and agreement
# --------------------------------------------------------------------------
def test_sensitivity_in_any_order():
    runs = [(1.71, 95e-6), (1.8, 100e-6), (1.89, 106e-6)]
    expected = (106e-6 - 95e-6) / 100e-6 / (0.18 / 1.8)
    assert sensitivity(*runs) == pytest.approx(expected)
    assert sensitivity(*runs[::-1]) == pytest.approx(expected)
    assert sensitivity((1.71, 105e-6), (1.8, 100e-6), (1.89, 96e-6)) < 0


@pytest.mark.parametrize("runs", [
    [(1.71, 95e-6), (1.8, 0.0), (1.89, 106e-6)],
    [(1.8, 95e-6), (1.8, 100e-6), (1.89, 106e-6)],
])
def test_sensitivity_needs_steps_about_a_current(runs):
    with pytest.raises(CheckError):
        sensitivity(*runs)


@pytest.mark.parametrize("measured, second, expected", [
    (0.4, 0.4, True), (0.4, 0.2, True), (0.2, 0.4, True), (0.401, 0.2, False), (0.2, 0.401, False),
    (-0.3, -0.5, True), (0.3, -0.3, False), (-0.3, 0.3, False), (0.0, 0.3, False), (0.3, 0.0, False),
])
def test_agreement_within_a_factor_of_two_and_the_sign(measured, second, expected):
    assert agrees(measured, second) is expected


# --------------------------------------------------------------------------
# inputs
# --------------------------------------------------------------------------
def test_corner_names():
    assert corner_conditions("tt_27") == ("tt", 27.0)
    assert corner_conditions("ss_m40") == ("ss", -40.0)
    for name in ("nokit_27", "tt", "ff_hot"):
        with pytest.raises(CheckError):
            corner_conditions(name)


def test_figures_read_once(tmp_path):
    assert figures(RUN, "push", "tt_27", ("pushing", "vctrl_v"))["pushing"] == pytest.approx(0.108595)
    with pytest.raises(CheckError, match="no such file"):
        figures(tmp_path, "push", "tt_27", ("pushing",))
    folder = tmp_path / "spec" / "push" / "tt_27"
    folder.mkdir(parents=True)
    for text in ("pushing = high\n", "pushing = 0.7\npushing = 0.7\n", "vctrl_v = 0.85\n"):
        (folder / "post.log").write_text(text)
        with pytest.raises(CheckError):
            figures(tmp_path, "push", "tt_27", ("pushing",))


def test_missing_run_exits_two(tmp_path, capsys):
    code = supply_check.main(["power", "--kit", "sky130", "--run", str(tmp_path / "none"),
                              "--out", str(tmp_path / "out")])
    assert code == 2
    assert len(capsys.readouterr().err.strip().splitlines()) == 1


# --------------------------------------------------------------------------
# both checks on the kept figures, with ngspice
# --------------------------------------------------------------------------
def test_power_by_hand_agrees(tmp_path, capsys):
    run = tmp_path / "run"
    shutil.copytree(RUN, run)
    code = supply_check.main(["power", "--kit", "sky130", "--run", str(run), "--out", str(tmp_path / "out")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert code == 0 and printed["power_agrees"] == "1"
    parts = sum(float(printed[name]) for name in ("bias_ua", "ring_ua", "buffer_ua"))
    assert float(printed["idd_hand_ua"]) == pytest.approx(parts, rel=1e-4)


# --------------------------------------------------------------------------
# plain transients of the supply steps
# --------------------------------------------------------------------------
def test_supply_deck_steps_vdd_at_one_vctrl():
    text = supply_deck("models.lib", "tt", 27, ["VDD", "VSS", "VSUB", "VCTRL", "OUT"], 1.14061,
                       [("low", 1.71), ("nominal", 1.8), ("high", 1.89)])
    assert "vctrl   vctrl   0   1.14061\n" in text
    assert "xdut    vdd 0 0 vctrl out  adc_clock\n" in text
    for name, supply in (("low", 1.71), ("nominal", 1.8), ("high", 1.89)):
        assert (f"alter vdd dc = {supply:g}\ntran 1e-11 1.6e-07 0 1e-11\n"
                f"meas tran periods_{name} trig v(out) val={supply / 2:g} td=6e-08 rise=1 "
                f"targ v(out) val={supply / 2:g} td=6e-08 rise=16\n") in text


def test_supply_deck_follows_the_port_order():
    text = supply_deck("models.lib", "tt", 27, ["OUT", "VCTRL", "VSUB", "VSS", "VDD"], 1.1, [("nominal", 1.8)])
    assert "xdut    out vctrl 0 0 vdd  adc_clock\n" in text
    with pytest.raises(CheckError, match="expected VDD VSS VSUB VCTRL OUT"):
        supply_deck("models.lib", "tt", 27, ["VDD", "VSS", "VCTRL", "OUT"], 1.1, [("nominal", 1.8)])


# the behavioural ring of the bench tests, with its pushing of 0.3
RING = fitted_fixture()
VCTRL = 1.14


def ring_f(vdd):
    f = RING["fixture_limit"] * math.tanh(RING["fixture_gain"] * (VCTRL - RING["fixture_offset"])
                                          / RING["fixture_limit"])
    return f * (1 + RING["fixture_pushing"] * (vdd / VDD - 1))


@pytest.fixture(scope="module")
def ring_netlist(tmp_path_factory):
    netlist = tmp_path_factory.mktemp("ring") / "ring.spice"
    parameters = "".join(f".param {name} = {value:.12g}\n" for name, value in RING.items())
    netlist.write_text(parameters + (CASES / "vco_behavioural.spice").read_text())
    return netlist


@pytest.fixture(scope="module")
def ring_plain(ring_netlist):
    return supply_runs(None, "tt_27", VDD, ring_netlist, VCTRL, ring_netlist.parent / "runs")


def bench_figures(low, nominal, high):
    return {"f_supply_low_mhz": low / 1e6, "f_point_mhz": nominal / 1e6, "f_supply_high_mhz": high / 1e6}


STEPS = (0.95 * VDD, VDD, 1.05 * VDD)


def test_plain_runs_of_the_ring(ring_plain):
    assert list(ring_plain) == ["low", "nominal", "high"]
    for name, supply in zip(ring_plain, STEPS):
        assert ring_plain[name] == pytest.approx(ring_f(supply), rel=1e-4)


@pytest.mark.parametrize("scales, agree", [
    ((1, 1, 1), True), ((1.00099, 1, 1), True), ((1, 1, 0.99901), True), ((1, 1.00099, 1), True),
    ((1.00101, 1, 1), False), ((1, 1, 0.99899), False), ((1, 0.99899, 1), False)])
def test_push_steps_within_a_thousandth(ring_plain, scales, agree):
    measured = bench_figures(*(scale * ring_plain[name] for scale, name in zip(scales, ring_plain)))
    assert push_agreement(measured, ring_plain)["push_agrees"] == int(agree)


@pytest.mark.parametrize("case", ["swapped", "doubled"])
def test_push_steps_swapped_or_doubled(ring_plain, case):
    low, nominal, high = (ring_f(supply) for supply in STEPS)
    if case == "swapped":
        low, high = high, low
    else:
        low, nominal, high = 2 * low, 2 * nominal, 2 * high
    assert push_agreement(bench_figures(low, nominal, high), ring_plain)["push_agrees"] == 0


def test_plain_runs_refuse_bad_input(ring_netlist, tmp_path):
    with pytest.raises(CheckError, match="absent.spice: no such file"):
        supply_runs(None, "tt_27", VDD, tmp_path / "absent.spice", VCTRL, tmp_path / "runs")
    with pytest.raises(CheckError, match="not found"):
        supply_runs(tmp_path / "absent.lib", "tt_27", VDD, ring_netlist, VCTRL, tmp_path / "runs")
    stopped = tmp_path / "stopped.spice"
    stopped.write_text(ring_netlist.read_text().replace(f".param fixture_gain = {RING['fixture_gain']:.12g}",
                                                        ".param fixture_gain = 0"))
    with pytest.raises(CheckError, match="periods_low"):
        supply_runs(None, "tt_27", VDD, stopped, VCTRL, tmp_path / "runs")


@pytest.fixture
def push_run(tmp_path):
    folder = tmp_path / "run" / "spec" / "push" / "tt_27"
    folder.mkdir(parents=True)
    return tmp_path, folder


def push_main(tmp_path, folder, netlist, low, nominal, high):
    (folder / "post.log").write_text(f"f_point_mhz = {nominal / 1e6:.9g}\nvctrl_v = {VCTRL}\npushing = 0.3\n"
                                     f"f_supply_low_mhz = {low / 1e6:.9g}\nf_supply_high_mhz = {high / 1e6:.9g}\n")
    return supply_check.main(["push", "--kit", "sky130", "--run", str(tmp_path / "run"), "--netlist", str(netlist),
                              "--out", str(tmp_path / "out")])


def test_push_command(push_run, ring_netlist, capsys):
    code = push_main(*push_run, ring_netlist, *(ring_f(supply) for supply in STEPS))
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert code == 0 and printed["push_agrees"] == "1"
    assert float(printed["f_supply_high_plain_mhz"]) == pytest.approx(ring_f(STEPS[2]) / 1e6, rel=1e-4)


def test_push_command_needs_its_netlist_and_figures(push_run, ring_netlist, capsys):
    tmp_path, folder = push_run
    (folder / "post.log").write_text("f_point_mhz = 200.008\nvctrl_v = 1.14\npushing = 0.108\n")
    arguments = ["push", "--kit", "sky130", "--run", str(tmp_path / "run"), "--out", str(tmp_path / "out")]
    assert supply_check.main(arguments + ["--netlist", str(ring_netlist)]) == 2
    assert "no line f_supply_low_mhz" in capsys.readouterr().err
    assert push_main(tmp_path, folder, tmp_path / "absent.spice", 1e8, 1e8, 1e8) == 2
    assert "absent.spice: no such file" in capsys.readouterr().err
    (folder / "post.log").write_text("f_point_mhz = 200\nvctrl_v = 1.14\nf_supply_low_mhz = 199\n"
                                     "f_supply_high_mhz = 201\n")
    assert supply_check.main(arguments) == 2
    assert "push needs --netlist" in capsys.readouterr().err
