# ==========================================================================
# test_mirror_check.py  mirror ratio reading, output probes and agreement
# ==========================================================================

import pytest

from sulvo.bench import ngspice
from sulvo.readings import mirror_check
from sulvo.readings.mirror_check import (CELL, PORTS, MirrorCheckError, agrees, deck, output_probes, prepare,
                                signoff_ratio, simulate)

from conftest import CASES, ROOT

VALUES = CASES / "mirror_values.csv"
RATIO_SIGNOFF = 4 * 1.0085
MIRROR = ROOT / "views" / "sky130" / "prims" / f"{CELL}.spice"

NFET = "sky130_fd_pr__nfet_01v8 w=2 l=1"
HIERARCHICAL = f"""* {CELL}
.subckt {CELL}_units S OUT IN B
xd0 S S S B {NFET}
xb1 OUT IN S B {NFET}
xb2 OUT IN S B {NFET}
xa3 IN IN S B {NFET}
xb4 OUT IN S B {NFET}
xb5 OUT IN S B {NFET}
xd6 S S S B {NFET}
.ends {CELL}_units

.subckt {CELL} IN OUT S B
xcore S OUT IN B {CELL}_units
.ends {CELL}

.end
"""
# ports out of order, one continued line, outputs on a net that an inner cell calls D
FLAT = f"""* {CELL}
.subckt pair D G S B
xleft D G S B {NFET}
xright D G S B {NFET}
.ends pair
.SUBCKT {CELL} OUT IN
+ B S
Xref IN IN S B {NFET}
xout_0 OUT IN S
+ B {NFET}
xpair OUT IN S B pair
.ENDS
"""


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def netlist(tmp_path, text):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(text)
    return path


def run_main(tmp_path, monkeypatch, ratio, values_path=VALUES):
    monkeypatch.setattr(mirror_check, "prepare", lambda run, netlist, kit: tmp_path)
    monkeypatch.setattr(mirror_check, "simulate", lambda run, init=None: ratio)
    return mirror_check.main(["--values", str(values_path), "--netlist", f"{CELL}.spice", "--kit", "sky130",
                              "--run", str(tmp_path)])


# --------------------------------------------------------------------------
# values.csv
# --------------------------------------------------------------------------
def test_signoff_ratio():
    assert signoff_ratio(VALUES) == pytest.approx(RATIO_SIGNOFF, rel=1e-12)


@pytest.mark.parametrize("error_pct, ratio", [("0", 4.0), ("-1.5", 3.94), ("0.0", 4.0)])
def test_signoff_ratio_of_any_sign(tmp_path, error_pct, ratio):
    text = VALUES.read_text().replace("tt_27,0.85,", f"tt_27,{error_pct},")
    assert signoff_ratio(values(tmp_path, text)) == pytest.approx(ratio, rel=1e-12)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("mirror_ratio,", "mirror_gain,"), "no row mirror_ratio"),
    (lambda text: text.replace("mirror_ratio,tt_27,0.85", "mirror_ratio,tt_25,0.85"), "for schematic, not layout"),
    (lambda text: text.replace("mirror_ratio,tt_27", "mirror_ratio,tt_25"), "no corner tt_27, only ff_m40, ss_125, tt_25"),
    (lambda text: text + "mirror_ratio,tt_27,0.9,%,layout\n", "appears on lines 2, 8"),
    (lambda text: text.replace("0.85,%", "0.85,ppm"), "not %"),
    (lambda text: text.replace("0.85,%", "nan,%"), "nothing to compare"),
    (lambda text: text.replace("0.85,%", "O.85,%"), "not a number"),
    (lambda text: text.replace("0.85,%", "-100,%"), "a ratio of 0"),
    (lambda text: text.replace("0.85,%,layout", "0.85,%"), "4 fields, expected 5"),
    (lambda text: text.replace("row,where", "row;where"), "header"),
    (lambda text: "", "header")])
def test_broken_values(tmp_path, edit, message):
    with pytest.raises(MirrorCheckError, match=message):
        signoff_ratio(values(tmp_path, edit(VALUES.read_text())))


def test_missing_values(tmp_path):
    with pytest.raises(MirrorCheckError, match="no such file"):
        signoff_ratio(tmp_path / "values.csv")


# --------------------------------------------------------------------------
# agreement
# --------------------------------------------------------------------------
@pytest.mark.parametrize("factor, expected", [
    (1.0, True), (0.9501, True), (1.0499, True), (0.9499, False), (1.0501, False)])
def test_agrees(factor, expected):
    assert agrees(RATIO_SIGNOFF * factor, RATIO_SIGNOFF) is expected


@pytest.mark.parametrize("measured, signoff", [(2.0, 4.0), (4.0, 2.0), (8.0, 4.0), (4.0, 8.0)])
def test_tells_other_ratios_apart(measured, signoff):
    assert not agrees(measured, signoff)


@pytest.mark.parametrize("factor, status", [(0.9501, 0), (1.0499, 0), (0.9499, 1), (1.0501, 1), (0.5, 1), (2.0, 1)])
def test_main_compares(tmp_path, monkeypatch, capsys, factor, status):
    assert run_main(tmp_path, monkeypatch, RATIO_SIGNOFF * factor) == status
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert list(printed) == ["ratio_measured", "ratio_signoff", "agreement"]
    assert float(printed["ratio_signoff"]) == pytest.approx(RATIO_SIGNOFF, rel=1e-6)
    assert float(printed["agreement"]) == pytest.approx(factor, rel=1e-5)
    assert len(output.err.splitlines()) == status


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("row,where,value\nmirror_ratio,tt_27,0.85\n", "header"),
    (VALUES.read_text().replace("mirror_ratio,", "mirror_gain,"), "no row mirror_ratio")])
def test_main_fails_on_values(tmp_path, monkeypatch, capsys, text, message):
    path = tmp_path / "values.csv" if text is None else values(tmp_path, text)
    assert run_main(tmp_path, monkeypatch, RATIO_SIGNOFF, path) == 1
    error = capsys.readouterr().err
    assert error.startswith("mirror_check: ") and message in error
    assert len(error.splitlines()) == 1


def test_main_fails_on_missing_netlist(tmp_path, capsys):
    status = mirror_check.main(["--values", str(VALUES), "--netlist", str(tmp_path / f"{CELL}.spice"),
                                "--kit", "sky130", "--run", str(tmp_path / "run")])
    assert status == 1
    error = capsys.readouterr().err
    assert f"{CELL}.spice: no such file" in error
    assert len(error.splitlines()) == 1


# --------------------------------------------------------------------------
# output probes
# --------------------------------------------------------------------------
def test_probes_through_the_hierarchy(tmp_path):
    ports, probes = output_probes(netlist(tmp_path, HIERARCHICAL))
    assert ports == ["IN", "OUT", "S", "B"]
    assert probes == [f"@m.xdut.xcore.{name}.msky130_fd_pr__nfet_01v8[id]" for name in ("xb1", "xb2", "xb4", "xb5")]


def test_probes_follow_the_nets(tmp_path):
    ports, probes = output_probes(netlist(tmp_path, FLAT))
    assert ports == ["OUT", "IN", "B", "S"]
    assert probes == ["@m.xdut.xout_0.msky130_fd_pr__nfet_01v8[id]",
                      "@m.xdut.xpair.xleft.msky130_fd_pr__nfet_01v8[id]",
                      "@m.xdut.xpair.xright.msky130_fd_pr__nfet_01v8[id]"]


def test_half_the_outputs(tmp_path):
    text = HIERARCHICAL.replace("xb4 OUT IN S B", "xb4 S S S B").replace("xb5 OUT IN S B", "xb5 S S S B")
    assert len(output_probes(netlist(tmp_path, text))[1]) == 2


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(f".subckt {CELL} IN", ".subckt mirror IN"), f"no subcircuit {CELL}"),
    (lambda text: text.replace(f".subckt {CELL} IN OUT S B", f".subckt {CELL} IN OUT S"), "expected IN OUT S B"),
    (lambda text: text.replace("xcore S OUT IN B", "xcore S IN IN B"), "no device of .* drains into OUT"),
    (lambda text: text.replace("xd0 S S S B", "md0 S S S B"), "md0 is not a subcircuit instance"),
    (lambda text: text.replace("xcore S OUT IN B", "xcore S OUT IN"), "xcore has 3 nets"),
    (lambda text: text.replace("xa3 IN IN S B", "xa3 IN IN"), "xcore.xa3 has 2 nets"),
    (lambda text: text.replace(f".ends {CELL}_units", ""), "opens inside")])
def test_broken_netlist(tmp_path, edit, message):
    with pytest.raises(MirrorCheckError, match=message):
        output_probes(netlist(tmp_path, edit(HIERARCHICAL)))


def test_missing_netlist(tmp_path):
    with pytest.raises(MirrorCheckError, match="no such file"):
        output_probes(tmp_path / f"{CELL}.spice")


# --------------------------------------------------------------------------
# deck and run folder
# --------------------------------------------------------------------------
def test_deck_holds_out_at_the_input():
    lines = deck(["OUT", "IN", "B", "S"], ["@m.xdut.x1.mn[id]", "@m.xdut.x2.mn[id]"]).splitlines()
    assert lines[0].startswith("* mirror_check.sp")
    assert f"xdut    out in 0 0  {CELL}" in lines
    assert "iin     vdd     in  1e-05" in lines
    first, second = [number for number, line in enumerate(lines) if line == "op"]
    assert lines[first + 1:second] == ["let input_voltage = v(in)", "alter vout dc = $&input_voltage"]
    assert lines[second + 1:second + 3] == ["let iout = iout + @m.xdut.x1.mn[id]", "let iout = iout + @m.xdut.x2.mn[id]"]


def test_prepare(tmp_path, kit):
    run = prepare(tmp_path / "run", netlist(tmp_path, HIERARCHICAL), kit)
    assert (run / f"{CELL}.spice").read_text() == HIERARCHICAL
    lines = (run / mirror_check.DECK).read_text().splitlines()
    assert lines[0].startswith("* mirror_check.sp")
    assert lines[1:5] == [f'.lib "{kit.model_library()}" tt', f'.include "{CELL}.spice"', ".temp 27",
                          ".param vdd = 1.8"]


# --------------------------------------------------------------------------
# simulation of a resistive stand-in
# --------------------------------------------------------------------------
RESISTIVE = f".subckt {CELL} IN OUT S B\nrref IN S 78k\nrout OUT S 19.5k\n.ends\n"


def resistive_run(tmp_path, probe="@r.xdut.rout[i]", edit=lambda text: text):
    netlist(tmp_path, RESISTIVE)
    text = ngspice.standalone(deck(list(PORTS), [probe]), parameters={"vdd": 1.8}, includes=[f"{CELL}.spice"])
    (tmp_path / mirror_check.DECK).write_text(edit(text))
    return simulate(tmp_path)


def test_simulate_sums_the_probes(tmp_path):
    # V(IN) = 0.78 V, so 0.78 V / 19.5k is four times the 10 uA in
    assert resistive_run(tmp_path) == pytest.approx(4.0, rel=1e-5)


def test_simulate_with_a_wrong_probe(tmp_path):
    with pytest.raises(MirrorCheckError, match="ngspice reported .*no such device"):
        resistive_run(tmp_path, probe="@r.xdut.rnone[i]")


def test_simulate_with_out_not_held(tmp_path):
    with pytest.raises(MirrorCheckError, match="OUT is at 0.9 V, not at V\\(IN\\) = 0.78 V"):
        resistive_run(tmp_path, edit=lambda text: text.replace("alter vout", "* alter vout"))


# --------------------------------------------------------------------------
# committed schematic at tt 27 C
# --------------------------------------------------------------------------
def test_main_on_the_committed_schematic(tmp_path, capsys):
    assert MIRROR.is_file(), f"{MIRROR} is missing"
    status = mirror_check.main(["--values", str(VALUES), "--netlist", str(MIRROR), "--kit", "sky130",
                                "--run", str(tmp_path)])
    output = capsys.readouterr()
    assert status == 0, output.err
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert float(printed["ratio_measured"]) == pytest.approx(4, rel=1e-3)
