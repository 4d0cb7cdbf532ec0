# ==========================================================================
# test_osc.py  oscillation check against the hand estimate
# ==========================================================================

from pathlib import Path
from types import SimpleNamespace

import pytest

from sulvo.readings.osc import DECK, OscError, prepare, printed_values, ratio_agrees

from conftest import ROOT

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


# --------------------------------------------------------------------------
# deck against the committed views
# --------------------------------------------------------------------------
VIEWS      = ROOT / "views" / "sky130"
RING_NETS  = {"VDD": "vdd", "VSS": "0", "VBP": "vbp", "VBN": "vbn", "OSC": "osc", "OSCB": "oscb",
              "PREF": "vbn", "NREF": "vbn"}


def stub_kit(tmp_path):
    library = tmp_path / "models.lib"
    library.write_text("* models\n")
    return SimpleNamespace(name="sky130", vdd=1.8, model_library=lambda: str(library), models={"typical": "tt"})


def written_deck(tmp_path, netlist, stage=VIEWS / "starved_stage.spice"):
    arguments = SimpleNamespace(deck=str(DECK), netlist=str(netlist), stage=str(stage), run=str(tmp_path / "run"))
    run, deck = prepare(arguments, stub_kit(tmp_path))
    return (run / deck).read_text()


def subckt_ports(path, name):
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if fields[:2] == [".subckt", name]:
            return fields[2:]
    raise AssertionError(f"{path} has no {name}")


def instances(text, cell):
    lines = [line.split() for line in text.splitlines()]
    return [fields[1:-1] for fields in lines if fields and fields[0].lower().startswith("x") and fields[-1] == cell]


def with_ports(tmp_path, ports):
    text = (VIEWS / "ring_core.spice").read_text()
    old = ".subckt ring_core " + " ".join(subckt_ports(VIEWS / "ring_core.spice", "ring_core"))
    assert old in text
    path = tmp_path / "view" / "ring_core.spice"
    path.parent.mkdir()
    path.write_text(text.replace(old, ".subckt ring_core " + " ".join(ports)))
    return path


def test_deck_builds_against_the_committed_view(tmp_path):
    ports = subckt_ports(VIEWS / "ring_core.spice", "ring_core")
    [nets] = instances(written_deck(tmp_path, VIEWS / "ring_core.spice"), "ring_core")
    assert len(nets) == len(ports)
    assert dict(zip(ports, nets)) == RING_NETS


def test_fixtures_build_against_the_committed_stage(tmp_path):
    ports = subckt_ports(VIEWS / "starved_stage.spice", "starved_stage")
    fixtures = instances(written_deck(tmp_path, VIEWS / "ring_core.spice"), "starved_stage")
    assert len(fixtures) == 2
    assert [dict(zip(ports, nets)) for nets in fixtures] == [
        {"IN": "vdd", "OUT": "pd_out", "LD": "pd_load", "VBP": "vbp", "VBN": "vbn", "VDD": "vdd", "VSS": "0"},
        {"IN": "0", "OUT": "pu_out", "LD": "pu_load", "VBP": "vbp", "VBN": "vbn", "VDD": "vdd", "VSS": "0"}]


def test_deck_follows_the_port_order_of_the_netlist(tmp_path):
    ports = list(reversed(subckt_ports(VIEWS / "ring_core.spice", "ring_core")))
    [nets] = instances(written_deck(tmp_path, with_ports(tmp_path, ports)), "ring_core")
    assert dict(zip(ports, nets)) == RING_NETS


@pytest.mark.parametrize("change", ["added", "renamed", "dropped"])
def test_deck_refuses_other_ports(tmp_path, change):
    ports = subckt_ports(VIEWS / "ring_core.spice", "ring_core")
    ports = {"added": [*ports, "VSUB"], "renamed": [*ports[:-1], "NBIAS"], "dropped": ports[:-1]}[change]
    with pytest.raises(OscError, match="ring_core"):
        written_deck(tmp_path, with_ports(tmp_path, ports))
