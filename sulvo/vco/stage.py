# ==========================================================================
# stage.py  current-starved inverter stage
# ==========================================================================

import klayout.db as db

from sulvo.cell import Cell
from sulvo.prims.mos import Mos
from sulvo.prims.tap import RAIL_WIDTH, tap_half, tap_rail

PORTS = ("IN", "OUT", "LD", "VBP", "VBN", "VDD", "VSS")


class Stage:
    """Mncs, Mn, Mp and Mpcs stacked in one column between the VSS and VDD rails.

    The NMOS pair is drawn upright and the PMOS pair mirrored, so facing straps
    merge into the ns, OUT and ps nodes. Gate pads line up on the left, where
    the IN track joins Mn and Mp. The load inverter (mln, mlp) stands to the
    right of Mn and Mp, its gates on OUT and its drains on LD, so every ring
    node sees the same load as the one that drives the output buffer. Rails,
    taps, implants and the bias buses span the full cell width and continue in
    the neighbour.
    """

    def __init__(self, kit, sizes):
        self.kit = kit
        self.sizes = sizes
        self.mncs = Mos(kit, kit.role("bias_n"), sizes.wncs, sizes.lcs, sizes.fncs, gate_via=True)
        self.mn = Mos(kit, kit.role("logic_n"), sizes.wn, sizes.l, sizes.fn)
        self.mp = Mos(kit, kit.role("logic_p"), sizes.wp, sizes.l, sizes.fp)
        self.mpcs = Mos(kit, kit.role("bias_p"), sizes.wpcs, sizes.lcs, sizes.fpcs, gate_via=True)
        self.mln = Mos(kit, kit.role("logic_n"), sizes.wln, sizes.l)
        self.mlp = Mos(kit, kit.role("logic_p"), sizes.wlp, sizes.l)

    @property
    def name(self):
        return "starved_stage"

    # ----------------------------------------------------------------------
    # spacing between stacked devices
    # ----------------------------------------------------------------------
    def stack_gap(self):
        rule = self.kit.rule
        bar_depth = rule("poly_licon_to_diff") - rule("poly_enclose_licon") + rule("licon_size") \
            + 2 * rule("poly_enclose_licon")
        return rule("poly_endcap") + rule("poly_spacing") + bar_depth

    def well_gap(self):
        rule = self.kit.rule
        return max(rule("ndiff_to_nwell") + rule("nwell_enclose_pdiff"),
                   2 * rule("poly_endcap") + rule("poly_spacing"), rule("diff_spacing"))

    def rail_half(self):
        return RAIL_WIDTH // 2

    def tap_half(self):
        return tap_half(self.kit)

    def wire_half(self):
        return self.mncs.strap_half()

    def track_width(self):
        rule = self.kit.rule
        return rule("via1_size") + 2 * rule("met1_enclose_via1_end")

    def rail_gap(self, pad_depth):
        rule = self.kit.rule
        return self.rail_half() + rule("met1_spacing") + pad_depth

    # ----------------------------------------------------------------------
    # layout
    # ----------------------------------------------------------------------
    def build(self):
        kit, rule = self.kit, self.kit.rule
        cell = Cell(kit, self.name, ports=PORTS)
        devices = {key: getattr(self, key).build() for key in ("mncs", "mn", "mp", "mpcs", "mln", "mlp")}
        pad_depth = -devices["mncs"].anchors["g_pad"].bottom

        # vertical placement
        y_ncs = self.rail_gap(pad_depth)
        y_n = y_ncs + self.mncs.w + self.stack_gap()
        y_p = y_n + self.mn.w + self.well_gap()
        y_pcs = y_p + self.mp.w + self.stack_gap()
        height = y_pcs + self.mpcs.w + self.rail_gap(pad_depth)
        self.height = height

        # the load inverter's gate pads clear the ns and ps straps, which reach
        # from the first source column to the starving devices' drain columns
        spacing = rule("met1_spacing")
        strap_reach = max(devices[key].anchors["d_bar"].right for key in ("mncs", "mpcs"))
        strap_reach = max(strap_reach, devices["mn"].anchors["s_bar"].right, devices["mp"].anchors["s_bar"].right)
        x_load = strap_reach + spacing - devices["mln"].anchors["g_pad"].left
        self.x_load = x_load

        # horizontal extent: the neighbour's straps end at its diffusion
        longest = max(device.diff_length() for device in (self.mncs, self.mn, self.mp, self.mpcs))
        longest = max(longest, x_load + max(self.mln.diff_length(), self.mlp.diff_length()))
        pad_left = devices["mncs"].anchors["g_pad"].left
        left = pad_left - spacing // 2
        right = longest + spacing // 2
        if (left + right) % (2 * kit.grid):
            right += kit.grid
        self.left, self.right = left, right
        self.pitch = right - left

        nets = {"mncs": {"d": "ns", "g": "VBN", "s": "VSS", "b": "VSS"},
                "mn": {"d": "OUT", "g": "IN", "s": "ns", "b": "VSS"},
                "mp": {"d": "OUT", "g": "IN", "s": "ps", "b": "VDD"},
                "mpcs": {"d": "ps", "g": "VBP", "s": "VDD", "b": "VDD"},
                "mln": {"d": "LD", "g": "OUT", "s": "VSS", "b": "VSS"},
                "mlp": {"d": "LD", "g": "OUT", "s": "VDD", "b": "VDD"}}
        placed = {
            "mncs": cell.place(devices["mncs"], "mncs", nets["mncs"], db.Trans(0, y_ncs)),
            "mn": cell.place(devices["mn"], "mn", nets["mn"], db.Trans(0, y_n)),
            "mp": cell.place(devices["mp"], "mp", nets["mp"], db.Trans(db.Trans.M0, 0, y_p + self.mp.w)),
            "mpcs": cell.place(devices["mpcs"], "mpcs", nets["mpcs"],
                               db.Trans(db.Trans.M0, 0, y_pcs + self.mpcs.w)),
            "mln": cell.place(devices["mln"], "mln", nets["mln"], db.Trans(x_load, y_n)),
            "mlp": cell.place(devices["mlp"], "mlp", nets["mlp"], db.Trans(db.Trans.M0, x_load, y_p + self.mlp.w)),
        }

        def anchor(device, key):
            return cell.anchor(placed[device], key)

        # merged straps
        ns = cell.box("met1", anchor("mncs", "d_bar") + anchor("mn", "s_bar"))
        out = cell.box("met1", anchor("mn", "d_bar") + anchor("mp", "d_bar"))
        ps = cell.box("met1", anchor("mp", "s_bar") + anchor("mpcs", "d_bar"))
        load = cell.box("met1", anchor("mln", "d_bar") + anchor("mlp", "d_bar"))
        cell.label("ns", "met1", ns)
        cell.label("ps", "met1", ps)
        cell.pin("LD", "met1", load)
        cell.anchors["ld"] = load

        # input track, and the load inverter's gate track on OUT
        track = cell.box("met1", anchor("mn", "g_pad") + anchor("mp", "g_pad"))
        cell.pin("IN", "met1", track)
        cell.anchors["in"] = track
        load_gates = cell.box("met1", anchor("mln", "g_pad") + anchor("mlp", "g_pad"))
        cell.box("met1", db.Box(out.left, out.bottom, load_gates.left, out.top))
        cell.pin("OUT", "met1", load_gates)
        cell.anchors["out"] = load_gates
        cell.anchors["node_y"] = db.Box(out.left, out.bottom, out.right, out.top)

        # load inverter sources to the rails
        self.load_taps = (anchor("mln", "s_bar"), anchor("mlp", "s_bar"))

        # rails with taps
        vss = self.rail(cell, 0, "p")
        vdd = self.rail(cell, height, "n")
        cell.box("met1", anchor("mncs", "s_bar") + db.Box(anchor("mncs", "s_bar").left, vss.bottom,
                                                           anchor("mncs", "s_bar").right, vss.top))
        cell.box("met1", anchor("mpcs", "s_bar") + db.Box(anchor("mpcs", "s_bar").left, vdd.bottom,
                                                           anchor("mpcs", "s_bar").right, vdd.top))
        source_n, source_p = self.load_taps
        cell.rect("met1", source_n.left, vss.bottom, source_n.right, source_n.top)
        cell.rect("met1", source_p.left, source_p.bottom, source_p.right, vdd.top)
        cell.pin("VSS", "met1", vss)
        cell.pin("VDD", "met1", vdd)
        cell.anchors["vss"], cell.anchors["vdd"] = vss, vdd

        # implants and well between the rails
        boundary = y_n + self.mn.w + rule("ndiff_to_nwell")
        self.boundary = boundary
        tap_implant = self.tap_half() + rule("implant_enclose_diff")
        cell.rect("nsdm", left, tap_implant, right, boundary)
        cell.rect("psdm", left, boundary, right, height - tap_implant)
        cell.anchors["nwell"] = cell.rect("nwell", left, boundary, right,
                                          height + self.tap_half() + rule("nwell_enclose_ntap"))

        # bias buses on met2
        for net, device in (("VBN", "mncs"), ("VBP", "mpcs")):
            pad = anchor(device, "g_pad")
            middle = pad.center().y
            half = rule("via1_size") // 2 + rule("met2_enclose_via1")
            bus = cell.rect("met2", left, middle - half, right, middle + half)
            cell.pin(net, "met2", bus)
            cell.anchors[net.lower()] = bus

        cell.anchors["cell"] = db.Box(left, -self.rail_half(), right, height + self.rail_half())
        return cell

    def rail(self, cell, middle, polarity):
        return tap_rail(cell, self.left, self.right, middle, polarity)

