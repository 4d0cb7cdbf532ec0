# ==========================================================================
# array.py  one row of matched unit devices
# ==========================================================================

import klayout.db as db

from sulvo.cell import Cell
from sulvo.prims.mos import Mos

DUMMY = "D"


class PatternError(ValueError):
    pass


class Array:
    """Equal unit devices in one row, in the order of a pattern.

    Each letter of the pattern is a group and `D` a dummy. Units share one
    orientation and one pitch. Source and gate stubs drop on met1 to met2
    tracks under the row and drain stubs rise to tracks above it, one track
    a net. A net that has stubs on both sides is joined by a met1 riser past
    the right end. Dummies are off, gate on source, and every terminal of a
    dummy goes to the dummy net. The body is left to the caller's tap.
    """

    def __init__(self, kit, device, w, l, pattern, nets=None, dummy="B", body="B", name=None):
        self.kit = kit
        self.device = device
        self.pattern = check_pattern(pattern, nets)
        groups = sorted(set(self.pattern) - {DUMMY})
        if nets is None:
            nets = {group: (f"D{group}", f"G{group}", f"S{group}") for group in groups}
        self.nets = {group: tuple(nets[group]) for group in groups}
        self.dummy = dummy
        self.body = body
        self.unit = Mos(kit, device, w, l)
        self.w, self.l = w, l
        self._name = name

    @property
    def name(self):
        return self._name or f"array_{self.device}_{self.pattern.lower()}_w{self.w}_l{self.l}"

    # ----------------------------------------------------------------------
    # nets on each side of the row
    # ----------------------------------------------------------------------
    def terminal_nets(self, letter):
        if letter == DUMMY:
            return self.dummy, self.dummy, self.dummy
        return self.nets[letter]

    def sides(self):
        above, below = [], []
        for letter in self.pattern:
            drain, gate, source = self.terminal_nets(letter)
            for net, side in ((drain, above), (gate, below), (source, below)):
                if net not in side:
                    side.append(net)
        return above, below

    def ports(self):
        above, below = self.sides()
        nets = []
        for net in above + below:
            if net not in nets:
                nets.append(net)
        return nets + ([self.body] if self.body not in nets else [])

    def port_roles(self):
        """Gate-only nets are inputs and drain-only nets outputs; the rest are inout."""
        gates, drains, others = set(), set(), {self.body}
        for letter in self.pattern:
            drain, gate, source = self.terminal_nets(letter)
            drains.add(drain)
            gates.add(gate)
            others.add(source)
        roles = []
        for net in self.ports():
            if net in gates and net not in drains | others:
                roles.append((net, "input"))
            elif net in drains and net not in gates | others:
                roles.append((net, "output"))
            else:
                roles.append((net, "inout"))
        return roles

    # ----------------------------------------------------------------------
    # geometry
    # ----------------------------------------------------------------------
    def pitch(self, unit):
        rule = self.kit.rule
        left = min(unit.anchors["g_pad"].left, unit.anchors["poly_bar"].left)
        right = max(unit.anchors["d_bar"].right, unit.anchors["s_bar"].right, self.unit.diff_length())
        return self.kit.snap(max(right - left + rule("met1_spacing"), self.unit.diff_length() + rule("diff_spacing")))

    def track_half(self):
        rule = self.kit.rule
        return rule("via1_size") // 2 + max(rule("met2_enclose_via1"), rule("met1_enclose_via1"))

    def track_pitch(self):
        return 2 * self.track_half() + max(self.kit.rule("met2_spacing"), self.kit.rule("met1_spacing"))

    def stub_reach(self):
        rule = self.kit.rule
        return rule("via1_size") // 2 + rule("met1_enclose_via1_end")

    def build(self):
        kit, rule = self.kit, self.kit.rule
        unit = self.unit.build()
        pitch = self.pitch(unit)
        above, below = self.sides()
        cell = Cell(kit, self.name, ports=self.port_roles())
        cell.pattern = self.pattern

        # units
        placed = []
        for index, letter in enumerate(self.pattern):
            drain, gate, source = self.terminal_nets(letter)
            nets = {"d": drain, "g": gate, "s": source, "b": self.body}
            placed.append((letter, cell.place(unit, f"{letter.lower()}{index}", nets, db.Trans(index * pitch, 0))))
        cell.units = placed

        # one implant, well and threshold layer over the whole row
        first = cell.anchor(placed[0][1], "diff")
        last = cell.anchor(placed[-1][1], "diff")
        row = db.Box(first.left, first.bottom, last.right, last.top)
        grow = rule("implant_enclose_diff")
        cell.box("nsdm" if self.unit.device.polarity == "n" else "psdm", row.enlarged(grow, grow))
        if self.unit.device.polarity == "p":
            well = rule("nwell_enclose_pdiff")
            cell.box("nwell", row.enlarged(well, well))
        if self.unit.device.vt_layer:
            grow = rule(f"{self.unit.device.vt_layer}_enclose_gate")
            cell.box(self.unit.device.vt_layer, row.enlarged(grow, grow))

        # track positions
        step = self.track_pitch()
        pad_y = unit.anchors["g_pad"].center().y
        drain_y = unit.anchors["d_bar"].center().y
        below_y = {net: pad_y - (index + 1) * step for index, net in enumerate(below)}
        above_y = {net: drain_y + (index + 1) * step for index, net in enumerate(above)}
        both = [net for net in above if net in below]
        riser_x = [cell.anchor(placed[-1][1], "d_bar").right + rule("met1_spacing") + self.track_half()
                   + index * step for index in range(len(both))]
        left = cell.anchor(placed[0][1], "g_pad").left
        right = max([cell.anchor(placed[-1][1], "d_bar").right] + [x + self.stub_reach() for x in riser_x])

        # stubs
        for letter, instance in placed:
            drain, gate, source = self.terminal_nets(letter)
            g_pad = cell.anchor(instance, "g_pad")
            s_bar = cell.anchor(instance, "s_bar")
            d_bar = cell.anchor(instance, "d_bar")
            if letter == DUMMY:
                cell.rect("met1", g_pad.right, s_bar.bottom, s_bar.left, s_bar.top)
            else:
                self.stub(cell, g_pad.center().x, pad_y, below_y[gate])
            self.stub(cell, s_bar.center().x, pad_y, below_y[source])
            self.stub(cell, d_bar.center().x, drain_y, above_y[drain])

        # risers
        for x, net in zip(riser_x, both):
            self.stub(cell, x, above_y[net], below_y[net])
            self.stub(cell, x, below_y[net], above_y[net])

        # tracks
        half = self.track_half()
        cell.tracks = {}
        for side in (below_y, above_y):
            for net, y in side.items():
                track = cell.rect("met2", left, y - half, right, y + half)
                cell.tracks.setdefault(net, []).append(track)
        for net, tracks in cell.tracks.items():
            cell.pin(net, "met2", tracks[0])
        cell.anchors["row"] = row
        cell.anchors["tracks"] = db.Box(left, min(below_y.values()) - half, right, max(above_y.values()) + half)
        return cell

    def stub(self, cell, x, start, track):
        """A met1 stub from a pad at `start` to a via on the track at `track`."""
        half = self.track_half()
        reach = self.stub_reach()
        if track < start:
            cell.rect("met1", x - half, track - reach, x + half, start)
        else:
            cell.rect("met1", x - half, start, x + half, track + reach)
        via = self.kit.rule("via1_size") // 2
        cell.rect("via1", x - via, track - via, x + via, track + via)


# --------------------------------------------------------------------------
# patterns and centroids
# --------------------------------------------------------------------------
def check_pattern(pattern, nets=None):
    if not isinstance(pattern, str) or not pattern:
        raise PatternError("pattern is empty; give one letter a unit, D for a dummy")
    bad = sorted({letter for letter in pattern if not ("A" <= letter <= "Z")})
    if bad:
        raise PatternError(f"pattern {pattern!r} has the letters {''.join(bad)}; allowed: A to Z, D a dummy")
    groups = set(pattern) - {DUMMY}
    if not groups:
        raise PatternError(f"pattern {pattern!r} has dummies only")
    if nets is not None:
        unknown = sorted(groups - set(nets))
        if unknown:
            raise PatternError(f"pattern {pattern!r} has the letters {''.join(unknown)}, "
                               f"which name no group; groups: {''.join(sorted(nets))}")
        empty = sorted(set(nets) - groups)
        if empty:
            raise PatternError(f"group {''.join(empty)} has no device in pattern {pattern!r}")
    return pattern


def centroids(cell):
    """Each group's centroid in nm, from the gate centres of its placed units."""
    points = {}
    for letter, instance in cell.units:
        if letter == DUMMY:
            continue
        centre = cell.anchor(instance, "diff").center()
        points.setdefault(letter, []).append((centre.x, centre.y))
    return {letter: (sum(x for x, _ in items) / len(items), sum(y for _, y in items) / len(items))
            for letter, items in points.items()}


def centroid_error(cell, first, second):
    """Distance in nm between the centroids of two groups."""
    found = centroids(cell)
    for letter in (first, second):
        if letter not in found:
            raise PatternError(f"{cell.name} has no group {letter}")
    (x1, y1), (x2, y2) = found[first], found[second]
    return ((x1 - x2) ** 2 + (y1 - y2) ** 2) ** 0.5


def common_centroid(first, second, counts):
    """A palindrome of `counts` = (n1, n2) units, at most one count odd."""
    half = [first] * (counts[0] // 2) + [second] * (counts[1] // 2)
    # spread the rarer letter evenly through the half row
    rare, common = (first, second) if counts[0] <= counts[1] else (second, first)
    rare_count = half.count(rare)
    spread = []
    placed = 0
    for index in range(len(half)):
        if rare_count and (index + 1) * rare_count // len(half) > placed:
            spread.append(rare)
            placed += 1
        else:
            spread.append(common)
    middle = [letter for letter, count in zip((first, second), counts) if count % 2]
    return "".join(spread + middle + spread[::-1])
