# ==========================================================================
# test_pair_bench.py  pair and mirror benches, standalone decks
# ==========================================================================

import pytest

from sulvo.bench import ngspice
from sulvo.bench.measure import printed_once

from conftest import CASES, ROOT

PRIMS = ROOT / "views" / "sky130" / "prims"
PAIR = PRIMS / "pair_nfet_abba_w2000_l150.spice"
MIRROR = PRIMS / "mirror_nfet_1x4_w4000_l4000_d2_ring.spice"
LOG = "ngspice.log"


def bench(folder, deck, netlist, kit=None, **parameters):
    """Run one bench deck as signoff would at 27 C and return its log."""
    assert netlist.is_file(), f"{netlist} is missing"
    text = ngspice.standalone((ROOT / "benches" / deck).read_text(), kit, 27, {"vdd": 1.8, **parameters},
                              [netlist])
    (folder / deck).write_text(text)
    return ngspice.run(folder, deck, LOG)


# --------------------------------------------------------------------------
# benches on the committed schematics
# --------------------------------------------------------------------------
@pytest.mark.parametrize("shift_mv", [2.0, -2.0])
def test_pair_reads_back_a_shift(tmp_path, kit, shift_mv):
    log = bench(tmp_path, "pair.sp", PAIR, kit, shift=shift_mv * 1e-3)
    vos_mv = printed_once(log, "vos_mv", tmp_path / LOG)
    assert vos_mv == pytest.approx(shift_mv, abs=0.2)
    assert 1 <= printed_once(log, "search_steps", tmp_path / LOG) <= 8


def test_mirror_ratio(tmp_path, kit):
    log = bench(tmp_path, "mirror.sp", MIRROR, kit)
    ratio = printed_once(log, "ratio", tmp_path / LOG)
    assert ratio == pytest.approx(4, rel=0.01)
    assert printed_once(log, "ratio_error_pct", tmp_path / LOG) == pytest.approx((ratio / 4 - 1) * 100, abs=1e-6)


# --------------------------------------------------------------------------
# offset search on behavioural pairs
# --------------------------------------------------------------------------
def test_search_finds_a_large_offset(tmp_path):
    # tanh pair whose A side acts 30 mV high, well off the linear range
    log = bench(tmp_path, "pair.sp", CASES / "pair_behavioural_offset.spice")
    assert printed_once(log, "vos_mv", tmp_path / LOG) == pytest.approx(30, abs=0.01)


@pytest.mark.parametrize("case, steps", [("stuck", 1), ("cusp", 8)])
def test_unbalanced_pair_fails_the_run(tmp_path, case, steps):
    # stuck drains stop the search at once, the cusp runs out of steps
    with pytest.raises(ngspice.NgspiceError, match="exit code 1"):
        bench(tmp_path, "pair.sp", CASES / f"pair_behavioural_{case}.spice")
    log = (tmp_path / LOG).read_text()
    assert f"drains still apart after {steps} of 8 steps" in log
    assert "vos_mv" not in log


# --------------------------------------------------------------------------
# standalone deck
# --------------------------------------------------------------------------
DECK = "* title  one line\n.param shift = 0\n.param other = 1\nv1 a 0 {shift}\n.end\n"


def test_standalone_setup_below_the_title(kit):
    text = ngspice.standalone(DECK, kit, 27, {"vdd": 1.8, "shift": 2e-3}, ["cell.spice"])
    assert text.splitlines() == [
        "* title  one line",
        f'.lib "{kit.model_library()}" tt',
        '.include "cell.spice"',
        ".temp 27",
        ".param vdd = 1.8",
        ".param shift = 0.002",
        ".param other = 1",
        "v1 a 0 {shift}",
        ".end"]


def test_standalone_without_models():
    text = ngspice.standalone(DECK, parameters={"SHIFT": "-2m"})
    assert text.splitlines()[:3] == ["* title  one line", ".param SHIFT = -2m", ".param other = 1"]


def test_standalone_refuses_a_shared_param_line():
    with pytest.raises(ngspice.NgspiceError, match="cannot override one parameter"):
        ngspice.standalone("* title\n.param other = 1 shift = 0\n.end\n", parameters={"shift": 1})


def test_standalone_without_a_library(kit, monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="model library .* not found"):
        ngspice.standalone(DECK, kit)
