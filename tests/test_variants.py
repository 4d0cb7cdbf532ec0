# ==========================================================================
# test_variants.py  candidate circuit changes on an extracted netlist
# ==========================================================================

import pytest

from sulvo.args import UsageError
from sulvo.studies import variants
from sulvo.bench import ngspice
from sulvo.kits import KitError
from sulvo.studies.variants import (VARIANTS, Variant, VariantError, base_agrees, edited, length_edit, model_edit,
                                    names, rail_edit, ring_pmos, terminals)

from conftest import CASES

BLOCK = CASES / "edges_block.spice"


def lines_of(text):
    return {line.split()[0]: line for line in text.splitlines() if line.split()}


def test_terminals_of_a_kit_mos_and_of_other_lines():
    assert terminals("X3 a b c d sky130_fd_pr__pfet_01v8 w=1 l=1") == ["a", "b", "c", "d", "sky130_fd_pr__pfet_01v8"]
    assert terminals("C1 a b 1f") is None
    assert terminals("X9 a b c d sub sky130_fd_pr__pfet_01v8 w=1") is None


def test_hvt_edit_changes_the_inverter_pmos_only():
    text = lines_of(edited(BLOCK.read_text(), Variant("t", "", (model_edit("p", variants.PFET_HVT),))))
    assert text["X3"].split()[5] == "sky130_fd_pr__pfet_01v8_hvt"
    assert text["X7"].split()[5] == "sky130_fd_pr__pfet_01v8_hvt"
    assert text["X11"].split()[5] == "sky130_fd_pr__pfet_01v8"
    assert text["X1"].split()[5] == "sky130_fd_pr__pfet_01v8_lvt"


def test_length_edit_changes_the_inverter_nmos_only():
    text = lines_of(edited(BLOCK.read_text(), Variant("t", "", (length_edit("n", 0.3),))))
    assert "l=0.3" in text["X4"] and "l=0.3" in text["X8"]
    assert "l=1.5" in text["X5"] and "l=0.15" in text["X3"]


def test_rail_edit_moves_the_ring_pmos_and_leaves_the_buffer_on_vdd():
    text = edited(BLOCK.read_text(), Variant("t", "", (rail_edit(1.6),)))
    found = lines_of(text)
    assert found["X1"].split()[1:5] == ["xring_xs6_ps", "vbpr", "vreg", "vreg"]
    assert found["X2"].split()[1:5] == ["vreg", "vbpr", "xring_xs6_ps", "vreg"]
    assert found["X3"].split()[4] == "vreg"
    assert found["X11"].split()[1:5] == ["oscb", "xring_n5", "VDD", "VDD"]
    lines = text.splitlines()
    assert lines.index("Vvariant_rail vreg VSS 1.6") < lines.index(".ends adc_clock")
    assert "Xvariant_n1 vbpr vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1.5" in lines
    assert ring_pmos(found["X9"].replace("vreg", "VDD")) and not ring_pmos(found["X11"])


def test_an_edit_that_finds_nothing_fails():
    text = "\n".join(line for line in BLOCK.read_text().splitlines() if "xring_n5 xring_xs6_ps" not in line
                     and "xring_n4 xring_xs5_ps" not in line)
    with pytest.raises(VariantError, match="found no device"):
        edited(text, VARIANTS["mp_hvt"])


def test_rail_edit_needs_one_ends_line():
    text = BLOCK.read_text().replace(".ends adc_clock", "")
    with pytest.raises(VariantError, match=".ends"):
        edited(text, VARIANTS["rail_1v6_ideal"])


def test_base_makes_no_edit():
    assert edited(BLOCK.read_text(), VARIANTS["base"]) == BLOCK.read_text().replace("\n+", " ")


def test_unknown_names_are_refused():
    assert names("base,mp_hvt", VARIANTS, "variant") == ["base", "mp_hvt"]
    with pytest.raises(UsageError):
        names("base,nokit", VARIANTS, "variant")
    with pytest.raises(UsageError):
        names("", VARIANTS, "variant")


class Stand:
    """A kit with only a name and the path of its ngspice initialisation."""

    def __init__(self, path):
        self.name, self.path = "nokit", path

    def ngspice_init(self):
        return str(self.path)


def test_kit_init_reads_the_kits_file_and_fails_without_it(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="not found"):
        ngspice.kit_init(Stand(tmp_path / "spinit"))
    (tmp_path / "spinit").write_text("set ngbehavior=hsa\n")
    assert ngspice.kit_init(Stand(tmp_path / "spinit")) == "set ngbehavior=hsa\nset num_threads=1\n"


def test_sky130_names_its_ngspice_initialisation(kit):
    assert kit.ngspice_init().endswith("sky130A/libs.tech/ngspice/spinit")
    stripped = type(kit).__new__(type(kit))
    stripped.__dict__.update(kit.__dict__, models={"library": "x"})
    with pytest.raises(KitError, match="models.init"):
        stripped.ngspice_init()


DECK = "* init\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"


def test_run_writes_the_init_only_outside_signoff(tmp_path, monkeypatch):
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    (tmp_path / "deck.sp").write_text(DECK)
    ngspice.run(tmp_path, "deck.sp", "run.log", "set num_threads=1\n")
    assert (tmp_path / ".spiceinit").read_text() == "set num_threads=1\n"
    other = tmp_path / "other"
    other.mkdir()
    (other / "deck.sp").write_text(DECK)
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(tmp_path))
    ngspice.run(other, "deck.sp", "run.log", "set num_threads=1\n")
    assert not (other / ".spiceinit").exists()


def test_base_must_give_the_run_its_figures_back(monkeypatch):
    monkeypatch.setitem(variants.BENCHES, "range", lambda folder: {"f_high_mhz": 400.0})
    base = VARIANTS["base"]
    base_agrees([((base, "range", "tt_27"), {"f_high_mhz": 400.0}, None)], "run")
    with pytest.raises(VariantError, match="against the run"):
        base_agrees([((base, "range", "tt_27"), {"f_high_mhz": 400.001}, None)], "run")
    # another variant is never compared
    base_agrees([((VARIANTS["mp_hvt"], "range", "tt_27"), {"f_high_mhz": 300.0}, None)], "run")


# --------------------------------------------------------------------------
# candidates table
# --------------------------------------------------------------------------
CORNERS = ("tt_27", "ff_125")


def results(name="mp_hvt", pushing=(0.1, -0.2), high=(400.0, 320.0), current=(300.0, 310.0), low=0.0,
            points=(300.0, 300.0)):
    variant = VARIANTS[name]
    found = []
    for index, corner in enumerate(CORNERS):
        found += [((variant, "push", corner), {"pushing": pushing[index], "f_point_mhz": 200.0}, None),
                  ((variant, "range", corner), {"f_high_mhz": high[index], "f_low_mhz": low}, None),
                  ((variant, "power", corner), {"idd_ua": current[index], "f_point_mhz": points[index]}, None)]
    return found


def test_candidate_row_names_the_least_range_and_greatest_current_in_either_order():
    rows, verdicts = variants.candidate_rows(results(), [VARIANTS["mp_hvt"]], CORNERS)
    assert rows[0][2:] == ["+0.100", "-0.200", "0.300", "320.0 (ff_125)", "310.0 (ff_125)"]
    assert verdicts == {"mp_hvt": True}
    rows, _ = variants.candidate_rows(results(high=(320.0, 400.0), current=(310.0, 300.0)), [VARIANTS["mp_hvt"]],
                                      CORNERS)
    assert rows[0][5:] == ["320.0 (tt_27)", "310.0 (tt_27)"]


def test_candidate_just_past_each_limit_is_bold_and_fails():
    for changes, column in ((dict(pushing=(0.501, 0.0)), 2), (dict(high=(299.9, 400.0)), 5),
                            (dict(current=(500.1, 300.0)), 6)):
        rows, verdicts = variants.candidate_rows(results(**changes), [VARIANTS["mp_hvt"]], CORNERS)
        assert rows[0][column].startswith("**")
        assert verdicts == {"mp_hvt": False}
    rows, verdicts = variants.candidate_rows(results(pushing=(0.5, -0.5), high=(300.0, 300.0),
                                                     current=(500.0, 500.0)), [VARIANTS["mp_hvt"]], CORNERS)
    assert verdicts == {"mp_hvt": True} and not any("**" in cell for cell in rows[0])
    _, verdicts = variants.candidate_rows(results(low=100.1), [VARIANTS["mp_hvt"]], CORNERS)
    assert verdicts == {"mp_hvt": False}


def test_candidate_without_a_figure_fails():
    found = [item for item in results() if item[0][1:] != ("power", "ff_125")]
    with pytest.raises(VariantError, match="no figures for power ff_125"):
        variants.candidate_rows(found, [VARIANTS["mp_hvt"]], CORNERS)


def test_candidates_section_is_written_between_its_markers(tmp_path):
    doc = tmp_path / "study.md"
    doc.write_text("# study\n\n## 6. Terms\n")
    variants.write_doc(doc, results(), [VARIANTS["mp_hvt"]], CORNERS, "build/signoff/run", "make it", "abc1234")
    text = doc.read_text()
    assert "## 7. Candidates on the extracted block" in text
    assert "Of these, mp_hvt meets the pushing" in text
    variants.write_doc(doc, results(pushing=(0.6, 0.0)), [VARIANTS["mp_hvt"]], CORNERS, "run", "make it", "abc")
    assert doc.read_text().count(variants.BEGIN) == 1
    assert "None of these meets" in doc.read_text()


def test_candidate_without_a_300_mhz_point_shows_no_current_and_fails():
    rows, verdicts = variants.candidate_rows(results(points=(296.9, 300.0)), [VARIANTS["mp_hvt"]], CORNERS)
    assert rows[0][6] == "**no 300 MHz point at tt_27**"
    assert verdicts == {"mp_hvt": False}
    _, verdicts = variants.candidate_rows(results(points=(297.0, 303.0)), [VARIANTS["mp_hvt"]], CORNERS)
    assert verdicts == {"mp_hvt": True}


def test_candidate_without_a_200_mhz_point_shows_no_pushing_and_fails():
    found = results()
    found[0] = (found[0][0], {"pushing": 0.1, "f_point_mhz": 202.1}, None)
    rows, verdicts = variants.candidate_rows(found, [VARIANTS["mp_hvt"]], CORNERS)
    assert rows[0][2:5] == ["**no 200 MHz point**", "-0.200", ""]
    assert verdicts == {"mp_hvt": False}


def test_tracking_rail_follows_vdd_and_draws_its_current_from_vdd_in_the_same_sense():
    lines = edited(BLOCK.read_text(), VARIANTS["rail_1v7_track"]).splitlines()
    assert "Evariant_rail vreg_e VSS VDD VSS 0.944444444" in lines
    # both rails put vreg on the source's + terminal, so the current draw has one sign in both
    assert "Vvariant_rail vreg vreg_e 0" in lines
    assert "Vvariant_rail vreg VSS 1.7" in edited(BLOCK.read_text(), VARIANTS["rail_1v7_ideal"]).splitlines()
    assert lines.count("Fvariant_draw VDD VSS Vvariant_rail -1") == 1


def test_names_in_a_sentence():
    assert variants.joined(["a"]) == "a"
    assert variants.joined(["a", "b"]) == "a and b"
    assert variants.joined(["a", "b", "c"]) == "a, b and c"


def test_width_edit_scales_the_devices_on_a_gate_and_leaves_dummies():
    text = "\n".join([".subckt adc_clock VDD VSS VSUB VCTRL OUT",
                      "X1 vbp VCTRL sd VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5.6 l=1",
                      "X2 VCTRL VCTRL VCTRL VCTRL sky130_fd_pr__nfet_01v8 w=1 l=1",
                      ".ends adc_clock"])
    lines = edited(text, Variant("t", "", (variants.width_edit("VCTRL", 1.5),))).splitlines()
    assert lines[1] == "X1 vbp VCTRL sd VSS sky130_fd_pr__nfet_01v8 ad=1.5 pd=6 as=3 ps=9 w=8.4 l=1"
    assert lines[2] == "X2 VCTRL VCTRL VCTRL VCTRL sky130_fd_pr__nfet_01v8 w=1 l=1"
