# ==========================================================================
# pair.py  matched differential pair
# ==========================================================================

from sulvo.prims.array import DUMMY, Array
from sulvo.prims.mirror import body_rail

PORTS = ("GA", "GB", "DA", "DB", "S", "B")
CENTROIDS = ("ABBA", "ABAB")


class PairError(ValueError):
    pass


class Pair:
    """Two devices of two units each, interleaved, with a dummy at each end.

    ABBA puts both centroids on the row's centre. ABAB only interleaves,
    so its centroids stand one pitch apart. w is the unit width in nm. A
    tap rail under the row is the body tie B.
    """

    def __init__(self, kit, device, w=2000, l=150, centroid="ABBA"):
        if centroid not in CENTROIDS:
            raise PairError(f"centroid {centroid!r} is unknown; allowed: {', '.join(CENTROIDS)}")
        self.kit = kit
        self.device = device
        self.polarity = kit.device(device).polarity
        self.centroid = centroid
        self.w, self.l = w, l
        self.pattern = DUMMY + centroid + DUMMY
        nets = {"A": ("DA", "GA", "S"), "B": ("DB", "GB", "S")}
        self.array = Array(kit, device, w, l, self.pattern, nets=nets, dummy="S", body="B",
                           name=f"{self.name}_units")

    @property
    def name(self):
        return f"pair_{self.device}_{self.centroid.lower()}_w{self.w}_l{self.l}"

    def port_roles(self):
        """The tail S is a signal node, and B carries the rail of the polarity."""
        body = "ground" if self.polarity == "n" else "supply"
        return list(zip(PORTS, ("input", "input", "output", "output", "inout", body)))

    def build(self):
        units = self.array.build()
        cell = body_rail(self.kit, units, self.name, self.polarity, self.port_roles())
        cell.array = units
        return cell
