# ==========================================================================
# stage.py  current-starved inverter stage
# ==========================================================================

import klayout.db as db

from sulvo.cell import Cell
from sulvo.prims.mos import Mos
from sulvo.prims.tap import RAIL_WIDTH, tap_half, tap_rail

PORTS = ("IN", "OUT", "LD", "VBP", "VBN", "VDD", "VSS")
UNITS = 2

# port roles of every column kind
ROLES = {
    "IN":  "input",
    "OUT": "output",
    "LD":  "output",
    "VBP": "bias",
    "VBN": "bias",
    "VDD": "supply",
    "VSS": "ground",
    "NS":  "inout",
    "PS":  "inout",
    "NX":  "inout",
    "PX":  "inout",
    "NR":  "bias",
    "PR":  "bias",
}

# column kinds: ports, and the unit in each used slot of both lines
KINDS = {
    "stage": (PORTS,                                                ((0, "stage"), (1, "stage"))),
    "ref":   (PORTS + ("NS", "PS", "NR", "PR"),                     ((0, "stage"), (1, "ref"))),
    "spare": (("NX", "PX", "NR", "PR", "VBP", "VBN", "VDD", "VSS"), ((0, "cross"), (1, "ref"))),
    "end0":  (("VDD", "VSS"),                                       ((0, "dummy"),)),
    "end1":  (("VDD", "VSS"),                                       ((1, "dummy"),)),
}
DRAINS = {"ref": "{polarity}R", "cross": "{polarity}X"}
NAMES = {"stage": "m{polarity}cs{slot}", "ref": "mr{polarity}", "cross": "mx{polarity}", "dummy": "md{polarity}"}


class StageError(ValueError):
    pass


class Stage:
    """Mncs, Mn, Mp and Mpcs stacked in one column between the VSS and VDD rails.

    The stage current sink and source are two equal one-finger units each,
    side by side in a line along their rail, so the lines of all columns form
    the ring's two common-centroid arrangements. The NMOS pair is drawn upright
    and the PMOS pair mirrored, so facing straps merge into the ns, OUT and ps
    nodes. The logic gate pads line up on the left, where the IN track joins
    Mn and Mp.
    The load inverter (mln, mlp) stands to the right of the units, its gates on
    OUT and its drains on LD, so every ring node sees the same load as the one
    that drives the output buffer. Rails, taps, implants and the bias buses
    span the full cell width and continue in the neighbour.

    Besides the plain stage, the same frame gives the column that holds a
    reference unit of each mirror in its second slot, the spare column of the
    second row (a unit of the split stage and a reference unit in each line),
    and the end column with one dummy in each line. With flip, every unit is
    mirrored about its own centre, so a copy turned by 180 degrees carries its
    current the same way as an upright one.
    """

    def __init__(self, kit, sizes, reference):
        self.kit = kit
        self.sizes = sizes
        if sizes.fncs != UNITS or sizes.fpcs != UNITS:
            raise StageError(f"fncs and fpcs must be {UNITS}, one unit a slot, not {sizes.fncs} and {sizes.fpcs}")
        if not isinstance(reference, tuple) or len(reference) != 3:
            raise StageError(f"the reference units need their width of each polarity and length "
                             f"(wrp / frp, wrn / frn, lref), not {reference!r}")
        wp, wn, length = reference
        bias_n, bias_p = kit.role("bias_n"), kit.role("bias_p")
        self.units = {
            ("n", "stage"): Mos(kit, bias_n, sizes.wncs, sizes.lcs, gate_via=True),
            ("p", "stage"): Mos(kit, bias_p, sizes.wpcs, sizes.lcs, gate_via=True),
            ("n", "ref"): Mos(kit, bias_n, wn, length, gate_via=True),
            ("p", "ref"): Mos(kit, bias_p, wp, length, gate_via=True),
            ("n", "dummy"): Mos(kit, bias_n, sizes.wncs, sizes.lcs),
            ("p", "dummy"): Mos(kit, bias_p, sizes.wpcs, sizes.lcs),
        }
        self.units[("n", "cross")] = self.units[("n", "stage")]
        self.units[("p", "cross")] = self.units[("p", "stage")]
        self.mncs, self.mpcs = self.units[("n", "stage")], self.units[("p", "stage")]
        self.mn = Mos(kit, kit.role("logic_n"), sizes.wn, sizes.l, sizes.fn)
        self.mp = Mos(kit, kit.role("logic_p"), sizes.wp, sizes.l, sizes.fp)
        self.mln = Mos(kit, kit.role("logic_n"), sizes.wln, sizes.l)
        self.mlp = Mos(kit, kit.role("logic_p"), sizes.wlp, sizes.l)
        self.built = {}
        self.frame()

    @property
    def name(self):
        return "starved_stage"

    def cell_name(self, kind, flip):
        name = self.name if kind == "stage" else f"{self.name}_{kind}"
        return name + ("_flip" if flip else "")

    def device(self, mos):
        if mos.name not in self.built:
            self.built[mos.name] = mos.build()
        return self.built[mos.name]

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
    # frame shared by every kind of column
    # ----------------------------------------------------------------------
    def frame(self):
        kit, rule = self.kit, self.kit.rule
        spacing = rule("met1_spacing")
        unit = self.device(self.mncs)
        pad = unit.anchors["g_pad"]
        pad_depth = -pad.bottom
        line_n = max(mos.w for (polarity, _), mos in self.units.items() if polarity == "n")
        line_p = max(mos.w for (polarity, _), mos in self.units.items() if polarity == "p")
        self.line_n, self.line_p = line_n, line_p

        # vertical placement
        self.y_ncs = self.rail_gap(pad_depth)
        self.y_n = self.y_ncs + line_n + self.stack_gap()
        self.y_p = self.y_n + self.mn.w + self.well_gap()
        self.y_pcs = self.y_p + self.mp.w + self.stack_gap()
        self.height = self.y_pcs + line_p + self.rail_gap(pad_depth)

        # unit slots; a flipped unit has its gate pad on the right
        self.unit_length = max(mos.diff_length() for mos in self.units.values())
        reach = -min(pad.left, unit.anchors["poly_bar"].left)
        self.slot_step = kit.snap(self.unit_length + reach + spacing)
        self.slots = [index * self.slot_step for index in range(UNITS)]
        units_right = self.slots[-1] + self.unit_length + reach

        # load inverter clear of the unit straps and of the flipped gate pads
        load_pad = self.device(self.mln).anchors["g_pad"]
        logic_reach = max(self.device(self.mn).anchors["s_bar"].right, self.device(self.mp).anchors["s_bar"].right)
        self.x_load = kit.snap(max(units_right, logic_reach) + spacing - load_pad.left)

        longest = max(self.mn.diff_length(), self.mp.diff_length(),
                      self.x_load + max(self.mln.diff_length(), self.mlp.diff_length()))
        left = -reach - spacing // 2
        right = max(longest, units_right) + spacing // 2
        if (left + right) % (2 * kit.grid):
            right += kit.grid
        self.left, self.right = left, right
        self.pitch = right - left
        self.boundary = self.y_n + self.mn.w + rule("ndiff_to_nwell")

    def unit_trans(self, mos, slot, polarity, flip):
        """Units stand on the rail side of their line, so every gate pad meets the bias bus."""
        length = mos.diff_length()
        grid = self.kit.grid
        x = self.slots[slot] + (self.unit_length - length) // (2 * grid) * grid
        if polarity == "n":
            return db.Trans(db.Trans.M90, x + length, self.y_ncs) if flip else db.Trans(x, self.y_ncs)
        y = self.y_pcs + self.line_p
        return db.Trans(db.Trans.R180, x + length, y) if flip else db.Trans(db.Trans.M0, x, y)

    # ----------------------------------------------------------------------
    # layout
    # ----------------------------------------------------------------------
    def build(self, kind="stage", flip=False):
        if kind not in KINDS:
            raise StageError(f"unknown column kind {kind!r}; allowed: {', '.join(KINDS)}")
        rule = self.kit.rule
        ports, slots = KINDS[kind]
        cell = Cell(self.kit, self.cell_name(kind, flip), ports=[(port, ROLES[port]) for port in ports])
        left, right, height = self.left, self.right, self.height

        # rails with taps
        vss = self.rail(cell, 0, "p")
        vdd = self.rail(cell, height, "n")
        cell.pin("VSS", "met1", vss)
        cell.pin("VDD", "met1", vdd)
        cell.anchors["vss"], cell.anchors["vdd"] = vss, vdd

        # unit lines
        units = {"n": [], "p": []}
        own = {"n": "NS", "p": "PS"} if kind == "ref" else {"n": "ns", "p": "ps"}
        for polarity, rail, source, gate in (("n", vss, "VSS", "VBN"), ("p", vdd, "VDD", "VBP")):
            for slot, role in slots:
                mos = self.units[(polarity, role)]
                if role == "dummy":
                    drain = source
                elif role == "stage":
                    drain = own[polarity]
                else:
                    drain = DRAINS[role].format(polarity=polarity.upper())
                nets = {"d": drain, "g": source if role == "dummy" else gate, "s": source, "b": source}
                placed = cell.place(self.device(mos), NAMES[role].format(polarity=polarity, slot=slot), nets,
                                    self.unit_trans(mos, slot, polarity, flip))
                units[polarity].append((role, placed))
                tie = cell.anchor(placed, "s_bar")
                if role == "dummy":
                    tie = tie + cell.anchor(placed, "d_bar") + cell.anchor(placed, "g_pad")
                cell.box("met1", tie + db.Box(tie.left, rail.bottom, tie.right, rail.top))
                if role in ("ref", "cross"):
                    strap = cell.anchor(placed, "d_bar")
                    cell.pin(drain, "met1", strap)
                    cell.anchors[drain.lower()] = strap
        cell.unit_lines = units

        if kind in ("stage", "ref"):
            self.draw_logic(cell, kind, units, own)

        # one low-Vt area over each line, so the units' own areas never leave a narrow gap
        for polarity in ("n", "p"):
            vt = self.units[(polarity, "stage")].device.vt_layer
            if vt:
                grow = rule(f"{vt}_enclose_gate")
                line = db.Box()
                for _, placed in units[polarity]:
                    line += cell.anchor(placed, "diff")
                cell.rect(vt, left, line.bottom - grow, right, line.top + grow)

        # implants and well between the rails
        tap_implant = self.tap_half() + rule("implant_enclose_diff")
        cell.rect("nsdm", left, tap_implant, right, self.boundary)
        cell.rect("psdm", left, self.boundary, right, height - tap_implant)
        cell.anchors["nwell"] = cell.rect("nwell", left, self.boundary, right,
                                          height + self.tap_half() + rule("nwell_enclose_ntap"))

        # bias buses on met2
        if "VBN" in ports:
            for net, polarity in (("VBN", "n"), ("VBP", "p")):
                middle = cell.anchor(units[polarity][0][1], "g_pad").center().y
                half = rule("via1_size") // 2 + rule("met2_enclose_via1")
                bus = cell.rect("met2", left, middle - half, right, middle + half)
                cell.pin(net, "met2", bus)
                cell.anchors[net.lower()] = bus

        cell.anchors["cell"] = db.Box(left, -self.rail_half(), right, height + self.rail_half())
        return cell

    def draw_logic(self, cell, kind, units, own):
        kit, rule = self.kit, self.kit.rule
        devices = {key: self.device(getattr(self, key)) for key in ("mn", "mp", "mln", "mlp")}
        y_n, y_p, x_load = self.y_n, self.y_p, self.x_load
        nets = {"mn": {"d": "OUT", "g": "IN", "s": own["n"], "b": "VSS"},
                "mp": {"d": "OUT", "g": "IN", "s": own["p"], "b": "VDD"},
                "mln": {"d": "LD", "g": "OUT", "s": "VSS", "b": "VSS"},
                "mlp": {"d": "LD", "g": "OUT", "s": "VDD", "b": "VDD"}}
        placed = {
            "mn": cell.place(devices["mn"], "mn", nets["mn"], db.Trans(0, y_n)),
            "mp": cell.place(devices["mp"], "mp", nets["mp"], db.Trans(db.Trans.M0, 0, y_p + self.mp.w)),
            "mln": cell.place(devices["mln"], "mln", nets["mln"], db.Trans(x_load, y_n)),
            "mlp": cell.place(devices["mlp"], "mlp", nets["mlp"], db.Trans(db.Trans.M0, x_load, y_p + self.mlp.w)),
        }

        def anchor(device, key):
            return cell.anchor(placed[device], key)

        # merged straps on the stage's own units
        for polarity, device in (("n", "mn"), ("p", "mp")):
            net = own[polarity]
            strap = anchor(device, "s_bar")
            for role, unit in units[polarity]:
                if role == "stage":
                    strap = strap + cell.anchor(unit, "d_bar")
            strap = cell.box("met1", strap)
            if kind == "ref":
                cell.pin(net, "met1", strap)
            else:
                cell.label(net, "met1", strap)
            cell.anchors[net.lower()] = strap
        out = cell.box("met1", anchor("mn", "d_bar") + anchor("mp", "d_bar"))
        load = cell.box("met1", anchor("mln", "d_bar") + anchor("mlp", "d_bar"))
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
        vss, vdd = cell.anchors["vss"], cell.anchors["vdd"]
        source_n, source_p = anchor("mln", "s_bar"), anchor("mlp", "s_bar")
        cell.rect("met1", source_n.left, vss.bottom, source_n.right, source_n.top)
        cell.rect("met1", source_p.left, source_p.bottom, source_p.right, vdd.top)

    def rail(self, cell, middle, polarity):
        return tap_rail(cell, self.left, self.right, middle, polarity)
