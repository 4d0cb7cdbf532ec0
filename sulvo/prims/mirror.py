# ==========================================================================
# mirror.py  common-centroid current mirror
# ==========================================================================

from sulvo.cell import Cell
from sulvo.prims.array import DUMMY, Array, common_centroid
from sulvo.prims.guard import GuardRing
from sulvo.prims.tap import RAIL_WIDTH, tap_half, tap_rail

PORTS = ("IN", "OUT", "S", "B")
GUARDS = ("ring",)
LARGEST = 16


class MirrorError(ValueError):
    pass


def unit_counts(ratio):
    """Units of reference and output; both doubled when both are odd."""
    if not isinstance(ratio, (tuple, list)) or len(ratio) != 2:
        raise MirrorError(f"ratio must be two whole numbers a:b, not {ratio!r}")
    for value in ratio:
        if isinstance(value, bool) or not isinstance(value, int) or not 1 <= value <= LARGEST:
            raise MirrorError(f"ratio {ratio[0]}:{ratio[1]} needs whole numbers from 1 to {LARGEST}")
    first, second = ratio
    # a row is a palindrome, so at most one group may have an odd count
    if first % 2 and second % 2:
        return 2 * first, 2 * second
    return first, second


class Mirror:
    """A reference and its outputs in one common-centroid row.

    The reference (group A) is diode-connected on IN and the outputs (group
    B) drain into OUT. `dummies` units stand at each end, tied off on S.
    With guard "ring" a closed tap ring is the body tie and carries B;
    otherwise a tap rail under the row does. w is the unit width in nm.
    """

    def __init__(self, kit, device, ratio=(1, 4), w=4000, l=4000, dummies=2, guard=None):
        self.kit = kit
        self.device = device
        self.polarity = kit.device(device).polarity
        self.counts = unit_counts(ratio)
        self.ratio = tuple(ratio)
        if isinstance(dummies, bool) or not isinstance(dummies, int) or not 0 <= dummies <= LARGEST:
            raise MirrorError(f"dummies must be a whole number from 0 to {LARGEST}, not {dummies!r}")
        if guard is not None and guard not in GUARDS:
            raise MirrorError(f"guard {guard!r} is unknown; allowed: {', '.join(GUARDS)} or none")
        self.dummies = dummies
        self.guard = guard
        self.w, self.l = w, l
        self.pattern = DUMMY * dummies + common_centroid("A", "B", self.counts) + DUMMY * dummies
        nets = {"A": ("IN", "IN", "S"), "B": ("OUT", "IN", "S")}
        self.array = Array(kit, device, w, l, self.pattern, nets=nets, dummy="S", body="B",
                           name=f"{self.name}_units")

    @property
    def name(self):
        ring = "_ring" if self.guard else ""
        return f"mirror_{self.device}_{self.ratio[0]}x{self.ratio[1]}_w{self.w}_l{self.l}_d{self.dummies}{ring}"

    def port_roles(self):
        """The diode-connected input is a bias node, and S and B carry the rail of the polarity."""
        rail = "ground" if self.polarity == "n" else "supply"
        return list(zip(PORTS, ("bias", "output", rail, rail)))

    def build(self):
        units = self.array.build()
        if self.guard == "ring":
            kind = "p" if self.polarity == "n" else "n"
            cell = GuardRing(self.kit, units, kind, net="B", name=self.name, ports=self.port_roles()).build()
        else:
            cell = body_rail(self.kit, units, self.name, self.polarity, self.port_roles())
        cell.array = units
        return cell


def body_rail(kit, units, name, polarity, ports):
    """The row with a tap rail under its tracks as the body tie B."""
    rule = kit.rule
    cell = Cell(kit, name, ports=ports)
    cell.place(units, "core", {port: port for port in units.ports})
    for net, layer, box in units.pins:
        cell.pin(net, layer, box)
    tracks = units.anchors["tracks"]
    bottom = min(tracks.bottom, units.bbox().bottom)
    middle = bottom - rule("met1_spacing") - RAIL_WIDTH // 2 - tap_half(kit) - rule("implant_enclose_diff")
    rail = tap_rail(cell, tracks.left, tracks.right, middle, "n" if polarity == "p" else "p")
    if polarity == "p":
        well = rule("nwell_enclose_ntap")
        row = units.anchors["row"]
        cell.rect("nwell", tracks.left, middle - tap_half(kit) - well, tracks.right,
                  row.top + rule("nwell_enclose_pdiff"))
    cell.pin("B", "met1", rail)
    return cell
