# ==========================================================================
# test_crosscheck.py  signoff figure reading and agreement check
# ==========================================================================

import pytest

from sulvo.readings import crosscheck
from sulvo.readings.crosscheck import CrosscheckError, agrees, deck, signoff_figure, simulate, subckt_ports

from conftest import CASES

VALUES = CASES / "signoff_values.csv"
F_SIGNOFF = 412.25


def values(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    return path


def run_main(tmp_path, monkeypatch, f_mhz):
    monkeypatch.setattr(crosscheck, "prepare", lambda run, netlist, kit: tmp_path)
    monkeypatch.setattr(crosscheck, "simulate", lambda run, init=None: f_mhz * 1e6)
    return crosscheck.main(["--values", str(VALUES), "--netlist", "adc_clock.spice", "--kit", "sky130",
                            "--run", str(tmp_path)])


# --------------------------------------------------------------------------
# values.csv
# --------------------------------------------------------------------------
def test_signoff_figure():
    assert signoff_figure(VALUES) == F_SIGNOFF
    assert signoff_figure(VALUES, corner="ss_m40") == 318.907


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("range_high,", "range_top,"), "no row range_high"),
    (lambda text: text.replace("range_high,tt_27", "range_high,tt_25"), "no corner tt_27, only ff_125, ss_m40, tt_25"),
    (lambda text: text.replace("412.25,MHz,layout", "412.25,MHz,schematic"), "for schematic, not layout"),
    (lambda text: text + "range_high,tt_27,412.3,MHz,layout\n", "appears on lines 4, 9"),
    (lambda text: text.replace("412.25,MHz", "412.25,GHz"), "not MHz"),
    (lambda text: text.replace("412.25", "nan"), "nothing to compare"),
    (lambda text: text.replace("412.25", "0"), "nothing to compare"),
    (lambda text: text.replace("412.25", "4l2.25"), "not a number"),
    (lambda text: text.replace("412.25,MHz,layout", "412.25,MHz"), "4 fields, expected 5"),
    (lambda text: text.replace("row,where", "row;where"), "header"),
    (lambda text: "", "header")])
def test_broken_values(tmp_path, edit, message):
    with pytest.raises(CrosscheckError, match=message):
        signoff_figure(values(tmp_path, edit(VALUES.read_text())))


def test_missing_values(tmp_path):
    with pytest.raises(CrosscheckError, match="no such file"):
        signoff_figure(tmp_path / "values.csv")


# --------------------------------------------------------------------------
# agreement
# --------------------------------------------------------------------------
@pytest.mark.parametrize("ratio, expected", [
    (1.0, True), (0.9501, True), (1.0499, True), (0.9499, False), (1.0501, False), (0.5, False), (2.0, False)])
def test_agrees(ratio, expected):
    assert agrees(ratio) is expected


@pytest.mark.parametrize("ratio, status", [(0.9501, 0), (1.0499, 0), (0.9499, 1), (1.0501, 1), (2.0, 1)])
def test_main_compares(tmp_path, monkeypatch, capsys, ratio, status):
    assert run_main(tmp_path, monkeypatch, F_SIGNOFF * ratio) == status
    output = capsys.readouterr()
    printed = dict(line.split(" = ") for line in output.out.splitlines())
    assert list(printed) == ["f_measured_mhz", "f_signoff_mhz", "ratio"]
    assert float(printed["f_signoff_mhz"]) == F_SIGNOFF
    assert float(printed["ratio"]) == pytest.approx(ratio, rel=1e-5)
    assert len(output.err.splitlines()) == status


def test_main_fails_on_missing_values(tmp_path, capsys):
    status = crosscheck.main(["--values", str(tmp_path / "values.csv"), "--netlist", "adc_clock.spice",
                              "--kit", "sky130", "--run", str(tmp_path / "run")])
    assert status == 1
    assert capsys.readouterr().err.startswith("crosscheck: ")


def test_main_fails_on_missing_netlist(tmp_path, capsys):
    status = crosscheck.main(["--values", str(VALUES), "--netlist", str(tmp_path / "adc_clock.spice"),
                              "--kit", "sky130", "--run", str(tmp_path / "run")])
    assert status == 1
    assert "adc_clock.spice: no such file" in capsys.readouterr().err


# --------------------------------------------------------------------------
# deck
# --------------------------------------------------------------------------
def test_subckt_ports(tmp_path):
    path = tmp_path / "adc_clock.spice"
    path.write_text("* extracted\n.subckt starved_stage IN OUT\n.ends\n"
                    ".SUBCKT adc_clock VCTRL VDD\n+ VSS OUT VSUB w=1\nx1 a b c\n.ENDS\n")
    assert subckt_ports(path) == ["VCTRL", "VDD", "VSS", "OUT", "VSUB"]
    with pytest.raises(CrosscheckError, match="no subcircuit ring_core"):
        subckt_ports(path, "ring_core")


def test_deck_follows_the_port_names():
    text = deck("models.lib", "tt", ["VCTRL", "VDD", "VSS", "OUT", "VSUB"], 1.8)
    lines = text.splitlines()
    assert lines[0].startswith("* crosscheck.sp")
    assert lines[1] == '.lib "models.lib" tt'
    assert "xdut    vctrl vdd 0 out 0  adc_clock" in lines
    assert "vctrl   vctrl   0   1.62" in lines
    assert "cload   out     0   50f" in lines
    assert ".ic v(xdut.osc)=0" in lines
    assert ("meas tran five_periods trig v(out) val=0.9 td=60n rise=2 targ v(out) val=0.9 td=60n rise=7"
            in lines)


def test_deck_with_wrong_ports():
    with pytest.raises(CrosscheckError, match="expected VDD VSS VSUB VCTRL OUT"):
        deck("models.lib", "tt", ["VDD", "VSS", "VCTRL", "OUT"], 1.8)


# --------------------------------------------------------------------------
# measure on a known waveform
# --------------------------------------------------------------------------
def pulse_deck(edges):
    """The crosscheck deck with OUT driven by rising edges at the given times (ns)."""
    points = ["0 0"]
    for edge in edges:
        points += [f"{edge - 0.1:.2f}n 0", f"{edge + 0.1:.2f}n 1.8", f"{edge + 0.6:.2f}n 1.8", f"{edge + 0.8:.2f}n 0"]
    source = f"vout out 0 pwl({' '.join(points)})"
    kept = [line for line in deck("models.lib", "tt", list(crosscheck.PORTS), 1.8).splitlines()
            if not line.startswith((".lib", ".include", "xdut", ".ic"))]
    return "\n".join([*kept[:2], source, *kept[2:]])


def test_measure_counts_edges_after_60_ns(tmp_path):
    # edges before 60 ns and uneven periods, so a wrong delay or rise count moves f
    (tmp_path / crosscheck.DECK).write_text(pulse_deck([50, 55, 61, 63, 66, 70, 75, 81, 88, 96, 105]))
    assert simulate(tmp_path) == pytest.approx(5 / 25e-9, rel=1e-6)


def test_measure_of_a_stopped_ring(tmp_path):
    (tmp_path / crosscheck.DECK).write_text(pulse_deck([50, 55, 61, 63, 66, 70]))
    with pytest.raises(CrosscheckError, match="ngspice reported"):
        simulate(tmp_path)
