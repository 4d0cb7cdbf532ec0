# ==========================================================================
# test_pushing.py  pushing study: choice and inputs
# ==========================================================================

import pytest

from sulvo.studies import pushing
from sulvo.studies.pushing import CORNERS, StudyError, choice, read_values, within, worst_pushing


def figures(pushes, low=0.0, high=320.0):
    return {corner: {"pushing": push, "range_low": low, "range_high": high, "point": 200.0, "si_minus_1": -0.5}
            for corner, push in zip(CORNERS, pushes)}


def test_choice_takes_the_least_worst_case_in_either_order():
    study = {"one": figures([0.7, 1.1, 0.7, 0.6, -0.1]), "zero": figures([0.3, 0.7, 0.4, 0.3, -0.6])}
    assert choice(study) == "zero"
    assert choice(dict(reversed(list(study.items())))) == "zero"
    assert worst_pushing(study["zero"]) == pytest.approx(0.7)


def test_choice_skips_a_fraction_that_breaks_range_low_or_range_high():
    study = {"good": figures([0.7, 1.1, 0.7, 0.6, -0.1]),
             "fast": figures([0.1, 0.2, 0.1, 0.1, -0.1], low=100.5),
             "slow": figures([0.1, 0.2, 0.1, 0.1, -0.1], high=299.9)}
    assert choice(study) == "good"
    with pytest.raises(StudyError):
        choice({"fast": study["fast"]})


def test_limits_just_past():
    assert within(0.5, "pushing") and not within(0.5001, "pushing") and not within(-0.5001, "pushing")
    assert within(100.0, "range_low") and not within(100.1, "range_low")
    assert within(300.0, "range_high") and not within(299.9, "range_high")


def test_values_missing_or_garbled(tmp_path):
    with pytest.raises(StudyError, match="no such file"):
        read_values(tmp_path)
    (tmp_path / "spec").mkdir()
    path = tmp_path / "spec" / "values.csv"
    path.write_text("row,where,value,unit,netlist\npushing,tt_27,high,,layout\n")
    with pytest.raises(StudyError, match="not a number"):
        read_values(tmp_path)
    path.write_text("name,value\npushing,0.3\n")
    with pytest.raises(StudyError, match="columns"):
        read_values(tmp_path)


def test_every_variant_needs_a_run(tmp_path, capsys):
    code = pushing.main(["--kit", "sky130", "--run", f"vdd_all={tmp_path}", "--dc", str(tmp_path / "dc"),
                         "--out", str(tmp_path / "study.md"), "--commit", "0000000"])
    assert code == 2
    assert "missing" in capsys.readouterr().err
    assert not (tmp_path / "study.md").exists()


def test_choice_with_power_needs_the_supply_current():
    good = figures([0.4, 0.5, 0.4, 0.4, -0.5])
    hungry = figures([0.1, 0.2, 0.1, 0.1, -0.1])
    for corner in CORNERS:
        good[corner]["idd"] = 460.0
        hungry[corner]["idd"] = 500.1
    assert choice({"good": good, "hungry": hungry}, power=True) == "good"
    assert choice({"good": good, "hungry": hungry}) == "hungry"
    del good["tt_27"]["idd"]
    with pytest.raises(StudyError):
        choice({"good": good, "hungry": hungry}, power=True)
