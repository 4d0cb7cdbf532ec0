# ==========================================================================
# test_lef.py  LEF abstract of the ring core
# ==========================================================================

import re

import klayout.db as db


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
