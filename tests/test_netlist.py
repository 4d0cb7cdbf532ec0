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
    sizes = dict(sizes, wpcs=1680, fpcs=2, wncs=840, fncs=2)
    ring = Ring(kit, 13, config=None, **sizes)
    stage = Stage(kit, finger_sizes(ring.sizes, kit.grid), ring.reference_units()).build()
    ports, lines = subcircuit(stage.spice(), "starved_stage")
    assert ports == ["IN", "OUT", "LD", "VBP", "VBN", "VDD", "VSS"]
    devices = {line[0]: line for line in lines}
    assert devices["xmncs0"][1:6] == ["ns", "VBN", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert devices["xmncs1"][1:8] == devices["xmncs0"][1:8]
    assert devices["xmncs0"][6:8] == ["w=0.42", f"l={sizes['lcs'] / 1000:g}"]
    assert devices["xmn"][1:6] == ["OUT", "IN", "ns", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert devices["xmp"][1:6] == ["OUT", "IN", "ps", "VDD", "sky130_fd_pr__pfet_01v8"]
    assert devices["xmpcs0"][1:6] == ["ps", "VBP", "VDD", "VDD", "sky130_fd_pr__pfet_01v8_lvt"]
    assert devices["xmpcs1"][1:8] == devices["xmpcs0"][1:8]
    assert devices["xmpcs0"][6:8] == ["w=0.84", f"l={sizes['lcs'] / 1000:g}"]
    assert devices["xmn"][6:8] == [f"w={sizes['wn'] / 1000:g}", f"l={sizes['l'] / 1000:g}"]
    assert devices["xmln"][1:6] == ["LD", "OUT", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert devices["xmlp"][1:6] == ["LD", "OUT", "VDD", "VDD", "sky130_fd_pr__pfet_01v8"]
    assert len(devices) == 8


def test_columns_of_the_arrangement(kit, sizes):
    stage = Stage(kit, finger_sizes(Ring(kit, 13, config=None, **sizes).sizes, kit.grid), (4000, 2000, 500))
    ports, lines = subcircuit(stage.build("ref").spice(), "starved_stage_ref")
    assert ports[-4:] == ["NS", "PS", "NR", "PR"]
    devices = {line[0]: line for line in lines}
    assert devices["xmncs0"][1:6] == ["NS", "VBN", "VSS", "VSS", "sky130_fd_pr__nfet_01v8"]
    assert devices["xmrn"][1:8] == ["NR", "VBN", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", "w=2", "l=0.5"]
    assert devices["xmrp"][1:8] == ["PR", "VBP", "VDD", "VDD", "sky130_fd_pr__pfet_01v8_lvt", "w=4", "l=0.5"]
    assert "xmncs1" not in devices and "xmpcs1" not in devices
    _, lines = subcircuit(stage.build("spare", flip=True).spice(), "starved_stage_spare_flip")
    devices = {line[0]: line for line in lines}
    assert sorted(devices) == ["xmrn", "xmrp", "xmxn", "xmxp"]
    assert devices["xmxp"][1:5] == ["PX", "VBP", "VDD", "VDD"]
    _, lines = subcircuit(stage.build("end0").spice(), "starved_stage_end0")
    assert sorted(line[1:5] for line in lines) == [["VDD"] * 4, ["VSS"] * 4]


def stage_lines(text):
    _, lines = subcircuit(text, "ring_core")
    stages = [line for line in lines if re.match(r"xs\d+$", line[0])]
    return sorted(stages, key=lambda line: int(line[0][2:])), lines


def test_top_holds_bias_ring_and_buffer(ring13):
    _, cell = ring13
    ports, lines = subcircuit(cell.spice(), "adc_clock")
    assert ports == ["VDD", "VSS", "VSUB", "VCTRL", "OUT"]
    instances = {line[0]: line for line in lines}
    assert instances["xring"][1:] == ["VDD", "VSS", "VBP", "VBN", "OSC", "OSCB", "PREF", "NREF", "ring_core"]
    assert instances["xbias"][1:] == ["VCTRL", "VBP", "VBN", "VDD", "VSS", "PREF", "NREF", "bias_block"]
    assert instances["xbuffer"][1:] == ["OSCB", "OUT", "VDD", "VSS", "out_buffer"]
    assert len(instances) == 3


def test_every_node_loaded_alike(ring13):
    _, cell = ring13
    stages, _ = stage_lines(cell.spice())
    loads = [line[3] for line in stages]
    assert loads == [f"ld{number}" for number in range(1, 13)] + ["OSCB"]


def test_no_multiplier_on_own_subcircuits(ring13):
    _, cell = ring13
    text = cell.spice()
    ports, _ = subcircuit(text, "ring_core")
    assert ports == ["VDD", "VSS", "VBP", "VBN", "OSC", "OSCB", "PREF", "NREF"]
    stages, lines = stage_lines(text)
    assert len(stages) == 13 and len(lines) == 13 + 4 + 1
    for line in lines:
        assert line[-1].startswith("starved_stage")
        assert not any(re.match(r"(?i)m=", field) for field in line)
    assert not re.search(r"(?i)\bm\s*=", text)


def test_ring_is_closed(ring13):
    ring, cell = ring13
    stages, _ = stage_lines(cell.spice())
    inputs = [line[1] for line in stages]
    outputs = [line[2] for line in stages]
    assert outputs[-1] == "OSC"
    assert inputs == [outputs[-1]] + outputs[:-1]
    assert len(set(outputs)) == 13


def test_split_stage_lends_its_units_to_the_spare_slot(ring13):
    _, cell = ring13
    stages, lines = stage_lines(cell.spice())
    split = [line for line in stages if line[-1] == "starved_stage_ref"]
    assert len(split) == 1 and split[0][0] == "xs4"
    assert split[0][8:12] == ["nsx", "psx", "NREF", "PREF"]
    spare = [line for line in lines if line[0] == "xspare"][0]
    assert spare[1:5] == ["nsx", "psx", "NREF", "PREF"]
