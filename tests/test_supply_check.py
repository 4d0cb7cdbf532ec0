# ==========================================================================
# test_supply_check.py  second readings of pushing and supply current
# ==========================================================================

import shutil

import pytest

from sulvo import supply_check
from sulvo.supply_check import CheckError, agrees, corner_conditions, figures, sensitivity

from conftest import CASES

RUN = CASES / "supply_run"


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


def test_push_against_the_bias_block_alone(tmp_path, capsys):
    code = supply_check.main(["push", "--kit", "sky130", "--run", str(RUN), "--out", str(tmp_path / "out")])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    # the bias block alone gives a current that grows more slowly than VDD
    assert -1 < float(printed["si_minus_1"]) < 0
    assert code == (0 if printed["push_agrees"] == "1" else 1)


def test_push_without_gate_still_fails_on_errors(tmp_path, capsys):
    code = supply_check.main(["push", "--kit", "sky130", "--run", str(tmp_path / "none"), "--out",
                              str(tmp_path / "out"), "--no-gate"])
    assert code == 2
    code = supply_check.main(["push", "--kit", "sky130", "--run", str(RUN), "--out", str(tmp_path / "out"),
                              "--no-gate"])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.strip().splitlines())
    assert code == 0 and printed["push_agrees"] in ("0", "1")
