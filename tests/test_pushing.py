# ==========================================================================
# test_pushing.py  pushing study: choice and inputs
# ==========================================================================

import pytest

from sulvo.bench import spec
from sulvo.studies import pushing
from sulvo.studies.pushing import StudyError, choice, marked, read_values, worst_pushing

LIMITS = spec.load("adc_clock", "sky130", short_form=True)
CORNERS = LIMITS.corner_names


def figures(pushes, low=0.0, high=320.0):
    return {corner: {"pushing": push, "range_low": low, "range_high": high, "point": 200.0, "si_minus_1": -0.5}
            for corner, push in zip(CORNERS, pushes)}


def test_choice_takes_the_least_worst_case_in_either_order():
    study = {"one": figures([0.7, 1.1, 0.7, 0.6, -0.1]), "zero": figures([0.3, 0.7, 0.4, 0.3, -0.6])}
    assert choice(study, LIMITS) == "zero"
    assert choice(dict(reversed(list(study.items()))), LIMITS) == "zero"
    assert worst_pushing(study["zero"]) == pytest.approx(0.7)


def test_choice_skips_a_fraction_that_breaks_range_low_or_range_high():
    study = {"good": figures([0.7, 1.1, 0.7, 0.6, -0.1]),
             "fast": figures([0.1, 0.2, 0.1, 0.1, -0.1], low=100.5),
             "slow": figures([0.1, 0.2, 0.1, 0.1, -0.1], high=299.9)}
    assert choice(study, LIMITS) == "good"
    with pytest.raises(StudyError):
        choice({"fast": study["fast"]}, LIMITS)


def within(value, row):
    return LIMITS.row(row).holds(value)


def test_limits_just_past():
    assert within(0.5, "pushing") and not within(0.5001, "pushing") and not within(-0.5001, "pushing")
    assert within(100.0, "range_low") and not within(100.1, "range_low")
    assert within(300.0, "range_high") and not within(299.9, "range_high")
    assert marked(0.5, LIMITS.row("pushing")) == "+0.500" and marked(-0.5001, LIMITS.row("pushing")) == "**-0.500**"
    assert marked(500.1, LIMITS.row("supply_current")) == "**500.1**"


def test_study_runs_at_the_short_form_corners():
    assert CORNERS == ("tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125")
    assert pushing.fast_corners(LIMITS) == ["ff_m40", "ff_125"]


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
    assert choice({"good": good, "hungry": hungry}, LIMITS, power=True) == "good"
    assert choice({"good": good, "hungry": hungry}, LIMITS) == "hungry"
    del good["tt_27"]["idd"]
    with pytest.raises(StudyError):
        choice({"good": good, "hungry": hungry}, LIMITS, power=True)
