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
from sulvo.vco.stage import Stage

MIN_STAGES = 5
MAX_STAGES = 21
PORTS = ("VDD", "VSS", "VBP", "VBN", "OSC", "OSCB")
TOP_PORTS = ("VDD", "VSS", "VSUB", "VCTRL", "OUT")


class RingError(ValueError):
    pass


@dataclass(frozen=True)
class Sizes:
    wn: int
    wp: int
    l: int
    wncs: int
    wpcs: int
    lcs: int
    wln: int = 420
    wlp: int = 840
    won: int = 840
    wop: int = 1680
    fn: int = 1
    fp: int = 1
    fncs: int = 1
    fpcs: int = 1
    fon: int = 1
    fop: int = 1

    @classmethod
    def keys(cls):
        return [item.name for item in fields(cls)]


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
        missing = [key for key in ("wn", "wp", "l", "wncs", "wpcs", "lcs") if key not in sizes]
        if missing:
            raise RingError(f"missing size {', '.join(missing)}")
        self.kit = kit
        self.stages = stages
        self.sizes = Sizes(**sizes)
        self.bias_sizes = BiasSizes(**bias)
        self.stage_sizes = finger_sizes(self.sizes, kit.grid)
        self.stage = Stage(kit, self.stage_sizes)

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

    def build_core(self):
        kit, rule = self.kit, self.kit.rule
        stage = self.stage.build()
        self.stage_cell = stage
        pitch, height = self.stage.pitch, self.stage.height
        left, right = self.stage.left, self.stage.right
        first, second = self.rows()
        cell = Cell(kit, "ring_core", ports=PORTS)
        placed = []

        # first row runs left to right
        for column in range(first):
            number = column + 1
            trans = db.Trans(column * pitch, 0)
            placed.append(cell.place(stage, f"s{number}", self.stage_nets(number), trans))

        # second row runs back, turned by 180 degrees onto the shared VDD rail
        for column in range(second):
            number = first + column + 1
            slot = first - 1 - column
            trans = db.Trans(db.Trans.R180, slot * pitch + left + right, 2 * height)
            placed.append(cell.place(stage, f"s{number}", self.stage_nets(number), trans))

        # the second row is one stage short, so its empty slot gets the well to keep it in one piece
        well = cell.anchor(placed[-1], "nwell")
        cell.rect("nwell", left, well.bottom, well.right, well.top)
        row_end = first * pitch + left
        row_start = left
        spacing = rule("met1_spacing")

        def node_point(instance, key):
            return db.Point(cell.anchor(instance, key).center().x, cell.anchor(instance, "node_y").center().y)

        # stage to stage within each row on met2, over the load inverters' drains
        for index, instance in enumerate(placed[:-1]):
            number = index + 1
            if number == first:
                continue
            start, stop = node_point(instance, "out"), node_point(placed[index + 1], "in")
            _, pad = cell.via("via1", start.x, start.y)
            cell.via("via1", stop.x, stop.y)
            wire = cell.rect("met2", min(start.x, stop.x), pad.bottom, max(start.x, stop.x), pad.top)
            cell.label(self.node(number), "met2", wire)

        # turn at the right end and closing wire at the left end on met3
        for source, target in ((placed[first - 1], placed[first]), (placed[-1], placed[0])):
            start, stop = node_point(source, "out"), node_point(target, "in")
            for point in (start, stop):
                cell.via("via1", point.x, point.y)
                cell.via("via2", point.x, point.y)
            half = rule("met3_width") // 2
            cell.rect("met3", start.x - half, min(start.y, stop.y) - half, start.x + half, max(start.y, stop.y) + half)
            wire = cell.rect("met3", min(start.x, stop.x) - half, stop.y - half, max(start.x, stop.x) + half,
                             stop.y + half)
            if source is placed[first - 1]:
                cell.label(self.node(first), "met3", wire)

        # the last stage drives OSC, and its load inverter feeds the output buffer
        cell.pin("OSC", "met1", cell.anchor(placed[-1], "out"))
        cell.pin("OSCB", "met1", cell.anchor(placed[-1], "ld"))
        for number, instance in enumerate(placed[:-1], start=1):
            cell.label(f"ld{number}", "met1", cell.anchor(instance, "ld"))
        self.spare = db.Trans(db.Trans.R180, left + right, 2 * height)
        cell.anchors["vdd"] = cell.anchor(placed[0], "vdd")
        cell.anchors["osc"] = cell.anchor(placed[-1], "out")
        cell.anchors["oscb"] = cell.anchor(placed[-1], "ld")
        self.slots = [db.Box(left + column * pitch, -self.stage.rail_half(), right + column * pitch,
                             height + self.stage.rail_half()) for column in range(first)]

        # VSS rails joined past the turn
        join_left = row_end + spacing
        join_right = join_left + 2 * self.stage.rail_half()
        bottom = cell.anchor(placed[0], "vss")
        top = cell.anchor(placed[first], "vss")
        cell.anchors["vss_low"] = cell.rect("met1", bottom.left, bottom.bottom, join_right, bottom.top)
        cell.rect("met1", top.left, top.bottom, join_right, top.top)
        vss = cell.rect("met1", join_left, bottom.bottom, join_right, top.top)
        cell.pin("VSS", "met1", vss)
        cell.pin("VDD", "met1", cell.anchor(placed[0], "vdd"))

        # bias buses: VBN joined at the left, VBP at the right
        via = rule("via1_size") // 2 + rule("met2_enclose_via1")
        bus_width = 2 * via
        lower = cell.anchor(placed[0], "vbn")
        upper = cell.anchor(placed[first], "vbn")
        vbn_right = row_start - rule("met2_spacing")
        vbn_left = vbn_right - bus_width
        cell.rect("met2", vbn_left, lower.bottom, lower.right, lower.top)
        cell.rect("met2", vbn_left, upper.bottom, upper.right, upper.top)
        cell.pin("VBN", "met2", cell.rect("met2", vbn_left, lower.bottom, vbn_right, upper.top))
        lower = cell.anchor(placed[0], "vbp")
        upper = cell.anchor(placed[first], "vbp")
        vbp_left = row_end + rule("met2_spacing")
        vbp_right = vbp_left + bus_width
        cell.rect("met2", lower.left, lower.bottom, vbp_right, lower.top)
        cell.rect("met2", upper.left, upper.bottom, vbp_right, upper.top)
        cell.anchors["vbn"] = cell.rect("met2", vbn_left, lower.bottom, vbn_right, upper.top)
        cell.pin("VBN", "met2", cell.anchors["vbn"])
        cell.anchors["vbp"] = cell.rect("met2", vbp_left, min(lower.bottom, upper.bottom), vbp_right,
                                        max(lower.top, upper.top))
        cell.pin("VBP", "met2", cell.anchors["vbp"])
        return cell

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
                                           "VSS": "VSS"}, shift)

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

        # VDD from the shared rail down to the bias rail on met3, in the left
        # part of the third slot, clear of the turn wire of a five-stage ring
        vdd, bias_vdd = at(ring, "vdd"), at(placed, "vdd")
        slot = self.slots[2].transformed(ring.trans)
        x = (slot.left + slot.width() // 5) // kit.grid * kit.grid
        for y in (vdd.center().y, bias_vdd.center().y):
            top.via("via1", x, y)
            top.via("via2", x, y)
        width = 2 * rule("met3_width")
        top.rect("met3", x - width // 2, bias_vdd.center().y, x + width // 2, vdd.center().y)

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
