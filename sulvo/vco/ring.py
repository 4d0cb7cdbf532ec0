# ==========================================================================
# ring.py  two-row ring tiler
# ==========================================================================

from dataclasses import asdict, dataclass, fields

import klayout.db as db

from sulvo.cell import Cell
from sulvo.config import load_config
from sulvo.vco.stage import Stage

MIN_STAGES = 5
MAX_STAGES = 21
PORTS = ("VDD", "VSS", "VBP", "VBN", "OSC")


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
    fn: int = 1
    fp: int = 1
    fncs: int = 1
    fpcs: int = 1

    @classmethod
    def keys(cls):
        return [item.name for item in fields(cls)]


def finger_sizes(sizes, grid):
    """Widths in the configuration are totals; a Mos takes the width of one finger."""
    per_finger = {}
    for width, count in (("wn", "fn"), ("wp", "fp"), ("wncs", "fncs"), ("wpcs", "fpcs")):
        total, fingers = getattr(sizes, width), getattr(sizes, count)
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise RingError(f"{count} must be a whole number from 1, not {fingers!r}")
        if isinstance(total, bool) or not isinstance(total, int) or total % (fingers * grid):
            raise RingError(f"{width} = {total!r} nm does not split into {fingers} fingers on the {grid} nm grid")
        per_finger[width] = total // fingers
    return Sizes(**{**asdict(sizes), **per_finger})


class Ring:
    """Sizes come from a configuration, and keywords override them."""

    def __init__(self, kit, stages=None, config="adc_clock", **sizes):
        if config is not None:
            sizes = {**load_config(config, kit.name, Sizes.keys() + ["stages"]), **sizes}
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
        self.stage = Stage(kit, finger_sizes(self.sizes, kit.grid))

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

        half = self.stage.wire_half()
        track = self.stage.track_width()

        # the second row is one stage short, so its empty slot gets the well to keep it in one piece
        well = cell.anchor(placed[-1], "nwell")
        cell.rect("nwell", left, well.bottom, well.right, well.top)
        row_end = first * pitch + left
        row_start = left
        spacing = rule("met1_spacing")

        # stage to stage within each row
        for index, instance in enumerate(placed[:-1]):
            number = index + 1
            if number == first:
                continue
            out = cell.anchor(instance, "out")
            target = cell.anchor(placed[index + 1], "in")
            middle = out.center().y
            box = db.Box(min(out.left, target.left), middle - half, max(out.right, target.right), middle + half)
            cell.label(self.node(number), "met1", cell.box("met1", box))

        # turn at the right end: first row's last output up to the second row's first input
        out = cell.anchor(placed[first - 1], "out")
        target = cell.anchor(placed[first], "in")
        turn_left = row_end + spacing
        turn_right = turn_left + track
        low, high = out.center().y, target.center().y
        cell.label(self.node(first), "met1",
                   cell.rect("met1", out.left, low - half, turn_right, low + half))
        cell.rect("met1", turn_left, low - half, turn_right, high + half)
        cell.rect("met1", target.left, high - half, turn_right, high + half)

        # closing wire at the left end: last output back to the first input
        out = cell.anchor(placed[-1], "out")
        target = cell.anchor(placed[0], "in")
        close_right = row_start - spacing
        close_left = close_right - track
        high, low = out.center().y, target.center().y
        cell.rect("met1", close_left, high - half, out.right, high + half)
        closing = cell.rect("met1", close_left, low - half, close_right, high + half)
        cell.rect("met1", close_left, low - half, target.right, low + half)
        cell.pin("OSC", "met1", closing)

        # VSS rails joined past the turn
        join_left = turn_right + spacing
        join_right = join_left + 2 * self.stage.rail_half()
        bottom = cell.anchor(placed[0], "vss")
        top = cell.anchor(placed[first], "vss")
        cell.rect("met1", bottom.left, bottom.bottom, join_right, bottom.top)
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
        cell.pin("VBP", "met2", cell.rect("met2", vbp_left, min(lower.bottom, upper.bottom),
                                          vbp_right, max(lower.top, upper.top)))
        return cell

    def stage_nets(self, number):
        return {"IN": self.node(number - 1), "OUT": self.node(number), "VBP": "VBP", "VBN": "VBN",
                "VDD": "VDD", "VSS": "VSS"}
