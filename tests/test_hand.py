# ==========================================================================
# test_hand.py  hand estimate of the ring frequency
# ==========================================================================

from types import SimpleNamespace

import pytest

from sulvo.studies import hand

# 13-stage case of the VCO paper, section III.A
STAGES = 13
WN, WP, L = 250e-9, 500e-9, 100e-9
TOX = 2.33e-9
VDD = 1.2
F0 = 2e9


def test_paper_oxide_capacitance():
    cox = hand.oxide_capacitance(3.9, TOX)
    assert cox * 1e3 == pytest.approx(14.82, rel=0.01)  # fF/um2


def test_paper_total_capacitance():
    c_tot = hand.total_capacitance(hand.oxide_capacitance(3.9, TOX), WP, L, WN, L)
    assert c_tot * 1e15 == pytest.approx(2.78, rel=0.01)


def test_paper_current():
    c_tot = hand.total_capacitance(hand.oxide_capacitance(3.9, TOX), WP, L, WN, L)
    assert hand.current_for(F0, STAGES, c_tot, VDD) * 1e6 == pytest.approx(86.7, rel=0.01)


def test_frequency_inverts_current():
    c_tot = 2.78e-15
    i_d = hand.current_for(F0, STAGES, c_tot, VDD)
    assert hand.frequency(i_d, STAGES, c_tot, VDD) == pytest.approx(F0, rel=1e-12)
    assert hand.charge_time(c_tot, VDD, i_d) == pytest.approx(1 / (STAGES * F0), rel=1e-12)


def test_kit_oxide_capacitance(kit):
    paper = SimpleNamespace(models={"eps_ox": 3.9, "tox_nm": 2.33})
    assert hand.kit_oxide_capacitance(paper) == pytest.approx(hand.oxide_capacitance(3.9, TOX))
    assert hand.kit_oxide_capacitance(kit) * 1e3 == pytest.approx(8.33, rel=0.01)
