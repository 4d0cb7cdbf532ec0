# ==========================================================================
# test_netlist.py  SPICE netlister
# ==========================================================================

import re

from sulvo.vco.ring import Ring, finger_sizes
from sulvo.vco.stage import Stage


def subcircuit(text, name):
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends {name}$", text, re.M | re.S)
    assert match, name
    return match.group(1).split(), [line.split() for line in match.group(2).strip().splitlines()]


def test_stage_devices_ports_and_sizes(kit, sizes):
    sizes = dict(sizes, wpcs=1680, fpcs=2, wncs=840, fncs=1)
    stage = Stage(kit, finger_sizes(Ring(kit, 13, config=None, **sizes).sizes, kit.grid)).build()
    ports, lines = subcircuit(stage.spice(), "starved_stage")
    assert ports == ["IN", "OUT", "LD", "VBP", "VBN", "VDD", "VSS"]
    devices = {line[0]: line for line in lines}
    assert devices["xmncs"][1:6] == ["ns", "VBN", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert devices["xmn"][1:6] == ["OUT", "IN", "ns", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert devices["xmp"][1:6] == ["OUT", "IN", "ps", "VDD", "sky130_fd_pr__pfet_01v8"]
    assert devices["xmpcs_0"][1:6] == ["ps", "VBP", "VDD", "VDD", "sky130_fd_pr__pfet_01v8_lvt"]
    assert devices["xmpcs_1"][1:6] == devices["xmpcs_0"][1:6]
    assert devices["xmpcs_0"][6:8] == ["w=0.84", "l=0.5"]
    assert devices["xmn"][6:8] == [f"w={sizes['wn'] / 1000:g}", f"l={sizes['l'] / 1000:g}"]
    assert devices["xmln"][1:6] == ["LD", "OUT", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert devices["xmlp"][1:6] == ["LD", "OUT", "VDD", "VDD", "sky130_fd_pr__pfet_01v8"]
    assert len(devices) == 7


def test_top_holds_bias_ring_and_buffer(ring13):
    _, cell = ring13
    ports, lines = subcircuit(cell.spice(), "adc_clock")
    assert ports == ["VDD", "VSS", "VSUB", "VCTRL", "OUT"]
    instances = {line[0]: line for line in lines}
    assert instances["xring"][1:] == ["VDD", "VSS", "VBP", "VBN", "OSC", "OSCB", "ring_core"]
    assert instances["xbias"][1:] == ["VCTRL", "VBP", "VBN", "VDD", "VSS", "bias_block"]
    assert instances["xbuffer"][1:] == ["OSCB", "OUT", "VDD", "VSS", "out_buffer"]
    assert len(instances) == 3


def test_every_node_loaded_alike(ring13):
    _, cell = ring13
    _, lines = subcircuit(cell.spice(), "ring_core")
    loads = [line[3] for line in lines]
    assert loads == [f"ld{number}" for number in range(1, 13)] + ["OSCB"]


def test_no_multiplier_on_own_subcircuits(ring13):
    _, cell = ring13
    text = cell.spice()
    ports, lines = subcircuit(text, "ring_core")
    assert ports == ["VDD", "VSS", "VBP", "VBN", "OSC", "OSCB"]
    assert len(lines) == 13
    for line in lines:
        assert line[-1] == "starved_stage"
        assert not any(re.match(r"(?i)m=", field) for field in line)
    assert not re.search(r"(?i)\bm\s*=", text)


def test_ring_is_closed(ring13):
    ring, cell = ring13
    _, lines = subcircuit(cell.spice(), "ring_core")
    inputs = [line[1] for line in lines]
    outputs = [line[2] for line in lines]
    assert outputs[-1] == "OSC"
    assert inputs == [outputs[-1]] + outputs[:-1]
    assert len(set(outputs)) == 13
