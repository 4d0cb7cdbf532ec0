# ==========================================================================
# test_bias.py  bias block netlist, pins, grid and sizes
# ==========================================================================

from dataclasses import asdict, replace

import klayout.db as db
import pytest

from sulvo.prims.array import centroid_error
from sulvo.prims.mos import SizeError
from sulvo.vco.bias import Bias, BiasSizes
from sulvo.vco.ring import Ring, Sizes

PORTS = ["VCTRL", "VBP", "VBN", "VDD", "VSS", "P1", "N1"]
INNER_NETS = {"sd", "p2", "vcp", "vcn", "sx", "su"}

# name    role      d      g        s      b      W     L     fingers
TABLE = {
    "mvi":  ("bias_n", "VBP", "VCTRL", "sd",  "VSS", 11200, 1000, 2),
    "mdegc": ("bias_n", "sd", "VCTRL", "VSS", "VSS", 4720,  2000, 2),
    "mrpc": ("bias_p", "VBP", "vcp",   "P1",  "VDD", 12000, 1500, 2),
    "mopc": ("bias_p", "VBN", "vcp",   "p2",  "VDD", 12000, 1500, 2),
    "mbp":  ("bias_p", "vcp", "vcp",   "VDD", "VDD", 500,   5000, 1),
    "mrnc": ("bias_n", "VBN", "vcn",   "N1",  "VSS", 4000,  1500, 2),
    "mbn":  ("bias_n", "vcp", "VBN",   "VSS", "VSS", 500,   1500, 1),
    "mcn":  ("bias_n", "vcn", "vcn",   "VSS", "VSS", 420,   6000, 1),
    "mspb": ("startup_p", "sx", "VBP", "VDD", "VDD", 420,  1000, 1),
    "mspn": ("startup_p", "su", "VBN", "sx",  "VDD", 420,  1000, 1),
    "msdn": ("startup_n", "su", "VBN", "VSS", "VSS", 420,  1000, 1),
    "mssw": ("startup_n", "vcp", "su", "VSS", "VSS", 420,  1000, 1),
}

# units of the output array: mop (A), mcp (B) and the dummies
# unit  d      g      s      b
UNITS = {
    "d0": ("VDD", "VDD", "VDD", "VDD"),
    "a1": ("p2",  "VBP", "VDD", "VDD"),
    "a2": ("p2",  "VBP", "VDD", "VDD"),
    "b3": ("vcn", "VBP", "VDD", "VDD"),
    "a4": ("p2",  "VBP", "VDD", "VDD"),
    "a5": ("p2",  "VBP", "VDD", "VDD"),
    "d6": ("VDD", "VDD", "VDD", "VDD"),
}

# degeneration split between mdeg (gate on VDD) and mdegc (gate on VCTRL)
SPLITS = {
    "vctrl_only":  {"wdeg": 0,    "fdeg": 0, "wdegc": 2360, "fdegc": 2},
    "even":        {"wdeg": 1180, "fdeg": 1, "wdegc": 1180, "fdegc": 1},
    "quarter":     {"wdeg": 590,  "fdeg": 1, "wdegc": 1770, "fdegc": 3},
    "many":        {"wdeg": 1180, "fdeg": 2, "wdegc": 3540, "fdegc": 6},
    "wide_vctrl":  {"wdeg": 0,    "fdeg": 0, "wdegc": 4720, "fdegc": 4},
    "mdeg_wider":  {"wdeg": 2360, "fdeg": 1, "wdegc": 1180, "fdegc": 1},
    "mdegc_wider": {"wdeg": 1180, "fdeg": 1, "wdegc": 2360, "fdegc": 1},
    "least":       {"wdeg": 420,  "fdeg": 1, "wdegc": 420,  "fdegc": 1},
    "long":        {"wdeg": 1180, "fdeg": 1, "wdegc": 1180, "fdegc": 1, "ldeg": 8000},
}

# the whole degeneration on VDD, which the pushing study turned down
ON_VDD = {"wdeg": 2360, "fdeg": 2, "wdegc": 0, "fdegc": 0}

# the shipped block, mvi pushed right by the mdeg length, VDD wire above the NMOS row, and the splits
REGIMES = {"shipped": {}, "on_vdd": ON_VDD, "long_mdeg": {**ON_VDD, "ldeg": 8000},
           "wide_mdeg": {**ON_VDD, "wdeg": 4400}, **SPLITS}


@pytest.fixture(scope="module")
def bias(kit, bias_sizes):
    return Bias(kit, bias_sizes).build()


def gds(cell, path):
    cell.write_gds(path)
    return path.read_bytes()


def metal_nets(kit, cell):
    """Metal connectivity of a built cell, with net names from its labels and pins."""
    layout = cell.layout()
    extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, layout.cell(cell.name), []))
    stack = ("li", "mcon", "met1", "via1", "met2", "via2", "met3")
    layers = {key: extractor.make_layer(layout.layer(*kit.layer(key)), key) for key in stack}
    for key in stack:
        extractor.connect(layers[key])
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(layers[lower], layers[upper])
    for metal in ("li", "met1", "met2"):
        for kind in ("label", "pin"):
            texts = extractor.make_text_layer(layout.layer(*kit.layer(f"{metal}_{kind}")), f"{metal}_{kind}")
            extractor.connect(layers[metal], texts)
    extractor.extract_netlist()
    return extractor, layers["met1"]


def placed_devices(cell):
    """Name, cell, placement and nets of every transistor, the array's units included."""
    for instance in cell.instances:
        units = getattr(instance.cell, "units", None)
        if units is None:
            yield instance.name, instance.cell, instance.trans, instance.nets
            continue
        for _, unit in units:
            nets = {terminal: instance.nets[net] for terminal, net in unit.nets.items()}
            yield f"{instance.name}.{unit.name}", unit.cell, instance.trans * unit.trans, nets


def terminal_faults(kit, cell):
    """Every strap and gate pad must sit on the net of its terminal."""
    extractor, met1 = metal_nets(kit, cell)
    faults = []
    for name, device, trans, nets in placed_devices(cell):
        for terminal, key in (("d", "d_bar"), ("s", "s_bar"), ("g", "g_pad")):
            point = device.anchors[key].transformed(trans).center()
            net = extractor.probe_net(met1, point)
            found = net.expanded_name() if net else None
            if found != nets[terminal]:
                faults.append(f"{name}.{terminal} on {found}, not {nets[terminal]}")
    return faults


def subcircuits(text):
    """Port list and device lines of each subcircuit in a SPICE text."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if line.startswith(".subckt"):
            name = words[1]
            found[name] = (words[2:], [])
        elif line.startswith(".ends"):
            name = None
        elif name and line.startswith("x"):
            found[name][1].append(words)
    return found


def output_array(cell):
    return next(instance for instance in cell.instances if instance.name == "outputs")


# --------------------------------------------------------------------------
# netlist
# --------------------------------------------------------------------------
def test_netlist_reads_as_the_device_table(kit, bias):
    circuits = subcircuits(bias.spice())
    ports, lines = circuits["bias_block"]
    # the diffusion parameters after w and l are covered in tests/test_mos.py
    devices = sorted(words[:8] for words in lines if words[0] != "xoutputs")
    expected = []
    for name, (role, drain, gate, source, body, width, length, fingers) in TABLE.items():
        model = kit.device(kit.role(role)).model
        size = [f"w={width / fingers / 1000:g}", f"l={length / 1000:g}"]
        names = [f"x{name}"] if fingers == 1 else [f"x{name}_{index}" for index in range(fingers)]
        expected += [[item, drain, gate, source, body, model, *size] for item in names]
    assert devices == sorted(expected)
    assert len(devices) == 17
    assert ["xoutputs", "VDD", "p2", "vcn", "VBP", "bias_block_outputs"] in lines

    ports, lines = circuits["bias_block_outputs"]
    assert ports == ["VDD", "p2", "vcn", "VBP"]
    model = kit.device(kit.role("bias_p")).model
    units = sorted(words[:8] for words in lines)
    assert units == sorted([f"x{name}", *nets, model, "w=3", "l=1.5"] for name, nets in UNITS.items())


def test_references_left_the_block(bias):
    ports, lines = subcircuits(bias.spice())["bias_block"]
    assert ports[-2:] == ["P1", "N1"]
    names = {words[0][1:].split("_")[0] for words in lines}
    assert "mrp" not in names and "mrn" not in names
    sources = {words[0]: words[3] for words in lines}
    assert sources["xmrpc_0"] == sources["xmrpc_1"] == "P1"
    assert sources["xmrnc_0"] == sources["xmrnc_1"] == "N1"
    assert sum(words.count("P1") + words.count("N1") for words in lines) == 4


def test_roles_set_the_models(kit, bias):
    models = {line.split()[5] for line in bias.spice().splitlines() if line.startswith("x") and len(line.split()) > 6}
    assert models == {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8_lvt", "sky130_fd_pr__pfet_01v8"}


@pytest.mark.parametrize("change", REGIMES.values(), ids=REGIMES.keys())
def test_every_terminal_on_its_net(kit, bias_sizes, change):
    cell = Bias(kit, replace(bias_sizes, **change)).build()
    assert terminal_faults(kit, cell) == []
    extractor, _ = metal_nets(kit, cell)
    names = [net.name for net in extractor.netlist().circuit_by_name(cell.name).each_net() if net.name]
    assert sorted(names) == sorted(PORTS + list(INNER_NETS))


def test_planted_short_and_open_are_caught(kit, bias_sizes):
    shorted = Bias(kit, bias_sizes).build()
    vbp, vctrl = shorted.anchors["vbp"], shorted.anchors["vctrl"]
    shorted.rect("met2", vbp.left, vbp.bottom, vctrl.right, vbp.bottom + 300)
    assert any("VCTRL" in fault for fault in terminal_faults(kit, shorted))
    opened = Bias(kit, bias_sizes).build()
    track = next(box for net, layer, box in opened.labels if net == "vcn")
    middle = track.center().x
    opened.shapes["met1"] -= db.Region(db.Box(middle - 100, track.bottom, middle + 100, track.top))
    assert any(fault.startswith("mrnc.g") for fault in terminal_faults(kit, opened))


# --------------------------------------------------------------------------
# pins, labels and frame
# --------------------------------------------------------------------------
def test_ports_pins_and_labels(bias):
    assert bias.ports == PORTS
    pins = {net: (layer, box) for net, layer, box in bias.pins}
    assert sorted(pins) == sorted(PORTS) and len(bias.pins) == len(PORTS)
    assert {net: layer for net, (layer, _) in pins.items()} == {
        "VCTRL": "met2", "VBP": "met2", "VBN": "met2", "VDD": "met1", "VSS": "met1", "P1": "met2", "N1": "met2"}
    for net, (layer, box) in pins.items():
        assert (db.Region(box) - bias.region(layer)).is_empty()
        assert bias.anchors[net.lower()] == box
    labels = {net for net, _, _ in bias.labels}
    assert labels == INNER_NETS
    for net, layer, box in bias.labels:
        point = box.center()
        probe = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        assert not bias.region(layer).interacting(probe).is_empty()


def test_pins_reach_their_edges(bias):
    frame = bias.anchors["cell"]
    assert frame == bias.bbox()
    vbn, vbp, vctrl = bias.anchors["vbn"], bias.anchors["vbp"], bias.anchors["vctrl"]
    assert vbn.top == frame.top and vbp.top == frame.top
    assert bias.anchors["p1"].top == frame.top and bias.anchors["n1"].top == frame.top
    assert vctrl.bottom == frame.bottom
    assert vbn.center().x < frame.center().x < vbp.center().x
    assert bias.anchors["vdd"].center().y < bias.anchors["vss"].center().y
    assert bias.anchors["vdd"].width() == bias.anchors["vss"].width() == frame.width()


def test_one_lvtn_box_over_the_pmos_row(kit, bias):
    lvtn = bias.region("lvtn")
    assert lvtn.count() == 1
    pdiff = bias.region("diff") & bias.region("psdm")
    ndiff = bias.region("diff") & bias.region("nsdm")
    startup = db.Region()
    for instance in bias.instances:
        if instance.name in ("mspb", "mspn"):
            startup.insert(bias.anchor(instance, "diff"))
    assert startup.count() == 2
    assert (pdiff - lvtn - startup).is_empty()
    assert lvtn.separation_check(ndiff, 415).count() == 0
    assert lvtn.separation_check(startup, kit.rule("lvtn_to_pdiff")).count() == 0
    assert (lvtn & startup).is_empty()
    assert (lvtn & bias.region("tap")).is_empty()


# --------------------------------------------------------------------------
# grid
# --------------------------------------------------------------------------
@pytest.mark.parametrize("change", REGIMES.values(), ids=REGIMES.keys())
def test_every_coordinate_on_grid(kit, bias_sizes, change):
    layout = Bias(kit, replace(bias_sizes, **change)).build().layout()
    points = []
    for cell in layout.each_cell():
        for layer in layout.layer_indexes():
            for shape in cell.shapes(layer).each():
                if shape.is_text():
                    points.append((shape.text.x, shape.text.y))
                else:
                    points += [(point.x, point.y) for point in shape.polygon.each_point_hull()]
        points += [(instance.trans.disp.x, instance.trans.disp.y) for instance in cell.each_inst()]
    assert len(points) > 500
    assert all(x % kit.grid == 0 and y % kit.grid == 0 for x, y in points)


# --------------------------------------------------------------------------
# sizes
# --------------------------------------------------------------------------
@pytest.mark.parametrize("change", [
    {"lvi": 145}, {"ldeg": 145}, {"lcn": 145}, {"lbp": 345}, {"lref": 345}, {"wcn": 415},
    {**ON_VDD, "wdeg": 830}, {"wbp": 415}, {"wbn": 415}, {"wrp": 830}, {"wrp": 835}, {"wrn": 4002}, {"frp": 0},
    {"fvi": -1}, {"wvi": "5600"}, {"lvi": 500.0}, {"fcn": True}, {"fcp": 1.0}, {"wcp": None},
    {"wdegc": 415, "fdegc": 1}, {"wdegc": 835, "fdegc": 2}, {"wdegc": 1180, "fdegc": 0}, {**ON_VDD, "fdeg": 0},
    {"wdegc": 0, "fdegc": 1}, {**ON_VDD, "wdeg": 0}, {"fdeg": 2}, {"wdeg": 1180}, {"fdegc": -1},
    {"wdegc": 420, "fdegc": -1}, {"fdegc": "0"}, {"fdegc": False}, {"fdegc": 0.0}, {**ON_VDD, "wdegc": None},
    {**ON_VDD, "wdegc": 0.0}, {**ON_VDD, "wdegc": "0"}])
def test_size_past_a_limit_stops(kit, bias_sizes, change):
    with pytest.raises(SizeError):
        Bias(kit, replace(bias_sizes, **change))


@pytest.mark.parametrize("change", [
    {"lvi": 150}, {"lbp": 350}, {"lref": 350}, {"wcn": 420}, {"wbp": 420}, {"wbn": 420}, {**ON_VDD, "wdeg": 840},
    {"wdegc": 840}, {"wrp": 840, "wcp": 420}, {"wdegc": 420, "fdegc": 1}, {**ON_VDD, "wdegc": 420, "fdegc": 1}])
def test_size_at_a_limit_builds(kit, bias_sizes, change):
    cell = Bias(kit, replace(bias_sizes, **change)).build()
    assert terminal_faults(kit, cell) == []


def test_shipped_sizes_are_the_configuration(bias_sizes):
    assert bias_sizes.wdeg == bias_sizes.fdeg == 0
    assert (bias_sizes.wdegc, bias_sizes.fdegc) == (4720, 2)


def test_missing_size_is_named(bias_sizes):
    table = asdict(bias_sizes)
    del table["wdegc"]
    with pytest.raises(TypeError, match="wdegc"):
        BiasSizes(**table)


@pytest.mark.parametrize("sizes", [None, {"wvi": 5600}])
def test_bias_without_sizes_is_refused(kit, sizes):
    with pytest.raises(SizeError, match="BiasSizes from the configuration"):
        Bias(kit, sizes)


def test_unknown_size_is_refused(bias_sizes):
    with pytest.raises(TypeError):
        BiasSizes(**asdict(bias_sizes), wref=2000)
    assert BiasSizes.keys() == ["wvi", "lvi", "fvi", "wdeg", "ldeg", "fdeg", "wdegc", "fdegc", "wrp", "lref", "frp",
                                "wcp", "fcp", "wbp", "lbp", "fbp", "wrn", "frn", "wbn", "fbn", "wcn", "lcn", "fcn",
                                "wsu", "lsu", "fsu"]


# --------------------------------------------------------------------------
# degeneration split
# --------------------------------------------------------------------------
def degeneration(cell):
    """Device lines of mdeg and mdegc, by device name."""
    _, lines = subcircuits(cell.spice())["bias_block"]
    found = {"mdeg": [], "mdegc": []}
    for words in lines:
        name = words[0][1:].split("_")[0]
        if name in found:
            found[name].append(words)
    return found


def test_shipped_block_has_no_vdd_degeneration(bias):
    found = degeneration(bias)
    assert found["mdeg"] == []
    assert [words[:5] for words in found["mdegc"]] == [["xmdegc_0", "sd", "VCTRL", "VSS", "VSS"],
                                                       ["xmdegc_1", "sd", "VCTRL", "VSS", "VSS"]]
    assert "mdeg" not in {instance.name for instance in bias.instances}


def test_vdd_degeneration_has_no_mdegc(kit, bias_sizes):
    cell = Bias(kit, replace(bias_sizes, **ON_VDD)).build()
    found = degeneration(cell)
    assert found["mdegc"] == []
    assert [words[:5] for words in found["mdeg"]] == [["xmdeg_0", "sd", "VDD", "VSS", "VSS"],
                                                      ["xmdeg_1", "sd", "VDD", "VSS", "VSS"]]
    assert terminal_faults(kit, cell) == []


def test_vctrl_only_split_has_no_mdeg(kit, bias_sizes):
    cell = Bias(kit, replace(bias_sizes, **SPLITS["vctrl_only"])).build()
    found = degeneration(cell)
    assert found["mdeg"] == []
    assert [words[:8] for words in found["mdegc"]] == [
        [f"xmdegc_{index}", "sd", "VCTRL", "VSS", "VSS", "sky130_fd_pr__nfet_01v8", "w=1.18", "l=2"]
        for index in range(2)]
    assert terminal_faults(kit, cell) == []


@pytest.mark.parametrize("name", SPLITS)
def test_split_sets_the_fingers_and_gates(kit, bias_sizes, name):
    split = SPLITS[name]
    found = degeneration(Bias(kit, replace(bias_sizes, **split)).build())
    for device, gate, count in (("mdeg", "VDD", "fdeg"), ("mdegc", "VCTRL", "fdegc")):
        assert len(found[device]) == split[count]
        assert {(words[1], words[2], words[3]) for words in found[device]} <= {("sd", gate, "VSS")}


def test_no_degeneration_is_refused(kit, bias_sizes):
    with pytest.raises(SizeError, match="fdeg and fdegc are both 0") as error:
        Bias(kit, replace(bias_sizes, wdegc=0, fdegc=0))
    assert "\n" not in str(error.value)


def test_cut_vctrl_branch_is_caught(kit, bias_sizes):
    bias = Bias(kit, bias_sizes)
    cell = bias.build()
    pad, row = bias.anchor("mdegc", "g_pad"), bias.anchor("mvi", "diff")
    cell.shapes["met2"] -= db.Region(db.Box(pad.right + 100, row.bottom, pad.right + 300, row.top))
    assert [fault.split()[0] for fault in terminal_faults(kit, cell)] == ["mdegc.g"]


@pytest.mark.parametrize("name", SPLITS)
def test_split_keeps_the_pins(bias, kit, bias_sizes, name):
    cell = Bias(kit, replace(bias_sizes, **SPLITS[name])).build()
    assert cell.ports == PORTS
    assert sorted(cell.anchors) == sorted(bias.anchors)
    order = [cell.anchors[key].center().x for key in ("n1", "vbn", "p1", "vbp")]
    assert order == sorted(order)
    frame = cell.anchors["cell"]
    assert cell.anchors["vctrl"].bottom == frame.bottom and cell.anchors["vbp"].top == frame.top


@pytest.mark.parametrize("name", ["shipped", "vctrl_only", "many"])
def test_split_fits_under_the_ring(kit, sizes, name):
    top = Ring(kit, 13, config=None, **{**sizes, **REGIMES[name]}).build()
    assert top.name == "adc_clock"

    # the start-up column ends under the ring, so the block keeps the ring's width
    boxes = {instance.name: instance.cell.bbox().transformed(instance.trans) for instance in top.instances}
    assert boxes["bias"].right < boxes["ring"].right


def risers(bias, name):
    """met1 pieces from a device's source strap up to the VSS rail."""
    strap, vss = bias.anchor(name, "s_bar"), bias.cell.anchors["vss"]
    band = db.Region(db.Box(strap.left, strap.top, strap.right, vss.bottom))
    return list((bias.cell.region("met1") & band).each())


@pytest.mark.parametrize("ldeg, count", [(1070, 1), (1075, 2)])
@pytest.mark.parametrize("name, change", [("mdegc", {}), ("mdeg", ON_VDD)], ids=["shipped", "on_vdd"])
def test_wide_strap_rises_on_one_riser_a_source(kit, bias_sizes, ldeg, count, name, change):
    bias = Bias(kit, replace(bias_sizes, ldeg=ldeg, **change))
    bias.build()
    assert len(risers(bias, name)) == count
    assert all(piece.bbox().width() < kit.rule("met1_huge_width") for piece in risers(bias, name))


def test_many_fingers_rise_on_one_riser_a_source(kit, bias_sizes):
    bias = Bias(kit, replace(bias_sizes, **SPLITS["many"], ldeg=1000))
    bias.build()
    assert len(risers(bias, "mdegc")) == 4
    assert all(piece.bbox().width() < kit.rule("met1_huge_width") for piece in risers(bias, "mdegc"))
    assert len(risers(bias, "mdeg")) == 1


# --------------------------------------------------------------------------
# output array
# --------------------------------------------------------------------------
def test_outputs_share_a_centroid(kit, bias):
    outputs = output_array(bias).cell
    assert outputs.pattern == "DAABAAD"
    assert centroid_error(outputs, "A", "B") <= kit.grid
    assert centroid_error(outputs, "B", "A") <= kit.grid
    widths = {instance.cell.anchors["diff"].height() for _, instance in outputs.units}
    assert widths == {3000}


@pytest.mark.parametrize("change, pattern", [
    ({"wrp": 8000, "wcp": 4000}, "DABAD"), ({"fcp": 2, "wcp": 6000}, "DAABBAAD"),
    ({"fcp": 3, "wcp": 9000}, "DAABBBAAD"), ({"wrp": 18000}, "DAAABAAAD")])
def test_other_unit_counts_stay_centred(kit, bias_sizes, change, pattern):
    cell = Bias(kit, replace(bias_sizes, **change)).build()
    outputs = output_array(cell).cell
    assert outputs.pattern == pattern
    assert centroid_error(outputs, "A", "B") <= kit.grid
    assert terminal_faults(kit, cell) == []


@pytest.mark.parametrize("change, message", [
    ({"wcp": 4010}, "whole number of mcp units"), ({"wcp": 3990}, "whole number of mcp units"),
    ({"wrp": 8010, "wcp": 4000}, "whole number of mcp units"),
    ({"wrp": 4000, "wcp": 4000}, "both odd"), ({"wrp": 12000, "wcp": 4000}, "both odd")])
def test_unmatched_outputs_are_refused(kit, bias_sizes, change, message):
    with pytest.raises(SizeError, match=message):
        Bias(kit, replace(bias_sizes, **change))


@pytest.mark.parametrize("wcp, pattern", [(2000, "DAABAAD"), (4000, "DABAD")])
def test_mop_takes_units_of_mcp_width(kit, bias_sizes, wcp, pattern):
    sizes = replace(bias_sizes, wrp=8000, frp=2, wcp=wcp, fcp=1)
    cell = Bias(kit, sizes).build()
    outputs = output_array(cell).cell
    assert outputs.pattern == pattern
    assert {instance.cell.anchors["diff"].height() for _, instance in outputs.units} == {wcp}
    assert centroid_error(outputs, "A", "B") <= kit.grid
    assert terminal_faults(kit, cell) == []


def test_row_of_short_units_rises_over_the_channel(kit, bias_sizes):
    """Units narrower than the cascodes put the row's tracks under the channel's; the row rises."""
    sizes = replace(bias_sizes, wrp=8000, frp=2, wcp=2000, fcp=1, lref=1000)
    bias = Bias(kit, sizes)
    cell = bias.build()
    for net in ("p2", "vcn"):
        assert bias.row_tracks[net].center().y >= bias.tracks[net]
    assert terminal_faults(kit, cell) == []


def test_single_finger_mrpc_leaves_no_room_for_p1(kit, bias_sizes):
    bias = Bias(kit, replace(bias_sizes, frp=1, wrp=4000, fcp=2, wcp=8000))
    with pytest.raises(SizeError, match="no room on the mrpc source strap"):
        bias.build()


# --------------------------------------------------------------------------
# the reference depends only on its own sizes
# --------------------------------------------------------------------------
def test_stage_sizes_never_move_the_reference(kit, sizes, bias_sizes, tmp_path):
    stage = {key: value for key, value in sizes.items() if key in Sizes.keys()}
    reference = asdict(bias_sizes)
    baseline = gds(Bias(kit, bias_sizes).build(), tmp_path / "baseline.gds")
    for index, change in enumerate(({"wpcs": stage["wpcs"] // 2}, {"wncs": 2 * stage["wncs"], "lcs": 1000},
                                    {"l": 180})):
        ring = Ring(kit, 13, config=None, **{**stage, **change}, **reference)
        ring.stage.build()
        assert gds(Bias(kit, ring.bias_sizes).build(), tmp_path / f"after{index}.gds") == baseline
    for index, change in enumerate(({"wrp": 8400, "wcp": 4200}, {"lref": 550}, {"wcn": 1000})):
        assert gds(Bias(kit, replace(bias_sizes, **change)).build(), tmp_path / f"sized{index}.gds") != baseline
