# ==========================================================================
# test_edges.py  pushing terms of one stage's edges and their document
# ==========================================================================

import math

import numpy as np
import pytest

from sulvo.studies import edges, edges_doc
from sulvo.studies.edges import (EDGES, TERMS, EdgeError, channel, channel_vector, edge_table, probe_of,
                                 probed_netlist, pushing_of, saved_vectors, terms)
from sulvo.studies.edges_doc import DocumentError, checked, figures, next_number, push_values, written
from sulvo.studies.mismatch import parse_devices

from conftest import CASES

BLOCK = CASES / "edges_block.spice"


def probe(stage=6):
    return probe_of(parse_devices(BLOCK.read_text()), stage)


# --------------------------------------------------------------------------
# probed stage and deck
# --------------------------------------------------------------------------
def test_probe_finds_the_four_devices_of_a_stage_in_either_terminal_order():
    found = probe()
    assert [device.name for device in found.pcs] == ["X1", "X2"]
    assert [device.name for device in found.mp] == ["X3"]
    assert [device.name for device in found.mn] == ["X4"]
    assert [device.name for device in found.ncs] == ["X5", "X6"]
    assert (found.input, found.output) == ("xring_n5", "xring_n6")


def test_probe_refuses_a_stage_that_drives_the_buffer():
    with pytest.raises(EdgeError, match="output buffer"):
        probe(5)


def test_probe_refuses_a_missing_stage_and_stage_zero():
    with pytest.raises(EdgeError, match="no pfet"):
        probe(7)
    with pytest.raises(EdgeError, match="stage before it"):
        probe(0)


def test_replicas_hold_their_drains_at_half_vdd_on_the_bias_buses():
    text = probed_netlist(BLOCK.read_text(), probe())
    lines = text.splitlines()
    replicas = [line for line in lines if line.startswith("Xedges_rep")]
    assert len(replicas) == 4
    assert replicas[0].split()[1:5] == ["edges_rep_p", "vbp", "VDD", "VDD"]
    assert replicas[1].split()[1:5] == ["VDD", "vbp", "edges_rep_p", "VDD"]
    assert replicas[3].split()[1:5] == ["VSS", "vbn", "edges_rep_n", "VSS"]
    assert "Eedges_rep_p edges_rep_p VSS VDD VSS 0.5" in lines
    assert lines.index("Eedges_rep_n edges_rep_n VSS VDD VSS 0.5") < lines.index(".ends adc_clock")


def test_a_netlist_that_already_holds_replicas_is_refused():
    text = BLOCK.read_text().replace("C1 xring_n6", "Xedges_rep0 xring_n6 VSS VSS VSS sky130_fd_pr__nfet_01v8 "
                                                   "w=1 l=1\nC1 xring_n6")
    with pytest.raises(EdgeError, match="already holds"):
        probed_netlist(text, probe())


def test_saved_vectors_name_the_channel_currents_inside_xdut():
    vectors = saved_vectors(probe())
    assert vectors[:3] == ["v(out)", "v(vctrl)", "v(vdd)"]
    assert "@m.xdut.x3.msky130_fd_pr__pfet_01v8[id]" in vectors
    assert "@m.xdut.xedges_rep2.msky130_fd_pr__nfet_01v8[id]" in vectors
    assert channel_vector(probe().pcs[0]) == "@m.xdut.x1.msky130_fd_pr__pfet_01v8_lvt[id]"


def test_deck_steps_vdd_by_five_percent_each_way_with_vctrl_held():
    text = edges.deck("header.spice", BLOCK.read_text(), probe(), 1.0, 1.8, "* point\n", "tt_27")
    assert "alter vdd dc = 1.71" in text and "alter vdd dc = 1.8" in text and "alter vdd dc = 1.89" in text
    assert text.count("alter vctrl dc = 1") == 3
    assert text.count("wrdata vdd_") == 3


# --------------------------------------------------------------------------
# currents and edges
# --------------------------------------------------------------------------
def test_channel_current_takes_its_sense_from_the_drop():
    device = probe().mp[0]
    signals = {"a": np.array([1.0, 0.2]), "b": np.array([0.5, 0.7]), channel_vector(device): np.array([2.0, 3.0])}
    assert list(channel(signals, [device], "a", "b")) == [2.0, -3.0]


def test_channel_current_without_its_column_fails():
    with pytest.raises(EdgeError, match="no column"):
        channel({"a": np.zeros(2), "b": np.zeros(2)}, probe().mp, "a", "b")


def synthetic(stage=None, i_source=20e-6, i_on=60e-6, i_off=5e-6, replica=40e-6, vdd=1.8, period=2e-9):
    """A stage whose input and output swap every half period by straight ramps.

    The input switches at 0.1 ns into each half period and the output crosses
    VDD/2 0.2 ns later; every current is constant, so each charge is a
    current times 0.2 ns.
    """
    found = stage or probe()
    time = np.linspace(0, 4 * period, 8001)
    phase = (time % period) / period
    half = period / 2

    def wave(delay):
        t = time % half
        up = np.clip((t - delay) / 0.2e-9 + 0.5, 0, 1) * vdd
        rising = phase >= 0.5
        return np.where(rising, up, vdd - up)

    signals = {"v(vdd)": np.full_like(time, vdd), f"v(xdut.{found.input})": vdd - wave(0.1e-9),
               f"v(xdut.{found.output})": wave(0.3e-9), f"v(xdut.{found.psource})": np.full_like(time, vdd - 0.1),
               f"v(xdut.{found.nsource})": np.full_like(time, 0.1)}
    for devices, value in ((found.pcs, i_source), (found.ncs, i_source), (found.mp, i_on), (found.mn, i_off)):
        for device in devices:
            signals[channel_vector(device)] = np.full_like(time, value / len(devices))
    for index, device in enumerate([*found.pcs, *found.ncs]):
        name = f"@m.xdut.xedges_rep{index}.m{device.model.lower()}[id]"
        signals[name] = np.full_like(time, replica / 2)
    return time, signals


def test_edge_table_reads_the_charges_of_both_edges():
    time, signals = synthetic()
    table = edge_table(time, signals, probe(), 0.5e-9, 7.5e-9)
    rise = table["rise"]
    assert rise["delay"] == pytest.approx(0.2e-9, rel=1e-3)
    assert rise["q_cs"] == pytest.approx(20e-6 * 0.2e-9, rel=1e-3)
    assert rise["q_st"] == pytest.approx(40e-6 * 0.2e-9, rel=1e-3)
    assert rise["q_cb"] == pytest.approx(5e-6 * 0.2e-9, rel=1e-3)
    assert rise["swing"] == pytest.approx(0.9, rel=1e-3)
    assert rise["i_dc"] == pytest.approx(40e-6)
    assert rise["shape"] == pytest.approx(0.5, rel=1e-3)
    # on the fall, Mn turns on and Mp is the crowbar
    assert table["fall"]["q_st"] == pytest.approx((5e-6 - 20e-6) * 0.2e-9, rel=1e-3)
    assert table["fall"]["q_cb"] == pytest.approx(60e-6 * 0.2e-9, rel=1e-3)


def test_edge_table_with_too_few_edges_fails():
    time, signals = synthetic()
    with pytest.raises(EdgeError, match="fewer than"):
        edge_table(time, signals, probe(), 0.5e-9, 1.5e-9)


def row(**changes):
    base = dict(delay=100e-12, q_cs=4e-15, q_st=6e-15, q_cb=1e-15, q_node=9e-15, swing=0.9, capacitance=10e-15,
                i_dc=40e-6, shape=1.0)
    base.update(changes)
    return base


def table(**changes):
    return {edge: row(**changes) for edge in EDGES}


def test_terms_of_a_swing_that_follows_vdd():
    found = terms(table(swing=0.9 * 0.95), table(), table(swing=0.9 * 1.05))
    # each edge holds half the delay: -0.5 * C dV / Q_cs * 1.0 = -0.5 * 9 / 4
    assert found["rise"]["swing"] == pytest.approx(-0.5 * 9 / 4)
    assert all(found[edge][term] == 0 for edge in EDGES for term in TERMS if term != "swing")


def test_terms_of_a_current_and_of_a_crowbar_in_either_order_of_the_runs():
    found = terms(table(i_dc=38e-6, q_cb=1.1e-15), table(), table(i_dc=42e-6, q_cb=0.9e-15))
    assert found["fall"]["current"] == pytest.approx(0.5 * 1.0)
    assert found["fall"]["crowbar"] == pytest.approx(-0.5 * (-0.2e-15 / 0.1) / 4e-15)
    reverse = terms(table(i_dc=42e-6, q_cb=0.9e-15), table(), table(i_dc=38e-6, q_cb=1.1e-15))
    assert reverse["fall"]["current"] == pytest.approx(-0.5)
    assert reverse["fall"]["crowbar"] == pytest.approx(-found["fall"]["crowbar"])


def test_terms_weigh_the_edges_by_their_delay():
    low, nominal, high = table(), table(), table()
    nominal["rise"]["delay"] = 300e-12
    low["rise"]["i_dc"], high["rise"]["i_dc"] = 38e-6, 42e-6
    assert terms(low, nominal, high)["rise"]["current"] == pytest.approx(0.75)


def test_pushing_of_the_three_runs():
    assert pushing_of(190e6, 200e6, 210e6) == pytest.approx(1.0)
    assert pushing_of(210e6, 200e6, 190e6) == pytest.approx(-1.0)
    with pytest.raises(EdgeError):
        pushing_of(1, 0, 1)


# --------------------------------------------------------------------------
# document
# --------------------------------------------------------------------------
NEEDED = ["pushing", "terms_sum", "residual", "f_nominal_mhz", "vctrl_v", "stage",
          *(f"term_{term}" for term in TERMS),
          *(f"{edge}_{key}" for edge in EDGES for key in ("delay_ps", "q_cs_fc", "q_st_fc", "q_cb_fc",
                                                         "capacitance_ff", "swing_v", "i_dc_ua", "shape")),
          *(f"{edge}_term_{term}" for edge in EDGES for term in TERMS)]


def edges_run(tmp_path, corner="tt_27", **values):
    folder = tmp_path / "edges" / "spec" / "edges" / corner
    folder.mkdir(parents=True)
    found = {name: 0.1 for name in NEEDED}
    found.update(pushing=-0.3, terms_sum=-0.31, residual=0.01, stage=6)
    found.update(values)
    (folder / "command.log").write_text("".join(f"{name} = {value}\n" for name, value in found.items()))
    return tmp_path / "edges"


def test_figures_are_read_and_a_missing_one_fails(tmp_path):
    run = edges_run(tmp_path)
    assert figures(run, "tt_27")["pushing"] == -0.3
    log = run / "spec" / "edges" / "tt_27" / "command.log"
    log.write_text(log.read_text().replace("term_swing = 0.1\n", ""))
    with pytest.raises(DocumentError, match="no figure term_swing"):
        figures(run, "tt_27")


def test_figures_garbled_or_absent_fail(tmp_path):
    run = edges_run(tmp_path, pushing="nan")
    with pytest.raises(DocumentError):
        figures(run, "tt_27")
    with pytest.raises(DocumentError, match="no such file"):
        figures(run, "ff_125")


def test_residual_just_inside_and_just_past_its_bound():
    bench = {"tt_27": -0.3}
    assert checked("tt_27", {"residual": 0.249, "terms_sum": -0.549, "pushing": -0.3}, bench)
    with pytest.raises(DocumentError, match="apart"):
        checked("tt_27", {"residual": -0.251, "terms_sum": -0.049, "pushing": -0.3}, bench)


def test_push_bench_agreement_just_inside_and_just_past_its_bound():
    found = {"residual": 0.0, "terms_sum": -0.3, "pushing": -0.3}
    assert checked("tt_27", found, {"tt_27": -0.349})
    with pytest.raises(DocumentError, match="push bench"):
        checked("tt_27", found, {"tt_27": -0.249})
    with pytest.raises(DocumentError, match="no pushing"):
        checked("tt_27", found, {"ff_125": -0.3})


def test_push_values_read_the_row_and_refuse_a_garbled_file(tmp_path):
    (tmp_path / "spec").mkdir()
    path = tmp_path / "spec" / "values.csv"
    path.write_text("row,where,value,unit,netlist\npushing,tt_27,-0.32,,layout\nrange_high,tt_27,400,MHz,layout\n")
    assert push_values(tmp_path) == {"tt_27": -0.32}
    path.write_text("corner,value\ntt_27,-0.32\n")
    with pytest.raises(DocumentError, match="garbled"):
        push_values(tmp_path)
    path.write_text("row,where,value,unit,netlist\npushing,tt_27,high,,layout\n")
    with pytest.raises(DocumentError, match="garbled"):
        push_values(tmp_path)
    path.unlink()
    with pytest.raises(DocumentError, match="no such file"):
        push_values(tmp_path)


def test_section_replaces_its_markers_or_is_appended():
    lines = [edges_doc.BEGIN, "new", edges_doc.END]
    assert written("# study\n\n## 5. Runs\n", lines).endswith(f"{edges_doc.BEGIN}\nnew\n{edges_doc.END}\n")
    old = f"# study\n{edges_doc.BEGIN}\nold\n{edges_doc.END}\ntail\n"
    assert written(old, lines) == f"# study\n{edges_doc.BEGIN}\nnew\n{edges_doc.END}\ntail\n"
    with pytest.raises(DocumentError):
        written(old + edges_doc.BEGIN + "\n", lines)
    assert next_number("## 1. Design\n## 5. Runs\n" + old) == 6


def test_section_names_the_two_terms_that_move_most(tmp_path):
    rows = []
    for corner, stored in (("ss_m40", 1.5), ("ff_125", -1.0)):
        found = {name: 0.1 for name in NEEDED}
        found.update(term_stored=stored, term_crowbar=-0.2 if corner == "ss_m40" else -0.9, stage=6)
        rows.append((corner, found))
    text = "\n".join(edges_doc.section(rows, {"ss_m40": 0.1, "ff_125": 0.1}, "make pushing-terms", "abc1234", 6))
    assert "charge stored on the starving node (2.50) and the crowbar (device turning off) (0.70)" in text


def test_figures_print_only_when_all_are_finite(capsys):
    from sulvo.studies.mismatch import print_figures
    print_figures([("a", 1.0), ("b", 2.5)], EdgeError)
    assert capsys.readouterr().out == "a = 1\nb = 2.5\n"
    with pytest.raises(EdgeError, match="b is nan"):
        print_figures([("a", 1.0), ("b", math.nan)], EdgeError)
    assert capsys.readouterr().out == ""


def test_deck_refuses_a_block_with_other_ports():
    text = BLOCK.read_text().replace(".subckt adc_clock VDD VSS VSUB VCTRL OUT", ".subckt adc_clock VDD VSS VCTRL OUT")
    with pytest.raises(EdgeError, match="ports"):
        edges.deck("header.spice", text, probe(), 1.0, 1.8, "* point\n", "tt_27")
