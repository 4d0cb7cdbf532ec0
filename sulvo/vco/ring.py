# ==========================================================================
# ring.py  two-row ring tiler
# ==========================================================================

from dataclasses import asdict, dataclass, fields

import klayout.db as db

from sulvo.cell import Cell
from sulvo.config import load_config
from sulvo.prims.guard import GuardRing
from sulvo.vco.bias import Bias, BiasSizes
from sulvo.vco.buffer import Buffer
from sulvo.vco.stage import Stage, StageError

REFERENCE_UNITS = 2
SOURCES = ("stage", "cross")
MIN_STAGES = 5
MAX_STAGES = 21
PORTS = {
    "VDD":  "supply",
    "VSS":  "ground",
    "VBP":  "bias",
    "VBN":  "bias",
    "OSC":  "output",
    "OSCB": "output",
    "PREF": "bias",
    "NREF": "bias",
}
# VSUB ties the p+ ring outside the deep n-well to the substrate
TOP_PORTS = {
    "VDD":   "supply",
    "VSS":   "ground",
    "VSUB":  "ground",
    "VCTRL": "input",
    "OUT":   "output",
}


class RingError(ValueError):
    pass


@dataclass(frozen=True)
class Sizes:
    """Stage and buffer sizes, every one from the configuration."""

    wn: int
    wp: int
    l: int
    wncs: int
    wpcs: int
    lcs: int
    wln: int
    wlp: int
    won: int
    wop: int
    fn: int
    fp: int
    fncs: int
    fpcs: int
    fon: int
    fop: int

    @classmethod
    def keys(cls):
        return [item.name for item in fields(cls)]


def centroid_offset(units):
    """x and y of the references' centroid less the sources' centroid, in nm."""
    sources = [centre for role, centre, _ in units if role in SOURCES]
    references = [centre for role, centre, _ in units if role == "ref"]
    if not sources or not references:
        raise RingError("an arrangement needs both source and reference units")

    def centroid(points):
        return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))

    (sx, sy), (rx, ry) = centroid(sources), centroid(references)
    return rx - sx, ry - sy


def finger_sizes(sizes, grid):
    """Widths in the configuration are totals; a Mos takes the width of one finger."""
    per_finger = {}
    for width, count in (("wn", "fn"), ("wp", "fp"), ("wncs", "fncs"), ("wpcs", "fpcs"), ("won", "fon"),
                         ("wop", "fop")):
        total, fingers = getattr(sizes, width), getattr(sizes, count)
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise RingError(f"{count} must be a whole number from 1, not {fingers!r}")
        if isinstance(total, bool) or not isinstance(total, int) or total % (fingers * grid):
            raise RingError(f"{width} = {total!r} nm does not split into {fingers} fingers on the {grid} nm grid")
        per_finger[width] = total // fingers
    return Sizes(**{**asdict(sizes), **per_finger})


class Ring:
    """The adc_clock block: ring core, bias block and output buffer.

    Sizes come from a configuration, and keywords override them. The bias
    block's reference devices have sizes of their own, so a change of a stage
    size never moves the reference.
    """

    def __init__(self, kit, stages=None, config="adc_clock", **sizes):
        if config is not None:
            sizes = {**load_config(config, kit.name, Sizes.keys() + BiasSizes.keys() + ["stages"]), **sizes}
        bias = {key: sizes.pop(key) for key in BiasSizes.keys() if key in sizes}
        missing = [key for key in BiasSizes.keys() if key not in bias]
        if missing:
            raise RingError(f"missing bias size {', '.join(missing)}")
        table_stages = sizes.pop("stages", None)
        stages = table_stages if stages is None else stages
        if isinstance(stages, bool) or not isinstance(stages, int) \
                or stages < MIN_STAGES or stages > MAX_STAGES or stages % 2 == 0:
            raise RingError(f"--stages must be odd from {MIN_STAGES} to {MAX_STAGES}, not {stages!r}")
        unknown = sorted(set(sizes) - set(Sizes.keys()))
        if unknown:
            raise RingError(f"unknown size {', '.join(unknown)}; allowed: {', '.join(Sizes.keys())}")
        missing = [key for key in Sizes.keys() if key not in sizes]
        if missing:
            raise RingError(f"missing size {', '.join(missing)}")
        self.kit = kit
        self.stages = stages
        self.sizes = Sizes(**sizes)
        self.bias_sizes = BiasSizes(**bias)
        self.stage_sizes = finger_sizes(self.sizes, kit.grid)
        try:
            self.stage = Stage(kit, self.stage_sizes, self.reference_units())
        except StageError as error:
            raise RingError(str(error)) from None

    def reference_units(self):
        """Unit sizes of the mirror references, one unit in each line of the arrangement."""
        bias, grid = self.bias_sizes, self.kit.grid
        for width, count in (("wrp", "frp"), ("wrn", "frn")):
            total, units = getattr(bias, width), getattr(bias, count)
            if units != REFERENCE_UNITS or total % (units * grid):
                raise RingError(f"{width} = {total!r} nm must split into {REFERENCE_UNITS} units on the grid, "
                                f"one in each row ({count} = {units!r})")
        return bias.wrp // bias.frp, bias.wrn // bias.frn, bias.lref

    def rows(self):
        return (self.stages + 1) // 2, (self.stages - 1) // 2

    def node(self, index):
        """Stage k drives n<k>; the last stage drives OSC, the node brought out."""
        number = (index - 1) % self.stages + 1
        return "OSC" if number == self.stages else f"n{number}"

    # ----------------------------------------------------------------------
    # layout
    # ----------------------------------------------------------------------
    def build(self):
        """Every cell of the block; returns the top, adc_clock."""
        kit, rule = self.kit, self.kit.rule
        core = self.build_core()
        bias = Bias(kit, self.bias_sizes).build()
        sizes = self.sizes
        buffer = Buffer(kit, self.stage, sizes.won, sizes.wop, sizes.fon, sizes.fop).build()
        self.core_cell, self.bias_cell, self.buffer_cell = core, bias, buffer
        top = Cell(kit, "adc_clock", ports=TOP_PORTS)
        self.top_cell = top
        self.assemble(top)
        return top

    def cells(self):
        return [self.stage_cell, self.core_cell, self.bias_cell, self.buffer_cell, self.top_cell]

    def arrangement(self):
        """Columns of the split stage in the first row and of the spare slot in the second.

        Each line of a row holds N stage units and one reference unit, so the
        split stage lends one unit to the spare slot. With the two columns at
        a + b = (N - 1) / 2 the references sit on the centroid of the sources.
        """
        first, _ = self.rows()
        split = (first - 1) // 2
        return split, first - 1 - split

    def layout_plan(self):
        """(row, column, kind, stage number or None) of every column of the core."""
        first, second = self.rows()
        split, spare = self.arrangement()
        plan = [(1, -1, "end1", None), (1, first, "end0", None), (2, -1, "end0", None), (2, first, "end1", None)]
        for column in range(first):
            plan.append((1, column, "ref" if column == split else "stage", column + 1))
        columns = [column for column in range(first - 1, -1, -1) if column != spare]
        for number, column in enumerate(columns, start=first + 1):
            plan.append((2, column, "stage", number))
        plan.append((2, spare, "spare", None))
        return plan

    def arrangement_units(self, polarity):
        """(role, centre, direction) of every unit of one arrangement, from the placed core.

        Centres are in nm in the core's frame, and the direction is +1 for a unit
        whose drain lies right of its source.
        """
        units = []
        for column in self.core_cell.instances:
            for role, unit in getattr(column.cell, "unit_lines", {}).get(polarity, []):
                trans = column.trans * unit.trans
                diff = unit.cell.anchors["diff"].transformed(trans)
                source = unit.cell.anchors["s_bar"].transformed(trans).center().x
                drain = unit.cell.anchors["d_bar"].transformed(trans).center().x
                centre = ((diff.left + diff.right) / 2, (diff.bottom + diff.top) / 2)
                units.append((role, centre, 1 if drain > source else -1))
        return units

    def build_core(self):
        self.core_cell = Cell(self.kit, "ring_core", ports=PORTS)
        self.core_pins = {}
        self.stage_cell = self.stage.build("stage")
        self.place_instances()
        self.route_stages()
        self.route_turns()
        self.route_loads()
        split, _ = self.arrangement()
        self.route_arrangement(self.core_cell, self.columns[split], self.others["spare"])
        self.route_rails()
        self.route_bias()
        self.add_pins()
        return self.core_cell

    # ----------------------------------------------------------------------
    # placement
    # ----------------------------------------------------------------------
    def place_instances(self):
        """Every column of the core, the second row turned by 180 degrees."""
        cell, stage = self.core_cell, self.stage
        pitch, height = stage.pitch, stage.height
        left, right = stage.left, stage.right
        first, _ = self.rows()
        cells = {}
        placed = {}
        others = {}
        for row, column, kind, number in self.layout_plan():
            flip = row == 2
            if (kind, flip) not in cells:
                cells[(kind, flip)] = stage.build(kind, flip)
            if row == 1:
                trans = db.Trans(column * pitch, 0)
            else:
                trans = db.Trans(db.Trans.R180, column * pitch + left + right, 2 * height)
            if number is not None:
                nets = self.stage_nets(number)
                if kind == "ref":
                    nets.update({"NS": "nsx", "PS": "psx", "NR": "NREF", "PR": "PREF"})
                placed[number] = cell.place(cells[(kind, flip)], f"s{number}", nets, trans)
            elif kind == "spare":
                nets = {"NX": "nsx", "PX": "psx", "NR": "NREF", "PR": "PREF", "VBP": "VBP", "VBN": "VBN",
                        "VDD": "VDD", "VSS": "VSS"}
                others["spare"] = cell.place(cells[(kind, flip)], "spare", nets, trans)
            else:
                side = "left" if column < 0 else "right"
                others[f"end{row}_{side}"] = cell.place(cells[(kind, flip)], f"end{row}_{side}",
                                                         {"VDD": "VDD", "VSS": "VSS"}, trans)
        self.column_cells = cells
        self.columns = [placed[number] for number in range(1, self.stages + 1)]
        self.others = others
        self.spare = db.Trans(db.Trans.R180, -2 * pitch + left + right, 2 * height)
        self.slots = [db.Box(left + column * pitch, -stage.rail_half(), right + column * pitch,
                             height + stage.rail_half()) for column in range(first)]

    # ----------------------------------------------------------------------
    # routing
    # ----------------------------------------------------------------------
    def row_span(self):
        """Left edge of the first column and right edge of the last, end columns included."""
        first, _ = self.rows()
        return self.stage.left - self.stage.pitch, (first + 1) * self.stage.pitch + self.stage.left

    def node_point(self, instance, key):
        cell = self.core_cell
        return db.Point(cell.anchor(instance, key).center().x, cell.anchor(instance, "node_y").center().y)

    def route_stages(self):
        """Stage to stage within each row on met2, over the load inverters' drains."""
        cell, placed = self.core_cell, self.columns
        first, _ = self.rows()
        for index, instance in enumerate(placed[:-1]):
            number = index + 1
            if number == first:
                continue
            start, stop = self.node_point(instance, "out"), self.node_point(placed[index + 1], "in")
            _, pad = cell.via("via1", start.x, start.y)
            cell.via("via1", stop.x, stop.y)
            wire = cell.rect("met2", min(start.x, stop.x), pad.bottom, max(start.x, stop.x), pad.top)
            cell.label(self.node(number), "met2", wire)

    def route_turns(self):
        """The turn at the right end and the closing wire at the left end, on met3."""
        rule, cell, placed = self.kit.rule, self.core_cell, self.columns
        first, _ = self.rows()
        for source, target in ((placed[first - 1], placed[first]), (placed[-1], placed[0])):
            start, stop = self.node_point(source, "out"), self.node_point(target, "in")
            for point in (start, stop):
                cell.via("via1", point.x, point.y)
                cell.via("via2", point.x, point.y)
            half = rule("met3_width") // 2
            cell.rect("met3", start.x - half, min(start.y, stop.y) - half, start.x + half, max(start.y, stop.y) + half)
            wire = cell.rect("met3", min(start.x, stop.x) - half, stop.y - half, max(start.x, stop.x) + half,
                             stop.y + half)
            if source is placed[first - 1]:
                cell.label(self.node(first), "met3", wire)

    def route_loads(self):
        """The last stage drives OSC, and its load inverter feeds the output buffer."""
        cell, placed = self.core_cell, self.columns
        self.core_pins["OSC"] = ("met1", cell.anchor(placed[-1], "out"))
        self.core_pins["OSCB"] = ("met1", cell.anchor(placed[-1], "ld"))
        for number, instance in enumerate(placed[:-1], start=1):
            cell.label(f"ld{number}", "met1", cell.anchor(instance, "ld"))
        cell.anchors["vdd"] = cell.anchor(placed[0], "vdd")
        cell.anchors["osc"] = cell.anchor(placed[-1], "out")
        cell.anchors["oscb"] = cell.anchor(placed[-1], "ld")

    def route_rails(self):
        """VSS rails joined past the turn."""
        rule, cell, stage, others = self.kit.rule, self.core_cell, self.stage, self.others
        _, row_end = self.row_span()
        join_left = row_end + rule("met1_spacing")
        join_right = join_left + 2 * stage.rail_half()
        bottom = cell.anchor(others["end1_right"], "vss")
        top = cell.anchor(others["end2_right"], "vss")
        low_left = cell.anchor(others["end1_left"], "vss")
        cell.anchors["vss_low"] = cell.rect("met1", low_left.left, bottom.bottom, join_right, bottom.top)
        cell.rect("met1", top.left, top.bottom, join_right, top.top)
        self.core_pins["VSS"] = ("met1", cell.rect("met1", join_left, bottom.bottom, join_right, top.top))
        self.core_pins["VDD"] = ("met1", cell.anchor(self.columns[0], "vdd"))

    def route_bias(self):
        """Bias buses on met2, VBN joined at the left end and VBP at the right."""
        rule, cell, placed = self.kit.rule, self.core_cell, self.columns
        first, _ = self.rows()
        row_start, row_end = self.row_span()
        via = rule("via1_size") // 2 + rule("met2_enclose_via1")
        bus_width = 2 * via
        lower = cell.anchor(placed[0], "vbn")
        upper = cell.anchor(placed[-1], "vbn")
        vbn_right = row_start - rule("met2_spacing")
        vbn_left = vbn_right - bus_width
        cell.rect("met2", vbn_left, lower.bottom, lower.right, lower.top)
        cell.rect("met2", vbn_left, upper.bottom, upper.right, upper.top)
        lower = cell.anchor(placed[first - 1], "vbp")
        upper = cell.anchor(placed[first], "vbp")
        vbp_left = row_end + rule("met2_spacing")
        vbp_right = vbp_left + bus_width
        cell.rect("met2", lower.left, lower.bottom, vbp_right, lower.top)
        cell.rect("met2", upper.left, upper.bottom, vbp_right, upper.top)
        low = cell.anchor(placed[0], "vbn")
        cell.anchors["vbn"] = cell.rect("met2", vbn_left, low.bottom, vbn_right, cell.anchor(placed[-1], "vbn").top)
        self.core_pins["VBN"] = ("met2", cell.anchors["vbn"])
        cell.anchors["vbp"] = cell.rect("met2", vbp_left, min(lower.bottom, upper.bottom), vbp_right,
                                        max(lower.top, upper.top))
        self.core_pins["VBP"] = ("met2", cell.anchors["vbp"])

    def route_arrangement(self, cell, split, spare):
        """met3 from the split stage to its units in the spare slot, and the references to the bias block.

        Verticals, from left to right in the split stage's column: nsx, psx and
        PREF, then NREF past the spare slot's units. nsx turns above the spare
        slot's NMOS drains, psx above its PMOS drains, and NREF climbs from
        below the spare slot's NMOS drains, so no two of them cross. The via
        stacks carry met3 pads of the metal's least area, so the verticals
        stand further apart than the wire spacing alone asks.
        """
        kit, rule = self.kit, self.kit.rule
        grid = kit.grid
        cut = rule("via2_size") // 2
        half = max(rule("met3_width") // 2, cut + rule("met3_enclose_via2"))
        step = 2 * half + rule("met3_spacing")

        # wires as wide as a via2 landing, so a pad never leaves a notch at a bend
        def stack(x, y):
            cell.via("via1", x, y, horizontal=False)
            cell.rect("via2", x - cut, y - cut, x + cut, y + cut)
            side, end = cut + rule("met2_enclose_via2"), cut + rule("met2_enclose_via2_end")
            cell.rect("met2", x - side, y - end, x + side, y + end)
            cell.rect("met3", x - half, y - half, x + half, y + half)

        def wire(points):
            for (x0, y0), (x1, y1) in zip(points, points[1:]):
                cell.rect("met3", min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

        def at(instance, key):
            return cell.anchor(instance, key)

        def middle(box):
            return box.center().x // grid * grid, box.center().y // grid * grid

        base = split.trans.disp.x
        ns, ps = at(split, "ns"), at(split, "ps")
        x_ns = base + 300
        x_ps = x_ns + step
        x_p1 = x_ps + step
        nx_x, nx_y = middle(at(spare, "nx"))
        px_x, px_y = middle(at(spare, "px"))
        nr2_x, nr2_y = middle(at(spare, "nr"))
        pr2_x, pr2_y = middle(at(spare, "pr"))
        nr1_x, nr1_y = middle(at(split, "nr"))
        pr1_x, pr1_y = middle(at(split, "pr"))
        x_n1 = px_x + step
        ends = {"NREF": at(split, "vss").center().y + step}
        ends["PREF"] = ends["NREF"] + step

        # nsx: up the split column, over the spare slot's NMOS drains, down onto its unit
        y_ns = middle(ns)[1]
        turn_n = nx_y + 2 * step
        stack(x_ns, y_ns)
        stack(nx_x, nx_y)
        wire([(x_ns, y_ns), (x_ns, turn_n), (nx_x, turn_n), (nx_x, nx_y)])

        # psx likewise, over the spare slot's PMOS drains
        y_ps = middle(ps)[1]
        turn_p = px_y + 2 * step
        stack(x_ps, y_ps)
        stack(px_x, px_y)
        wire([(x_ps, y_ps), (x_ps, turn_p), (px_x, turn_p), (px_x, px_y)])

        # PREF from both PMOS references down to a step above the bottom rail
        stack(pr1_x, pr1_y)
        stack(pr2_x, pr2_y)
        wire([(pr1_x, pr1_y), (x_p1, pr1_y)])
        wire([(pr2_x, pr2_y), (x_p1, pr2_y), (x_p1, ends["PREF"])])

        # NREF from both NMOS references down to the bottom rail, climbing to the spare slot's from below
        below = nr2_y - 2 * step
        stack(nr1_x, nr1_y)
        stack(nr2_x, nr2_y)
        wire([(nr1_x, nr1_y), (x_n1, nr1_y)])
        wire([(nr2_x, nr2_y), (nr2_x, below), (x_n1, below), (x_n1, ends["NREF"])])
        cell.label("nsx", "met3", db.Box(x_ns - half, y_ns, x_ns + half, turn_n))
        cell.label("psx", "met3", db.Box(x_ps - half, y_ps, x_ps + half, turn_p))
        for net, x in (("PREF", x_p1), ("NREF", x_n1)):
            end = db.Box(x - half, ends[net] - half, x + half, ends[net] + half)
            self.core_pins[net] = ("met3", end)
            cell.anchors[net.lower()] = end

    # ----------------------------------------------------------------------
    # pins
    # ----------------------------------------------------------------------
    def add_pins(self):
        for net in PORTS:
            self.core_cell.pin(net, *self.core_pins[net])

    # ----------------------------------------------------------------------
    # top cell
    # ----------------------------------------------------------------------
    def assemble(self, top):
        """Ring core with the bias block under it and the buffer in the spare slot.

        The bias block shares the ring's lowest VSS rail, and its VBN pin lies
        straight under the ring's VBN bus. VDD and VBP cross the first row on
        met3, VDD in the third slot and VBP from the bias pin to the right end.
        """
        kit, rule = self.kit, self.kit.rule
        core, bias, buffer = self.core_cell, self.bias_cell, self.buffer_cell
        nets = {port: port for port in PORTS}
        ring = top.place(core, "ring", nets)
        top.place(buffer, "buffer", {"A": "OSCB", "Y": "OUT", "VDD": "VDD", "VSS": "VSS"}, self.spare)

        # bias block under the ring; the two VSS rails keep their taps apart, so
        # their contacts never clash, and are joined on met1 and implant
        rail = core.anchors["vss_low"]
        bus = core.anchors["vbn"]
        pin = bias.anchors["vbn"]
        gap = 2 * self.stage.tap_half() + rule("diff_spacing")
        gap = max(gap, rail.height() + rule("met1_spacing"))
        gap = -(-gap // kit.grid) * kit.grid
        shift = db.Trans(bus.left - pin.left, rail.center().y - gap - bias.anchors["vss"].center().y)
        placed = top.place(bias, "bias", {"VCTRL": "VCTRL", "VBP": "VBP", "VBN": "VBN", "VDD": "VDD",
                                           "VSS": "VSS", "P1": "PREF", "N1": "NREF"}, shift)

        def at(instance, key):
            return top.anchor(instance, key)

        lower = at(placed, "vss")
        left, right = max(lower.left, rail.left), min(lower.right, rail.right)
        top.rect("met1", left, lower.top, right, rail.bottom)
        implant = self.stage.tap_half() + rule("implant_enclose_diff")
        top.rect("psdm", left, lower.center().y, right, rail.center().y)
        top.rect("psdm", left, lower.center().y - implant, right, rail.center().y + implant)

        # VBN straight up into the ring's bus
        vbn = at(placed, "vbn")
        top.rect("met2", vbn.left, vbn.top, vbn.right, bus.bottom)

        # VBP from the bias pin to the ring's bus on met3
        vbp, ring_vbp = at(placed, "vbp"), at(ring, "vbp")
        start = db.Point(vbp.center().x, vbp.top - rule("via2_size"))
        stop = db.Point(ring_vbp.center().x, ring_vbp.bottom + rule("via2_size"))
        half = rule("met3_width") // 2
        for point in (start, stop):
            top.via("via2", point.x, point.y, horizontal=False)
        top.rect("met3", min(start.x, stop.x) - half, start.y - half, max(start.x, stop.x) + half, start.y + half)
        top.rect("met3", stop.x - half, start.y - half, stop.x + half, stop.y + half)

        # VDD from the shared rail down to the bias rail on met3, in the empty
        # slot under the buffer, clear of the closing wire and the references
        vdd, bias_vdd = at(ring, "vdd"), at(placed, "vdd")
        slot = self.slots[0].transformed(ring.trans).moved(db.Vector(-2 * self.stage.pitch, 0))
        x = (slot.left + slot.width() // 5) // kit.grid * kit.grid

        # a wide bias block can end just right of that point, so the drop
        # moves right onto its rail while it stays in the slot's left half
        inside = -(-(bias_vdd.left + 2 * rule("met3_width")) // kit.grid) * kit.grid
        if x < inside <= slot.left + slot.width() // 2:
            x = inside
        if not bias_vdd.left < x < bias_vdd.right:
            raise RingError(f"the VDD drop at x = {x} nm misses the bias block's VDD rail {bias_vdd.left} to {bias_vdd.right}, slot {slot.left} to {slot.right}")
        for y in (vdd.center().y, bias_vdd.center().y):
            top.via("via1", x, y)
            top.via("via2", x, y)
        width = 2 * rule("met3_width")
        top.rect("met3", x - width // 2, bias_vdd.center().y, x + width // 2, vdd.center().y)

        # references from the ring's arrangement to the bias block's cascodes
        self.route_references(top, ring, placed, x)

        # buffer input from the last stage's load inverter
        load, gate = at(ring, "oscb"), top.anchor(top.instances[1], "a")
        top.rect("met1", min(gate.right, load.right), load.bottom, max(gate.left, load.left), load.top)

        # pins and the labels that benches probe
        top.pin("VDD", "met1", vdd)
        top.pin("VSS", "met1", rail)
        top.pin("VCTRL", "met2", at(placed, "vctrl"))
        top.pin("OUT", "met1", top.anchor(top.instances[1], "y"))
        top.label("OSC", "met1", at(ring, "osc"))
        top.label("OSCB", "met1", load)

        # guard rings, and VSUB on a pad of its own outside them, so the block
        # still has its port when the rings are left out
        inner = top.bbox()
        self.guard(top, inner)
        isolation, substrate = self.rings()
        outer = substrate.outer(isolation.extent(inner))
        size = 2 * self.stage.rail_half()
        middle = outer.center().y // kit.grid * kit.grid
        top.pin("VSUB", "met1", top.rect("met1", outer.left - size, middle - size // 2,
                                         outer.left + substrate.width() // 2, middle + size // 2))

    def route_references(self, top, ring, bias, vdd_x):
        """PREF and NREF from the ring's arrangement down onto the bias block's P1 and N1 pins.

        PREF turns left above NREF and drops straight onto its pin. NREF turns
        left at its own height only as far as the VBP pin, whose met3 runs
        right along the bias block's top edge from a wide landing. It then
        drops below PREF's landing and runs on to its pin there, so the two
        never cross whatever the pins' order. Both pins must lie right of the
        VDD drop.
        """
        rule, grid = self.kit.rule, self.kit.grid
        cut = rule("via2_size") // 2
        half = max(rule("met3_width") // 2, cut + rule("met3_enclose_via2"))
        clear = 2 * half + rule("met3_spacing")
        ends = {net: top.anchor(ring, net.lower()) for net in ("PREF", "NREF")}
        pins = {"PREF": top.anchor(bias, "p1"), "NREF": top.anchor(bias, "n1")}
        xs = {net: pins[net].center().x // grid * grid for net in pins}
        vbp = top.anchor(bias, "vbp").center().x
        turn = (vbp - 2 * clear) // grid * grid
        land = {net: pins[net].top - cut - rule("met2_enclose_via2_end") for net in pins}
        low = (land["PREF"] - clear) // grid * grid
        land["NREF"] = low
        fits = vdd_x + clear <= min(xs.values()) and max(xs.values()) + clear <= turn <= ends["NREF"].center().x
        fits = fits and ends["PREF"].bottom > ends["NREF"].top and pins["NREF"].bottom < low - half
        if not fits:
            raise RingError("the bias block's P1 and N1 pins do not fit under the ring's references")

        def wire(points):
            for (x0, y0), (x1, y1) in zip(points, points[1:]):
                top.rect("met3", min(x0, x1) - half, min(y0, y1) - half, max(x0, x1) + half, max(y0, y1) + half)

        for net in ("PREF", "NREF"):
            x, y = xs[net], land[net]
            top.rect("via2", x - cut, y - cut, x + cut, y + cut)
            side, end = cut + rule("met2_enclose_via2"), cut + rule("met2_enclose_via2_end")
            top.rect("met2", x - side, y - end, x + side, y + end)
            start = ends[net].center()
            if net == "PREF":
                wire([(start.x, start.y), (x, start.y), (x, y)])
            else:
                wire([(start.x, start.y), (turn, start.y), (turn, y), (x, y)])
            top.label(net, "met3", db.Box(turn - half, start.y - half, turn + half, start.y + half))

    def rings(self):
        """Deep n-well with its n-well ring on VDD, and the p+ ring on VSUB outside it."""
        return (GuardRing(self.kit, None, "n", net="VDD", dnw=True),
                GuardRing(self.kit, None, "p", net="VSUB"))

    def guard(self, top, inner):
        isolation, substrate = self.rings()
        ring = isolation.draw(top, inner)
        top.label("VSUB", "met1", substrate.draw(top, isolation.extent(inner)))

        # the n-well ring reaches VDD along the shared rail, clear of the VSS join on the right
        vdd = top.anchor(top.instances[0], "vdd")
        hole = isolation.hole(inner)
        top.rect("met1", hole.left - isolation.width() // 2, vdd.bottom, vdd.left, vdd.top)
        top.label("VDD", "met1", ring)

    def stage_nets(self, number):
        load = "OSCB" if number == self.stages else f"ld{number}"
        return {"IN": self.node(number - 1), "OUT": self.node(number), "LD": load, "VBP": "VBP", "VBN": "VBN",
                "VDD": "VDD", "VSS": "VSS"}
