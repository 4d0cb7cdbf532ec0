# ==========================================================================
# bias.py  V-to-I stage and cascoded bias mirrors
# ==========================================================================

from dataclasses import dataclass, fields

import klayout.db as db

from sulvo.cell import Cell
from sulvo.prims.array import DUMMY, Array, common_centroid
from sulvo.prims.mos import Mos, SizeError
from sulvo.prims.tap import RAIL_WIDTH, tap_half, tap_rail

PORTS = {
    "VCTRL": "input",
    "VBP":   "bias",
    "VBN":   "bias",
    "VDD":   "supply",
    "VSS":   "ground",
    "P1":    "bias",
    "N1":    "bias",
}
INNER_NETS = ("sd", "p2", "vcp", "vcn", "sx", "su")


@dataclass(frozen=True)
class BiasSizes:
    """Widths are totals over all fingers, in nm like the lengths.

    Every size comes from the configuration, so none has a default here.
    """

    wvi: int
    lvi: int
    fvi: int
    wdeg: int
    ldeg: int
    fdeg: int
    wdegc: int
    fdegc: int
    wrp: int
    lref: int
    frp: int
    wcp: int
    fcp: int
    wbp: int
    lbp: int
    fbp: int
    wrn: int
    frn: int
    wbn: int
    fbn: int
    wcn: int
    lcn: int
    fcn: int
    wsu: int
    lsu: int
    fsu: int

    @classmethod
    def keys(cls):
        return [item.name for item in fields(cls)]


# --------------------------------------------------------------------------
# devices
# --------------------------------------------------------------------------
# name     role      d      g        s      b      width    length  fingers
DEVICES = (
    ("mvi",   "bias_n", "VBP", "VCTRL", "sd",  "VSS", "wvi",   "lvi",  "fvi"),
    ("mdeg",  "bias_n", "sd",  "VDD",   "VSS", "VSS", "wdeg",  "ldeg", "fdeg"),
    ("mdegc", "bias_n", "sd",  "VCTRL", "VSS", "VSS", "wdegc", "ldeg", "fdegc"),
    ("mrpc",  "bias_p", "VBP", "vcp",   "P1",  "VDD", "wrp",   "lref", "frp"),
    ("mop",   "bias_p", "p2",  "VBP",   "VDD", "VDD", "wrp",   "lref", "frp"),
    ("mopc",  "bias_p", "VBN", "vcp",   "p2",  "VDD", "wrp",   "lref", "frp"),
    ("mcp",   "bias_p", "vcn", "VBP",   "VDD", "VDD", "wcp",   "lref", "fcp"),
    ("mbp",   "bias_p", "vcp", "vcp",   "VDD", "VDD", "wbp",   "lbp",  "fbp"),
    ("mrnc",  "bias_n", "VBN", "vcn",   "N1",  "VSS", "wrn",   "lref", "frn"),
    ("mbn",   "bias_n", "vcp", "VBN",   "VSS", "VSS", "wbn",   "lref", "fbn"),
    ("mcn",   "bias_n", "vcn", "vcn",   "VSS", "VSS", "wcn",   "lcn",  "fcn"),
    ("mspb",  "startup_p", "sx", "VBP", "VDD", "VDD", "wsu",   "lsu",  "fsu"),
    ("mspn",  "startup_p", "su", "VBN", "sx",  "VDD", "wsu",   "lsu",  "fsu"),
    ("msdn",  "startup_n", "su", "VBN", "VSS", "VSS", "wsu",   "lsu",  "fsu"),
    ("mssw",  "startup_n", "vcp", "su", "VSS", "VSS", "wsu",   "lsu",  "fsu"),
)

# VBP mirror outputs drawn as one row of units of mcp's finger width
OUTPUTS = {"A": "mop", "B": "mcp"}

# gate pads that carry a via1 up to met2
GATE_VIAS = ("mvi", "mrpc", "mopc", "mbn", "mdegc", "mspb", "mspn", "msdn", "mssw")

# degeneration left of mvi, from left to right
DEGENERATION = ("mdegc", "mdeg")

# rows from left to right: device, gate pad on the right, gate pad and source on top
PMOS_ROW = (("mbp", False, False), ("mopc", False, True), ("mrpc", False, True))
NMOS_ROW = (("mcn", False, True), ("mrnc", False, False), ("mbn", False, True),
            ("mdegc", True, True), ("mdeg", True, True), ("mvi", True, False))

# start-up column right of mvi: the switch and the detector in the NMOS row,
# the pull-up on VBP and the one on VBN under them, the latter under the
# detector so that VBN and su each drop on one straight met2 line
STARTUP_N = (("mssw", True, True), ("msdn", True, True))
STARTUP_P = (("mspb", False, False), ("mspn", True, True))

ORIENTATIONS = {(False, False): db.Trans.R0, (False, True): db.Trans.M0,
                (True, False): db.Trans.M90, (True, True): db.Trans.R180}


def split_width(sizes, width, count, grid):
    total, fingers = getattr(sizes, width), getattr(sizes, count)
    for key, value in ((width, total), (count, fingers)):
        if isinstance(value, bool) or not isinstance(value, int):
            raise SizeError(f"{key} must be an integer, not {value!r}")
    if fingers < 1:
        raise SizeError(f"{count} must be a whole number from 1, not {fingers}")
    if total % (fingers * grid):
        raise SizeError(f"{width} = {total} nm does not split into {fingers} fingers on the {grid} nm grid")
    return total // fingers


def left_out(sizes, width, count):
    """True when a degeneration device is given zero fingers and zero width."""
    total, fingers = getattr(sizes, width), getattr(sizes, count)
    if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers > 0:
        return False
    if fingers < 0:
        raise SizeError(f"{count} must be a whole number from 0, not {fingers}")
    if isinstance(total, bool) or not isinstance(total, int) or total != 0:
        raise SizeError(f"{count} = 0 leaves the device out, so {width} must be 0, not {total!r}")
    return True


class Bias:
    """The bias block, one PMOS row over its VDD rail and one NMOS row under its VSS rail.

    The mirror references stand in the ring, so P1 and N1 leave the block on
    met2 at the top edge. The VBP outputs mop and mcp share one common-centroid
    row of units of mcp's finger width, raised so that its VBP gate track clears the VDD
    rail, and that track carries VBP to mrpc and past the row's right end. The
    p2, vcp and vcn nets cross on three met1 tracks in the channel left of the
    row and join its met2 tracks at its left end. met2 climbs over the devices
    wherever a track or a bus is crossed. The degeneration stands left of mvi,
    mdegc outermost, and either part can be left out with zero fingers.
    """

    def __init__(self, kit, sizes):
        if not isinstance(sizes, BiasSizes):
            raise SizeError(f"the bias block needs BiasSizes from the configuration, not {sizes!r}")
        self.kit = kit
        self.sizes = sizes
        self.mos = {}
        self.nets = {}
        unit_widths = {}
        for name, role, drain, gate, source, body, width, length, count in DEVICES:
            if name in DEGENERATION and left_out(self.sizes, width, count):
                continue
            per_finger = split_width(self.sizes, width, count, kit.grid)
            self.nets[name] = {"d": drain, "g": gate, "s": source, "b": body}
            if name in OUTPUTS.values():
                unit_widths[name] = per_finger
                continue
            try:
                self.mos[name] = Mos(kit, kit.role(role), per_finger, getattr(self.sizes, length),
                                     getattr(self.sizes, count), gate_via=name in GATE_VIAS)
            except SizeError as error:
                raise SizeError(f"{name} ({width}, {length}, {count}): {error}") from None
        if not any(name in self.mos for name in DEGENERATION):
            raise SizeError("fdeg and fdegc are both 0, which leaves mvi without degeneration; "
                            "give mdeg or mdegc at least one finger")
        self.degeneration = [name for name in DEGENERATION if name in self.mos]
        self.outputs = self.output_array(unit_widths)

    @property
    def name(self):
        return "bias_block"

    def output_array(self, unit_widths):
        sizes = self.sizes
        unit = unit_widths["mcp"]
        if sizes.wrp % unit:
            raise SizeError(f"mop (wrp = {sizes.wrp} nm) is not a whole number of mcp units "
                            f"(wcp / fcp = {unit} nm), so the two cannot share one array")
        units = self.mop_units = sizes.wrp // unit
        if units % 2 and sizes.fcp % 2:
            raise SizeError(f"mop takes {units} units and mcp fcp = {sizes.fcp}, both odd, "
                            f"so mop and mcp cannot share a centroid")
        pattern = DUMMY + common_centroid("A", "B", (units, sizes.fcp)) + DUMMY
        nets = {letter: (self.nets[name]["d"], self.nets[name]["g"], self.nets[name]["s"])
                for letter, name in OUTPUTS.items()}
        try:
            return Array(self.kit, self.kit.role("bias_p"), unit, sizes.lref, pattern, nets=nets,
                         dummy="VDD", body="VDD", name=f"{self.name}_outputs")
        except SizeError as error:
            raise SizeError(f"mop and mcp (wrp, wcp, lref): {error}") from None

    # ----------------------------------------------------------------------
    # helpers
    # ----------------------------------------------------------------------
    def place(self, cell, name, left, bottom, pad_right, on_top):
        mos = self.mos[name]
        x = left + (mos.diff_length() if pad_right else 0)
        y = bottom + (mos.w if on_top else 0)
        trans = db.Trans(ORIENTATIONS[(pad_right, on_top)], x, y)
        self.placed[name] = cell.place(self.built[mos.name], name, self.nets[name], trans)

    def anchor(self, name, key):
        return self.cell.anchor(self.placed[name], key)

    def column(self, name, index):
        point = self.placed[name].trans * db.Point(self.mos[name].column(index), 0)
        return point.x

    def right_of(self, name):
        return self.anchor(name, "diff").right

    def tap_half(self):
        return tap_half(self.kit)

    def strap_half(self):
        return self.mos["mopc"].strap_half()

    def wire_half(self):
        return self.kit.rule("via1_size") // 2 + self.kit.rule("met2_enclose_via1")

    def wire_end(self):
        return self.kit.rule("via1_size") // 2 + self.kit.rule("met2_enclose_via1_end")

    def via_reach(self):
        return self.kit.rule("via1_size") // 2 + self.kit.rule("met1_enclose_via1_end")

    def via2_side(self):
        return self.kit.rule("via2_size") // 2 + self.kit.rule("met2_enclose_via2")

    def via2_end(self):
        return self.kit.rule("via2_size") // 2 + self.kit.rule("met2_enclose_via2_end")

    # ----------------------------------------------------------------------
    # layout
    # ----------------------------------------------------------------------
    def build(self):
        self.cell = Cell(self.kit, self.name, ports=PORTS)
        self.built, self.placed, self.edges = {}, {}, {}
        for mos in self.mos.values():
            if mos.name not in self.built:
                self.built[mos.name] = mos.build()
        self.place_instances()
        self.route_channel()
        self.route_terminals()
        self.route_degeneration()
        self.route_startup()
        self.draw_frame()
        self.route_edges()
        self.draw_rails()
        self.draw_wells()
        self.add_pins()
        return self.cell

    # ----------------------------------------------------------------------
    # placement
    # ----------------------------------------------------------------------
    def place_instances(self):
        rule, cell = self.kit.rule, self.cell
        outputs = self.output_row = self.outputs.build()
        spacing = rule("met1_spacing")
        m2_spacing = rule("met2_spacing")
        half = self.strap_half()
        wire, wire_end, along = self.wire_half(), self.wire_end(), self.via_reach()
        pad = self.built[self.mos["mopc"].name].anchors["g_pad"]
        pad_depth = -pad.bottom
        gap = self.gap = -pad.left + spacing
        rail_half = RAIL_WIDTH // 2

        # PMOS row on the VDD rail
        y_p = rail_half + spacing + pad_depth
        x = 0
        for name, pad_right, on_top in PMOS_ROW:
            self.place(cell, name, x, y_p, pad_right, on_top)
            x = self.right_of(name) + gap

        # channel tracks; the output row stands higher, so its gate stubs clear the VDD rail
        p_top = max(self.anchor(name, key).top for name, _, _ in PMOS_ROW for key in ("g_pad", "s_bar", "d_bar"))
        pitch = 2 * half + spacing
        tracks = self.tracks = {"p2": p_top + spacing + half}
        tracks["vcp"] = tracks["p2"] + pitch
        tracks["vcn"] = tracks["vcp"] + pitch
        metal = outputs.region("met1").bbox()
        y_outputs = rail_half + spacing - metal.bottom

        # a row of short units rises until its p2 and vcn tracks lie level with
        # or above the channel's, so the risers at its left end climb
        for net in ("p2", "vcn"):
            local = outputs.tracks[net][0].center().y
            y_outputs = max(y_outputs, tracks[net] - local)
        y_outputs = -(-y_outputs // self.kit.grid) * self.kit.grid
        y_n = max(tracks["vcn"] + half, y_outputs + metal.top) + spacing + pad_depth

        # mrnc stands under the drain column of mopc, so the VBN climb runs straight
        self.x_vbn = self.column("mopc", 1)
        x = self.x_vbn - self.mos["mrnc"].column(1)
        self.place(cell, "mrnc", x, y_n, False, False)
        self.place(cell, "mcn", x - gap - self.mos["mcn"].diff_length(), y_n, False, True)

        # mbn moves right until its drain drop clears the cascode gate climbs at the vcp track
        mbn = self.mos["mbn"]
        clearance = 2 * (rule("via1_size") // 2 + rule("met2_enclose_via1_end")) + m2_spacing
        x = self.right_of("mrnc") + gap
        for name in ("mopc", "mrpc"):
            climb = self.anchor(name, "g_pad").center().x
            if abs(x + mbn.column(1) - climb) < clearance:
                x = climb + clearance - mbn.column(1)
        self.place(cell, "mbn", x, y_n, False, True)

        # P1 climbs from the mrpc source strap right of the VBN gate bus and clear of the mbn drain drop
        self.bus_end = self.anchor("mbn", "g_pad").center().x + wire_end
        strap = self.anchor("mrpc", "s_bar")
        x_p1 = max(strap.left + along, self.bus_end + m2_spacing + wire)
        drop = self.column("mbn", 1)
        if abs(x_p1 - drop) < wire + m2_spacing + along:
            x_p1 = drop + wire + m2_spacing + along
        if x_p1 + along > strap.right:
            raise SizeError(f"the P1 via finds no room on the mrpc source strap right of the VBN bus; "
                            f"frp = {self.sizes.frp} is too few fingers against frn = {self.sizes.frn}")
        self.x_p1 = x_p1

        # output row right of mrpc, its met2 tracks clear of the P1 climb and the mbn drain drop
        frame = outputs.anchors["tracks"]
        contact = outputs.anchor(outputs.units[0][1], "g_pad").center().x - rule("licon_size") // 2
        clear = max(x_p1 + wire, drop + along) + m2_spacing
        # The raised row puts its first gate contact level with the mrpc diffusion, whose
        # psdm edge that contact must clear.
        contact_to_pdiff = rule("poly_licon_to_psdm") + rule("implant_enclose_diff")
        x_outputs = max(self.right_of("mrpc") + contact_to_pdiff - contact, clear - frame.left)
        shift = self.output_shift = db.Trans(x_outputs, y_outputs)
        self.placed["outputs"] = cell.place(outputs, "outputs", {net: net for net in outputs.ports}, shift)
        frame = self.row_frame = frame.transformed(shift)
        self.row_tracks = {net: boxes[0].transformed(shift) for net, boxes in outputs.tracks.items()}

        # VCTRL drops to the bottom edge right of the VBP climb, which clears the output row
        mvi = self.mos["mvi"]
        x_vbp = frame.right + m2_spacing + wire
        lengths = sum(self.mos[name].diff_length() + gap for name in self.degeneration)
        x_mvi = max(self.right_of("mbn") + gap + lengths, x_vbp - mvi.diff_length() + mvi.column(1))
        self.place(cell, "mvi", x_mvi, y_n, True, False)
        self.x_vbp = self.column("mvi", 1)
        self.x_vctrl = self.anchor("mvi", "g_pad").center().x

        # degeneration left of mvi, drains down on sd
        x = x_mvi
        for name in reversed(self.degeneration):
            x -= gap + self.mos[name].diff_length()
            self.place(cell, name, x, y_n, True, True)

        self.y_p, self.y_n = y_p, y_n
        self.place_startup()

    def place_startup(self):
        """The start-up column right of mvi and the VCTRL drop.

        The switch's drain strap and the VBP pull-up's gate pad clear the mvi
        gate pad and the VDD riser of mdeg on met1. The switch's drain drop
        and the pull-up's gate drop each carry a via2, and both clear the
        VCTRL drop on met2.
        """
        rule, gap = self.kit.rule, self.gap
        spacing, m2_spacing = rule("met1_spacing"), rule("met2_spacing")
        switch, pull_up = self.mos["mssw"], self.mos["mspb"]
        landing = max(self.via2_side(), self.wire_half())
        metal1 = self.anchor("mvi", "g_pad").right
        if "mdeg" in self.mos:
            metal1 += spacing + 2 * self.strap_half()
        metal2 = self.x_vctrl + self.wire_half() + m2_spacing + landing

        # left edges of the switch and of the VBP pull-up, which the detector's column ties together
        pad = self.built[pull_up.name].anchors["g_pad"]
        drain = switch.diff_length() - switch.column(1)
        x_switch = max(metal1 + spacing, metal2 - drain)
        x_pull_up = max(metal1 + spacing - pad.left, metal2 - pad.center().x)
        shift = switch.diff_length() - pull_up.diff_length()
        x = max(x_switch, x_pull_up - shift)
        x = -(-x // self.kit.grid) * self.kit.grid
        for name, pad_right, on_top in STARTUP_N:
            self.place(self.cell, name, x, self.y_n, pad_right, on_top)
            x = self.right_of(name) + gap

        # the VBN pull-up under the detector, the VBP pull-up left of it
        x = self.anchor("msdn", "diff").left
        (_, *left), (_, *under) = STARTUP_P
        self.place(self.cell, "mspn", x, self.y_p, *under)
        self.place(self.cell, "mspb", x - gap - pull_up.diff_length(), self.y_p, *left)

    # ----------------------------------------------------------------------
    # routing
    # ----------------------------------------------------------------------
    def route_channel(self):
        """p2, vcp and vcn on met1 tracks in the channel, sd between the degeneration and mvi."""
        rule, cell, tracks = self.kit.rule, self.cell, self.tracks
        spacing = rule("met1_spacing")
        half = self.strap_half()
        wire, wire_end, along = self.wire_half(), self.wire_end(), self.via_reach()

        # mbp diode
        gate = self.anchor("mbp", "g_pad")
        drain = self.anchor("mbp", "d_bar")
        cell.rect("met1", gate.left, gate.bottom, gate.right, tracks["vcp"] + half)
        cell.rect("met1", gate.left, drain.bottom, drain.right, drain.top)
        reach = {"vcp": [gate.left, gate.right], "p2": [], "vcn": []}

        # p2 from the last source column of mopc
        mopc = self.mos["mopc"]
        x = self.column("mopc", mopc.fingers - mopc.fingers % 2)
        strap = self.anchor("mopc", "s_bar")
        cell.rect("met1", x - half, strap.bottom, x + half, tracks["p2"] + half)
        reach["p2"] += [x - half, x + half]

        # p2 and vcn rise to the row's met2 tracks at its left end, vcn outermost
        x_vcn = self.row_frame.left + along
        x_p2 = x_vcn + along + spacing + half
        for net, x in (("vcn", x_vcn), ("p2", x_p2)):
            y = self.row_tracks[net].center().y
            cell.rect("met1", x - half, tracks[net] - half, x + half, y)
            cell.via("via1", x, y)
            reach[net] += [x - half, x + half]

        # cascode gates over the p2 track on met2
        for name in ("mopc", "mrpc"):
            center = self.anchor(name, "g_pad").center()
            cell.rect("met2", center.x - wire, center.y - wire_end, center.x + wire, tracks["vcp"])
            pads = cell.via("via1", center.x, tracks["vcp"])
            reach["vcp"] += [pads[0].left, pads[0].right]

        # mcn diode and the mrnc gate
        gate = self.anchor("mcn", "g_pad")
        cascode_gate = self.anchor("mrnc", "g_pad")
        cell.rect("met1", gate.left, tracks["vcn"] - half, gate.right, gate.top)
        cell.rect("met1", gate.left, cascode_gate.bottom, cascode_gate.right, cascode_gate.top)
        reach["vcn"] += [gate.left, gate.right]

        # sd joins facing straps
        drain, source = self.anchor(self.degeneration[0], "d_bar"), self.anchor("mvi", "s_bar")
        cell.label("sd", "met1", cell.rect("met1", drain.left, source.bottom, source.right, source.top))

        # mbn drain to vcp on met2, across the vcn track
        x = self.column("mbn", 1)
        y = self.anchor("mbn", "d_bar").center().y
        cell.via("via1", x, y, horizontal=False)
        cell.rect("met2", x - wire, tracks["vcp"], x + wire, y)
        pads = cell.via("via1", x, tracks["vcp"])
        reach["vcp"] += [pads[0].left, pads[0].right]

        # channel tracks
        for net in ("p2", "vcp", "vcn"):
            y = tracks[net]
            cell.label(net, "met1", cell.rect("met1", min(reach[net]), y - half, max(reach[net]), y + half))

    def route_terminals(self):
        """Drain vias of the VBN and VBP wires and source vias of the P1 and N1 wires."""
        cell, along = self.cell, self.via_reach()
        for name, x in (("mopc", self.x_vbn), ("mrnc", self.x_vbn), ("mrpc", self.column("mrpc", 1)),
                        ("mvi", self.x_vbp)):
            cell.via("via1", x, self.anchor(name, "d_bar").center().y, horizontal=False)

        # pads kept inside their straps
        self.sources = {}
        for net, name, x in (("P1", "mrpc", self.x_p1), ("N1", "mrnc", None)):
            strap = self.anchor(name, "s_bar")
            x = strap.left + along if x is None else x
            cell.via("via1", x, strap.center().y)
            self.sources[net] = db.Point(x, strap.center().y)

    def route_degeneration(self):
        """The mdegc gate on VCTRL and the mdeg gate on VDD."""
        rule, cell = self.kit.rule, self.cell
        spacing = rule("met1_spacing")
        m2_spacing = rule("met2_spacing")
        half = self.strap_half()
        wire, wire_end, along = self.wire_half(), self.wire_end(), self.via_reach()

        # The VBP climb walls mdegc off from VCTRL on met2, so VCTRL passes under it on a
        # met1 lane just above the mvi source strap and goes on to the mdegc gate on met2.
        clear_below = self.anchor("mvi", "s_bar").top + spacing
        if "mdegc" in self.mos:
            pad = self.anchor("mvi", "g_pad")
            y = clear_below + half
            x = self.x_vbp - wire - m2_spacing - wire_end
            cell.rect("met1", pad.left, pad.bottom, pad.right, y + half)
            cell.rect("met1", x - along, y - half, pad.right, y + half)
            cell.via("via1", x, y)
            gate = self.anchor("mdegc", "g_pad").center()
            cell.rect("met2", gate.x - wire, y - wire, x, y + wire)
            cell.rect("met2", gate.x - wire, y - wire, gate.x + wire, gate.y + wire_end)
            clear_below = y + half + spacing

        # The VDD wire to the mdeg gate crosses mvi between its straps where they leave
        # room, and runs above the NMOS row otherwise.
        self.n_top = cell.region("met1").bbox().top
        self.lane = None
        if "mdeg" in self.mos:
            gate = self.anchor("mdeg", "g_pad")
            clear_above = self.anchor("mvi", "d_bar").center().y - wire_end - spacing
            vdd_left = self.anchor("mvi", "g_pad").right + spacing
            self.lane_edges = (vdd_left, vdd_left + 2 * half)
            if clear_below <= gate.bottom and gate.top <= clear_above:
                self.lane = cell.rect("met1", gate.left, gate.bottom, vdd_left + 2 * half, gate.top)
            else:
                top = self.n_top + spacing + 2 * half
                self.lane = cell.rect("met1", gate.left, self.n_top + spacing, vdd_left + 2 * half, top)
                cell.rect("met1", gate.left, gate.bottom, gate.right, self.lane.top)
                self.n_top = self.lane.top

    def route_startup(self):
        """VBP, VBN and vcp to the start-up column, and su and sx inside it.

        VBN, VBP and vcp cross the block on met3, VBN from its drop at the
        mopc drain, VBP from the lower end of its drop beside the output row
        and vcp from the mbn drain drop.
        """
        rule, cell = self.kit.rule, self.cell
        m2_spacing = rule("met2_spacing")
        half3 = max(rule("met3_width") // 2, rule("via2_size") // 2 + rule("met3_enclose_via2"))
        wire, wire_end = self.wire_half(), self.wire_end()

        # VBP on met3 at the height of the pull-ups' upper straps, down to the VBP pull-up's gate
        pad = self.anchor("mspb", "g_pad").center()
        y_vbp = self.anchor("mspn", "s_bar").center().y
        for x in (self.x_vbp, pad.x):
            cell.via("via2", x, y_vbp, horizontal=False)
        cell.rect("met3", self.x_vbp, y_vbp - half3, pad.x, y_vbp + half3)
        track = self.row_tracks["VBP"].center().y
        cell.rect("met2", self.x_vbp - wire, min(y_vbp, track), self.x_vbp + wire, max(y_vbp, track) + wire)
        cell.rect("met2", pad.x - wire, pad.y - wire_end, pad.x + wire, y_vbp)

        # sx joins the VBP pull-up's drain to the VBN pull-up's source over the drain column of the latter
        drain, source = self.anchor("mspb", "d_bar"), self.anchor("mspn", "s_bar")
        cell.label("sx", "met1", cell.rect("met1", drain.left, source.bottom, source.right, source.top))

        # su from the VBN pull-up's drain up through the detector's drain to the switch's gate
        x_su = self.column("msdn", 1)
        low, high = self.anchor("mspn", "d_bar"), self.anchor("msdn", "d_bar")
        gate = self.anchor("mssw", "g_pad").center()
        for strap in (low, high):
            cell.via("via1", x_su, strap.center().y, horizontal=False)
        cell.label("su", "met1", low)
        cell.rect("met2", x_su - wire, low.center().y, x_su + wire, gate.y + wire)
        cell.rect("met2", gate.x - wire_end, gate.y - wire, x_su + wire, gate.y + wire)

        # VBN on met3 above the mbn gate bus, then down to both gates on VBN
        bus_y = self.anchor("mbn", "g_pad").center().y
        y_vbn = bus_y + wire + m2_spacing + self.via2_end()
        y_vbn = -(-y_vbn // self.kit.grid) * self.kit.grid
        x_vbn = self.anchor("msdn", "g_pad").center().x
        bottom = self.anchor("mspn", "g_pad").center().y
        for x in (self.x_vbn, x_vbn):
            cell.via("via2", x, y_vbn, horizontal=False)
        cell.rect("met3", self.x_vbn, y_vbn - half3, x_vbn, y_vbn + half3)
        cell.rect("met2", x_vbn - wire, bottom - wire_end, x_vbn + wire, y_vbn)

        # vcp on met3 from the mbn drain drop to the switch's drain
        x_mbn = self.column("mbn", 1)
        y_vcp = (self.tracks["vcp"] + self.anchor("mbn", "d_bar").center().y) // 2 // self.kit.grid * self.kit.grid
        x_switch = self.column("mssw", 1)
        strap = self.anchor("mssw", "d_bar")
        for x in (x_mbn, x_switch):
            cell.via("via2", x, y_vcp, horizontal=False)
        cell.rect("met3", x_mbn, y_vcp - half3, x_switch, y_vcp + half3)
        cell.via("via1", x_switch, strap.center().y, horizontal=False)
        cell.rect("met2", x_switch - wire, y_vcp, x_switch + wire, strap.center().y)

    # ----------------------------------------------------------------------
    # frame, edges and rails
    # ----------------------------------------------------------------------
    def draw_frame(self):
        rule = self.kit.rule
        spacing = rule("met1_spacing")
        self.y_vss = self.n_top + spacing + RAIL_WIDTH // 2
        self.top = self.y_vss + self.tap_half() + rule("implant_enclose_diff")
        self.bottom = -(self.tap_half() + rule("nwell_enclose_ntap"))
        box = self.cell.bbox()
        self.left = box.left - spacing // 2
        self.right = box.right + spacing // 2

    def route_edges(self):
        """VBN, P1, N1 and VBP up to the top edge, VCTRL down to the bottom edge."""
        cell, edges, top = self.cell, self.edges, self.top
        wire, wire_end = self.wire_half(), self.wire_end()
        x_vbn, x_vbp = self.x_vbn, self.x_vbp

        # VBN from the mopc drain, with the mbn gate bus
        edges["VBN"] = cell.rect("met2", x_vbn - wire, self.anchor("mopc", "d_bar").center().y - wire_end,
                                 x_vbn + wire, top)
        y = self.anchor("mbn", "g_pad").center().y
        cell.rect("met2", x_vbn - wire, y - wire, self.bus_end, y + wire)

        # P1 and N1
        for net in ("P1", "N1"):
            point = self.sources[net]
            edges[net] = cell.rect("met2", point.x - wire, point.y - wire, point.x + wire, top)

        # VBP along the row's gate track from the mrpc drain
        y = self.row_tracks["VBP"].center().y
        x = self.column("mrpc", 1)
        drain_y = self.anchor("mrpc", "d_bar").center().y
        cell.rect("met2", x - wire, y - wire, x_vbp + wire, y + wire)
        cell.rect("met2", x - wire, min(y, drain_y), x + wire, max(y, drain_y))
        edges["VBP"] = cell.rect("met2", x_vbp - wire, y - wire, x_vbp + wire, top)

        # VCTRL
        y = self.anchor("mvi", "g_pad").center().y
        edges["VCTRL"] = cell.rect("met2", self.x_vctrl - wire, self.bottom, self.x_vctrl + wire, y + wire_end)

    def draw_rails(self):
        """Rails with taps, and the sources tied to them."""
        rule, cell = self.kit.rule, self.cell
        half = self.strap_half()
        vdd = self.edges["VDD"] = self.rail(cell, 0, "n")
        vss = self.edges["VSS"] = self.rail(cell, self.y_vss, "p")
        if self.lane is not None:
            vdd_left, vdd_right = self.lane_edges
            cell.rect("met1", vdd_left, vdd.bottom, vdd_right, self.lane.top)
        straps = [self.anchor("mbp", "s_bar"), self.anchor("mspb", "s_bar")]
        straps += [cell.anchor(unit, "s_bar").transformed(self.output_shift) for _, unit in self.output_row.units]
        for strap in straps:
            cell.rect("met1", strap.left, vdd.bottom, strap.right, strap.top)
        # A wide strap rises to VSS on one riser per source column, because a solid block
        # would become huge metal once the ring's VSS rail joins it above the block.
        for name in ("mcn", "mbn", *self.degeneration, "mssw", "msdn"):
            strap = self.anchor(name, "s_bar")
            if strap.width() < rule("met1_huge_width"):
                cell.rect("met1", strap.left, strap.bottom, strap.right, vss.top)
                continue
            for index in range(0, self.mos[name].fingers + 1, 2):
                x = self.column(name, index)
                cell.rect("met1", x - half, strap.bottom, x + half, vss.top)

    def draw_wells(self):
        """Implants, the n-well and the low-Vt layer."""
        rule, cell = self.kit.rule, self.cell
        grow = rule("implant_enclose_diff")
        row = self.output_row.anchors["row"].transformed(self.output_shift)
        for names, startup, implant in ((PMOS_ROW, STARTUP_P, "psdm"), (NMOS_ROW, STARTUP_N, "nsdm")):
            area = db.Box()
            for name, _, _ in names:
                if name in self.placed:
                    area += self.anchor(name, "diff")
            if names is PMOS_ROW:
                area += row
            low_vt = db.Box(area)
            for name, _, _ in startup:
                area += self.anchor(name, "diff")
            cell.box(implant, area.enlarged(grow, grow))
            if names is PMOS_ROW:
                well = rule("nwell_enclose_pdiff")
                cell.anchors["nwell"] = cell.rect("nwell", self.left, self.bottom, self.right, area.top + well)
                grow_vt = rule("lvtn_enclose_gate")
                cell.box("lvtn", low_vt.enlarged(grow_vt, grow_vt))

    # ----------------------------------------------------------------------
    # pins
    # ----------------------------------------------------------------------
    def add_pins(self):
        cell = self.cell
        for net in PORTS:
            layer = "met1" if net in ("VDD", "VSS") else "met2"
            cell.pin(net, layer, self.edges[net])
            cell.anchors[net.lower()] = self.edges[net]
        cell.anchors["cell"] = db.Box(self.left, self.bottom, self.right, self.top)

    def rail(self, cell, middle, polarity):
        return tap_rail(cell, self.left, self.right, middle, polarity)
