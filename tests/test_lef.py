# ==========================================================================
# test_lef.py  LEF abstracts of the block and the primitives
# ==========================================================================

import re

import klayout.db as db
import pytest

from sulvo.cell import ROLES, Cell, PortError
from sulvo.prims.array import Array
from sulvo.prims.guard import GuardRing
from sulvo.prims.mirror import Mirror
from sulvo.prims.mos import Mos
from sulvo.prims.pair import Pair


def pins(text):
    found = {}
    for name, body in re.findall(r"^  PIN (\S+)$(.*?)^  END \1$", text, re.M | re.S):
        layers = {}
        layer = None
        for line in body.splitlines():
            words = line.split()
            if words[:1] == ["LAYER"]:
                layer = words[1]
            elif words[:1] == ["RECT"]:
                left, bottom, right, top = (round(float(value) * 1000) for value in words[1:5])
                layers.setdefault(layer, []).append(db.Box(left, bottom, right, top))
        found[name] = layers
    return found


def pins_on_metal(cell, found):
    for name, layers in found.items():
        for lef_layer, boxes in layers.items():
            layer = {"met1": "met1", "met2": "met2", "met3": "met3"}[lef_layer]
            metal = cell.region(layer)
            for box in boxes:
                assert (db.Region(box) - metal).is_empty(), name


def test_lef_pins_on_their_own_metal(ring13):
    ring, _ = ring13
    cell = ring.core_cell
    text = cell.lef()
    found = pins(text)
    assert list(found) == ["VDD", "VSS", "VBP", "VBN", "OSC", "OSCB", "PREF", "NREF"]
    assert set(found["VBP"]) == {"met2"} and set(found["VBN"]) == {"met2"}
    assert set(found["PREF"]) == {"met3"} and set(found["NREF"]) == {"met3"}
    assert set(found["VDD"]) == {"met1"} and set(found["OSC"]) == {"met1"}
    pins_on_metal(cell, found)
    assert "USE POWER" in text.split("PIN VDD")[1].split("END VDD")[0]
    assert "USE GROUND" in text.split("PIN VSS")[1].split("END VSS")[0]


def test_top_pins(ring13):
    _, cell = ring13
    found = pins(cell.lef())
    assert list(found) == ["VDD", "VSS", "VSUB", "VCTRL", "OUT"]
    assert set(found["VCTRL"]) == {"met2"} and set(found["OUT"]) == {"met1"}
    pins_on_metal(cell, found)


def test_lef_size_and_origin(ring13):
    _, cell = ring13
    box = cell.bbox()
    text = cell.lef()
    assert f"SIZE {box.width() / 1000:.3f} BY {box.height() / 1000:.3f} ;" in text
    assert f"ORIGIN {-box.left / 1000:.3f} {-box.bottom / 1000:.3f} ;" in text


def test_lef_obstructions_cover_the_rest(ring13):
    _, cell = ring13
    text = cell.lef()
    obs = text.split("  OBS")[1]
    assert "LAYER li1 ;" in obs and "LAYER met1 ;" in obs
    pin_vss = pins(text)["VSS"]["met1"]
    vss = db.Region()
    for box in pin_vss:
        vss.insert(box)
    assert not (vss & cell.region("met1")).is_empty()


# --------------------------------------------------------------------------
# pin roles
# --------------------------------------------------------------------------
def directions(text):
    """DIRECTION and USE of every pin, in the order of the LEF."""
    return {name: (direction, use) for name, direction, use in re.findall(
        r"^  PIN (\S+)\n    DIRECTION (\S+) ;\n    USE (\S+) ;\n    PORT\n", text, re.M)}


POWER, GROUND, BIAS = ("INOUT", "POWER"), ("INOUT", "GROUND"), ("INOUT", "ANALOG")
INPUT, OUTPUT, INOUT = ("INPUT", "SIGNAL"), ("OUTPUT", "SIGNAL"), ("INOUT", "SIGNAL")

BLOCK = {
    "adc_clock":     {"VDD": POWER, "VSS": GROUND, "VSUB": GROUND, "VCTRL": INPUT, "OUT": OUTPUT},
    "ring_core":     {"VDD": POWER, "VSS": GROUND, "VBP": BIAS, "VBN": BIAS, "OSC": OUTPUT, "OSCB": OUTPUT,
                      "PREF": BIAS, "NREF": BIAS},
    "starved_stage": {"IN": INPUT, "OUT": OUTPUT, "LD": OUTPUT, "VBP": BIAS, "VBN": BIAS, "VDD": POWER,
                      "VSS": GROUND},
    "bias_block":    {"VCTRL": INPUT, "VBP": BIAS, "VBN": BIAS, "VDD": POWER, "VSS": GROUND, "P1": BIAS,
                      "N1": BIAS},
    "out_buffer":    {"A": INPUT, "Y": OUTPUT, "VDD": POWER, "VSS": GROUND},
}


@pytest.mark.parametrize("name", BLOCK)
def test_block_pins_carry_their_roles(ring13, name):
    ring, _ = ring13
    cell = next(cell for cell in ring.cells() if cell.name == name)
    text = cell.lef()
    assert directions(text) == BLOCK[name]
    assert list(directions(text)) == cell.ports
    assert text.count("  PIN ") == len(cell.ports)


@pytest.mark.parametrize("device, rail", [("nfet", GROUND), ("pfet", POWER)])
def test_mirror_pins_carry_their_roles(kit, device, rail):
    for guard in ("ring", None):
        cell = Mirror(kit, device, ratio=(1, 4), guard=guard).build()
        assert directions(cell.lef()) == {"IN": BIAS, "OUT": OUTPUT, "S": rail, "B": rail}


@pytest.mark.parametrize("device, rail", [("nfet", GROUND), ("pfet", POWER)])
def test_pair_pins_carry_their_roles(kit, device, rail):
    cell = Pair(kit, device).build()
    assert directions(cell.lef()) == {"GA": INPUT, "GB": INPUT, "DA": OUTPUT, "DB": OUTPUT, "S": INOUT, "B": rail}


@pytest.mark.parametrize("kind, role", [("p", GROUND), ("n", POWER)])
def test_guard_ring_net_takes_the_role_of_its_tap(kit, kind, role):
    units = Array(kit, "nfet", 840, 150, "DAD").build()
    cell = GuardRing(kit, units, kind, net="RING").build()
    found = directions(cell.lef())
    assert found["RING"] == role
    assert found["GA"] == INPUT and found["DA"] == OUTPUT and found["B"] == INOUT


@pytest.mark.parametrize("role", ROLES)
def test_every_role_writes_its_direction_and_use(kit, role):
    cell = Cell(kit, "probe", ports=[("P", role)])
    cell.pin("P", "met1", cell.rect("met1", 0, 0, 480, 480))
    assert directions(cell.lef()) == {"P": ROLES[role]}


def test_array_roles_follow_the_terminals(kit):
    units = Array(kit, "nfet", 840, 150, "DABD", nets={"A": ("X", "G", "S"), "B": ("G", "G", "S")}).build()
    assert units.roles == {"S": "inout", "X": "output", "G": "inout", "B": "inout"}


@pytest.mark.parametrize("ports, message", [
    ([("VDD", "power")], "role 'power'"), ([("VDD", None)], "role None"), ([("VDD", "Supply")], "role 'Supply'"),
    (["VDD"], "'VDD' has no role"), (["IN"], "'IN' has no role"), ([("VDD",)], "has no role"),
    ([("VDD", "supply"), ("VDD", "ground")], "added twice")])
def test_port_without_a_known_role_is_refused(kit, ports, message):
    with pytest.raises(PortError, match=message):
        Cell(kit, "probe", ports=ports)


def test_lef_refuses_a_port_without_a_role(kit):
    cell = Cell(kit, "probe", ports=[("P", "input")])
    cell.ports.append("Q")
    cell.pin("P", "met1", cell.rect("met1", 0, 0, 480, 480))
    cell.pin("Q", "met1", cell.rect("met1", 1000, 0, 1480, 480))
    with pytest.raises(PortError, match="port Q has no role"):
        cell.lef()


def test_mos_terminals_have_roles(kit):
    cell = Mos(kit, "nfet", 840, 150).build()
    assert cell.roles == {"d": "inout", "g": "input", "s": "inout", "b": "inout"}


def test_equal_cells_with_other_roles_clash(kit):
    first = Cell(kit, "same", ports=[("P", "input")])
    second = Cell(kit, "same", ports=[("P", "output")])
    top = Cell(kit, "top")
    top.place(first, "a", {"P": "x"})
    top.place(second, "b", {"P": "y"})
    with pytest.raises(ValueError, match="two different cells"):
        top.cells()
