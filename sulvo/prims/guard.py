# ==========================================================================
# guard.py  closed tap ring around a cell
# ==========================================================================

import klayout.db as db

from sulvo.cell import Cell

KINDS = ("p", "n")


class GuardError(ValueError):
    pass


class GuardRing:
    """A closed tap ring around a cell, contacted at the contact pitch.

    Kind "p" is a p+ ring in the substrate, for NMOS. Kind "n" is an n+ ring
    in an n-well that also covers the enclosed cell, for PMOS. With dnw the
    n+ ring sits in an n-well ring over the edge of a deep n-well under the
    cell, so the p-well inside is isolated and the ring's net is its own.
    The ring's sides are sized to whole contact pitches from corner to
    corner, so every contact gap, the corners included, is one pitch.
    Unless ports are given, the ring's net is a ground port for a p+ ring
    and a supply port for an n+ ring.
    """

    def __init__(self, kit, around, kind, net="B", dnw=False, name=None, ports=None):
        if kind not in KINDS:
            raise GuardError(f"guard ring kind {kind!r} is unknown; allowed: {', '.join(KINDS)}")
        if dnw and kind != "n":
            raise GuardError("a deep n-well needs the n-well ring, kind 'n'")
        if dnw and "dnwell" not in kit.layers:
            raise GuardError(f"kit {kit.name} has no deep n-well layer")
        self.kit = kit
        self.around = around
        self.kind = kind
        self.net = net
        self.dnw = dnw
        self._name = name
        self.ports = ports

    @property
    def name(self):
        return self._name or f"{self.around.name}_ring{self.kind}{'_dnw' if self.dnw else ''}"

    def role(self):
        return "ground" if self.kind == "p" else "supply"

    # ----------------------------------------------------------------------
    # dimensions
    # ----------------------------------------------------------------------
    def contact_pitch(self):
        return self.kit.rule("licon_size") + self.kit.rule("licon_spacing")

    def width(self):
        """Tap width, with the tap's contact enclosure on every side."""
        return self.kit.rule("licon_size") + 2 * self.kit.rule("tap_enclose_licon")

    def clearance(self):
        rule = self.kit.rule
        return max(rule("diff_spacing"), rule("met1_spacing"), rule("implant_enclose_diff"),
                   rule("licon_size"))

    def well_band(self):
        """Width of the n-well ring over the deep n-well's edge."""
        rule = self.kit.rule
        return max(rule("nwell_enclose_dnwell") + rule("dnwell_enclose_nwell_hole"),
                   self.width() + 2 * rule("nwell_enclose_ntap"), rule("nwell_width"))

    def hole(self, inner):
        """The tap ring's inner edge, grown so that each side is whole pitches."""
        rule = self.kit.rule
        if self.dnw:
            # the n-well ring keeps the well spacing from any n-well inside
            clear = max(rule("ndiff_to_nwell"), rule("nwell_spacing")) + (self.well_band() - self.width()) // 2
        else:
            clear = self.clearance()
        hole = inner.enlarged(clear, clear)
        pitch, width, grid = self.contact_pitch(), self.width(), self.kit.grid
        grow_x = -(hole.width() + width) % pitch
        grow_y = -(hole.height() + width) % pitch
        left = grow_x // 2 // grid * grid
        bottom = grow_y // 2 // grid * grid
        return db.Box(hole.left - left, hole.bottom - bottom,
                      hole.right + grow_x - left, hole.top + grow_y - bottom)

    # ----------------------------------------------------------------------
    # layout
    # ----------------------------------------------------------------------
    def build(self):
        around = self.around
        ports = self.ports
        if ports is None:
            ring = [(self.net, self.role())] if self.net not in around.ports else []
            ports = around.port_roles() + ring
        cell = Cell(self.kit, self.name, ports=ports)
        cell.place(around, "core", {port: port for port in around.ports})
        for net, layer, box in around.pins:
            cell.pin(net, layer, box)
        ring = self.draw(cell, around.bbox())
        cell.pin(self.net, "met1", ring)
        cell.anchors["hole"], cell.anchors["outer"] = self.hole(around.bbox()), self.outer(around.bbox())
        cell.anchors["ring"] = ring
        return cell

    def outer(self, inner):
        width = self.width()
        return self.hole(inner).enlarged(width, width)

    def extent(self, inner):
        """The outermost edge that the ring draws: its well, or its implant."""
        rule = self.kit.rule
        outer = self.outer(inner)
        if self.dnw:
            spare = (self.well_band() - self.width()) // 2
            return outer.enlarged(spare, spare)
        if self.kind == "n":
            return outer.enlarged(rule("nwell_enclose_ntap"), rule("nwell_enclose_ntap"))
        return outer.enlarged(rule("implant_enclose_diff"), rule("implant_enclose_diff"))

    def draw(self, cell, inner):
        """Draw the ring around the box inner into cell; returns the ring's bottom met1 side."""
        kit, rule = self.kit, self.kit.rule
        hole = self.hole(inner)
        width = self.width()
        outer = hole.enlarged(width, width)
        band(cell, "tap", outer, hole)

        # implant and wells
        grow = rule("implant_enclose_diff")
        band(cell, "psdm" if self.kind == "p" else "nsdm", outer.enlarged(grow, grow), hole.enlarged(-grow, -grow))
        if self.kind == "n" and not self.dnw:
            well = rule("nwell_enclose_ntap")
            cell.box("nwell", outer.enlarged(well, well))
        if self.dnw:
            spare = (self.well_band() - width) // 2
            well_outer = outer.enlarged(spare, spare)
            well_inner = hole.enlarged(-spare, -spare)
            band(cell, "nwell", well_outer, well_inner)
            edge = rule("nwell_enclose_dnwell")
            cell.box("dnwell", well_outer.enlarged(-edge, -edge))

        # contacts one pitch apart around the centre line
        contact = rule("licon_size")
        half = contact // 2
        centre = hole.enlarged(width // 2, width // 2)
        li = half + rule("li_enclose_licon_end")
        band(cell, "li", centre.enlarged(li, li), centre.enlarged(-li, -li))
        strap = half + rule("met1_enclose_mcon_end")
        ring = band(cell, "met1", centre.enlarged(strap, strap), centre.enlarged(-strap, -strap))
        for index, (x, y) in enumerate(loop(centre, self.contact_pitch())):
            cell.rect("licon", x - half, y - half, x + half, y + half)
            # mcons on every other contact keep their wider spacing
            if index % 2 == 0:
                cell.rect("mcon", x - half, y - half, x + half, y + half)

        return ring[0]


def band(cell, layer, outer, inner):
    """Four rectangles between two nested boxes; returns them bottom, top, left, right."""
    return [cell.rect(layer, outer.left, outer.bottom, outer.right, inner.bottom),
            cell.rect(layer, outer.left, inner.top, outer.right, outer.top),
            cell.rect(layer, outer.left, inner.bottom, inner.left, inner.top),
            cell.rect(layer, inner.right, inner.bottom, outer.right, inner.top)]


def loop(box, pitch):
    """Points one pitch apart around a box, counter-clockwise from its lower left corner."""
    across, up = box.width() // pitch, box.height() // pitch
    points = [(box.left + index * pitch, box.bottom) for index in range(across)]
    points += [(box.right, box.bottom + index * pitch) for index in range(up)]
    points += [(box.right - index * pitch, box.top) for index in range(across)]
    points += [(box.left, box.top - index * pitch) for index in range(up)]
    return points
