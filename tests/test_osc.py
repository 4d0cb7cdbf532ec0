# ==========================================================================
# test_osc.py  oscillation check against the hand estimate
# ==========================================================================

import pytest

from sulvo.readings.osc import OscError, printed_values, ratio_agrees

LOG = """Circuit: ring_osc
window_start = 6.000000e-08
window_stop = 1.600000e-07
const.i_d = 1.975988e-05
"""


@pytest.mark.parametrize("ratio, agrees", [
    (0.5, False), (0.5001, True), (1.0, True), (1.9999, True), (2.0, False), (0.0, False)])
def test_ratio_limits(ratio, agrees):
    assert ratio_agrees(ratio) is agrees


def test_printed_values():
    printed = printed_values(LOG)
    assert printed == {"window_start": 6e-08, "window_stop": 1.6e-07, "i_d": 1.975988e-05}


@pytest.mark.parametrize("text", [
    LOG.replace("const.i_d = 1.975988e-05\n", ""),
    LOG.replace("1.975988e-05", "nan"),
    LOG.replace("1.975988e-05", "garbled"),
    ""])
def test_missing_or_garbled_measure(text):
    with pytest.raises(OscError):
        printed_values(text)
