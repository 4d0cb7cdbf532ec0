# ==========================================================================
# mos.py  multi-finger MOS transistor
# ==========================================================================

import math

import klayout.db as db

from sulvo.cell import Cell, Primitive

# No analog device of this library comes near 1 mm of finger width, length or
# diffusion, and a row of the largest mirror at this size still lies far
# inside the 32-bit GDS coordinates (about 2.1 m at 1 nm).
LARGEST = 1_000_000


class SizeError(ValueError):
    pass


class Mos:
    """Gates run vertically and the width is drawn along y.

    Sources sit on the even diffusion columns and drains on the odd ones. The
    source strap, the poly gate bar and the gate pad lie below the diffusion,
    the drain strap above it, so a mirrored copy stacks on a neighbour's strap.
    """

    def __init__(self, kit, kind, w, l, fingers=1, tie=False, gate_via=False):
        self.kit = kit
        self.device = kit.device(kind)
        if isinstance(fingers, bool) or not isinstance(fingers, int) or fingers < 1:
            raise SizeError(f"fingers must be a whole number from 1, not {fingers!r}")
        for key, value, least in (("w", w, self.device.min_w), ("l", l, self.device.min_l)):
            if isinstance(value, bool) or not isinstance(value, int):
                raise SizeError(f"{key} must be an integer in nm, not {value!r}")
            if value < least:
                raise SizeError(f"{key} = {value} nm is under the {kind} minimum of {least} nm")
            if value > LARGEST:
                raise SizeError(f"{key} = {value} nm is over the largest size of {LARGEST} nm")
            if value % kit.grid:
                raise SizeError(f"{key} = {value} nm is off the {kit.grid} nm grid")
        self.kind = kind
        self.w = w
        self.l = l
        self.fingers = fingers
        self.tie = tie
        self.gate_via = gate_via
        if self.diff_length() > LARGEST:
            raise SizeError(f"{fingers} fingers of l = {l} nm span {self.diff_length()} nm of diffusion, "
                            f"over the largest size of {LARGEST} nm")

    @property
    def name(self):
        tie = "_t" if self.tie else ""
        via = "_v" if self.gate_via else ""
        return f"{self.kind}_w{self.w}_l{self.l}_f{self.fingers}{tie}{via}"

    # ----------------------------------------------------------------------
    # derived dimensions
    # ----------------------------------------------------------------------
    def pitch(self):
        rule = self.kit.rule
        return self.l + 2 * rule("licon_to_gate") + rule("licon_size")

    def end(self):
        """Diffusion past the outer contacts, long enough for the diffusion past the gate."""
        rule = self.kit.rule
        past_gate = rule("diff_past_gate") - rule("licon_to_gate") - rule("licon_size")
        return max(rule("diff_enclose_licon_end"), past_gate)

    def column(self, index):
        rule = self.kit.rule
        return self.end() + rule("licon_size") // 2 + index * self.pitch()

    def diff_length(self):
        rule = self.kit.rule
        return 2 * self.end() + rule("licon_size") + self.fingers * self.pitch()

    def strap_half(self):
        """Half the side of a strap or pad, wide enough for one mcon and the metal area rule."""
        rule = self.kit.rule
        square = self.kit.snap(math.isqrt(rule("met1_area") - 1) + 1)
        return max(rule("mcon_size") // 2 + rule("met1_enclose_mcon_end"), -(-square // 2))

    def contacts(self, span, enclosure, size, spacing):
        count = max(1, (span - 2 * enclosure + spacing) // (size + spacing))
        stack = count * size + (count - 1) * spacing
        start = (span - stack) // 2 // self.kit.grid * self.kit.grid
        return [start + index * (size + spacing) for index in range(count)]

    # ----------------------------------------------------------------------
    # layout
    # ----------------------------------------------------------------------
    def build(self):
        kit, rule = self.kit, self.kit.rule
        cell = Cell(kit, self.name, ports=(("d", "inout"), ("g", "input"), ("s", "inout"), ("b", "inout")))
        w, length = self.w, self.diff_length()
        contact = rule("licon_size")
        half = contact // 2
        mcon_half = rule("mcon_size") // 2
        strap_half = self.strap_half()
        implant = "nsdm" if self.device.polarity == "n" else "psdm"

        # diffusion and implant
        cell.anchors["diff"] = cell.rect("diff", 0, 0, length, w)
        grow = rule("implant_enclose_diff")
        cell.rect(implant, -grow, -grow, length + grow, w + grow)
        if self.device.polarity == "p":
            well = rule("nwell_enclose_pdiff")
            cell.rect("nwell", -well, -well, length + well, w + well)
        if self.device.vt_layer:
            grow = rule(f"{self.device.vt_layer}_enclose_gate")
            cell.anchors["vt"] = cell.rect(self.device.vt_layer, -grow, -grow, length + grow, w + grow)

        # gate bar and gate pad below the diffusion
        bar_top = -(rule("poly_licon_to_diff") - rule("poly_enclose_licon"))
        bar_top = min(bar_top, -rule("poly_endcap"))
        bar_bottom = bar_top - contact - 2 * rule("poly_enclose_licon")
        pad_y = (bar_top + bar_bottom) // 2
        pad_half_x = rule("via1_size") // 2 + rule("met1_enclose_via1_end")
        pad_half_y = max(strap_half, rule("via1_size") // 2 + rule("met1_enclose_via1"))
        pad_right = -rule("met1_spacing")
        pad_x = pad_right - pad_half_x
        gate_x0 = self.column(0) + half + rule("licon_to_gate")
        last_gate = gate_x0 + (self.fingers - 1) * self.pitch() + self.l
        cell.rect("poly", pad_x - half - rule("poly_enclose_licon_end"), bar_bottom, last_gate, bar_top)
        for finger in range(self.fingers):
            left = gate_x0 + finger * self.pitch()
            cell.rect("poly", left, bar_top, left + self.l, w + rule("poly_endcap"))
        gate_contact = db.Box(pad_x - half, pad_y - half, pad_x + half, pad_y + half)
        cell.box("licon", gate_contact)
        npc = rule("npc_enclose_licon")
        cell.box("npc", gate_contact.enlarged(npc, npc))
        li_end = rule("li_enclose_licon_end")
        cell.box("li", gate_contact.enlarged(0, li_end))
        cell.box("mcon", gate_contact)
        cell.anchors["g_pad"] = cell.rect("met1", pad_x - pad_half_x, pad_y - pad_half_y,
                                          pad_x + pad_half_x, pad_y + pad_half_y)
        if self.gate_via:
            via = rule("via1_size") // 2
            cell.rect("via1", pad_x - via, pad_y - via, pad_x + via, pad_y + via)
        cell.anchors["poly_bar"] = db.Box(pad_x - half - rule("poly_enclose_licon_end"), bar_bottom, last_gate, bar_top)

        # source and drain columns
        rows = self.contacts(w, rule("diff_enclose_licon_end"), contact, rule("licon_spacing"))
        stack_bottom, stack_top = rows[0], rows[-1] + contact
        drain_y = w + rule("diff_enclose_licon_end")
        source_columns, drain_columns = [], []
        for index in range(self.fingers + 1):
            x = self.column(index)
            for y in rows:
                cell.rect("licon", x - half, y, x + half, y + contact)
            if index % 2 == 0:
                source_columns.append(x)
                cell.rect("li", x - half, pad_y - mcon_half, x + half, stack_top + li_end)
                cell.rect("mcon", x - mcon_half, pad_y - mcon_half, x + mcon_half, pad_y + mcon_half)
            else:
                drain_columns.append(x)
                cell.rect("li", x - half, stack_bottom - li_end, x + half, drain_y + mcon_half)
                cell.rect("mcon", x - mcon_half, drain_y - mcon_half, x + mcon_half, drain_y + mcon_half)

        # straps: a single mcon needs a square strap to reach the metal area rule
        cell.anchors["s_bar"] = cell.rect("met1", source_columns[0] - strap_half, pad_y - strap_half,
                                          source_columns[-1] + strap_half, pad_y + strap_half)
        cell.anchors["d_bar"] = cell.rect("met1", drain_columns[0] - strap_half, drain_y - strap_half,
                                          drain_columns[-1] + strap_half, drain_y + strap_half)

        if self.tie:
            self.draw_tie(cell)

        width, length_um = self.w / 1000, self.l / 1000
        cell.primitive = Primitive(self.device.model, ("d", "g", "s", "b"),
                                   {"w": f"{width:g}", "l": f"{length_um:g}"}, self.fingers, self.diffusion())
        return cell

    def diffusion(self):
        """ad, as, pd and ps of each finger in um2 and um, from the drawn columns.

        A column between two gates is shared, so each finger takes half of its
        area and perimeter. The perimeter runs all round the column, gate edge
        included, as the kit's models count it.
        """
        gate_x0 = self.column(0) + self.kit.rule("licon_size") // 2 + self.kit.rule("licon_to_gate")
        edges = [0] + [gate_x0 + index * self.pitch() + (0 if side else self.l)
                       for index in range(self.fingers) for side in (1, 0)] + [self.diff_length()]
        columns = []
        for index in range(self.fingers + 1):
            length = edges[2 * index + 1] - edges[2 * index]
            shares = 1 if index in (0, self.fingers) else 2
            columns.append((length * self.w / 1e6 / shares, 2 * (length + self.w) / 1e3 / shares))
        params = []
        for finger in range(self.fingers):
            source, drain = (finger, finger + 1) if finger % 2 == 0 else (finger + 1, finger)
            params.append({"ad": f"{columns[drain][0]:.6g}", "as": f"{columns[source][0]:.6g}",
                           "pd": f"{columns[drain][1]:.6g}", "ps": f"{columns[source][1]:.6g}"})
        return tuple(params)

    def draw_tie(self, cell):
        rule = self.kit.rule
        contact = rule("licon_size")
        half = contact // 2
        mcon_half = rule("mcon_size") // 2
        left = self.diff_length() + rule("diff_spacing")
        right = left + contact + 2 * rule("diff_enclose_licon_end")
        cell.anchors["tap"] = cell.rect("tap", left, 0, right, self.w)
        implant = "psdm" if self.device.polarity == "n" else "nsdm"
        grow = rule("implant_enclose_diff")
        cell.rect(implant, self.diff_length() + grow, -grow, right + grow, self.w + grow)
        if self.device.polarity == "p":
            well = rule("nwell_enclose_ntap")
            cell.rect("nwell", left - well, -well, right + well, self.w + well)
        x = (left + right) // 2
        taps = self.contacts(self.w, rule("tap_enclose_licon"), contact, rule("licon_spacing"))
        for y in taps:
            cell.rect("licon", x - half, y, x + half, y + contact)
        top = taps[-1] + contact
        cell.rect("li", x - half, taps[0] - rule("li_enclose_licon_end"), x + half, top + rule("li_enclose_licon_end"))
        strap_half = self.strap_half()
        y = (taps[0] + top) // 2 // self.kit.grid * self.kit.grid
        cell.rect("mcon", x - mcon_half, y - mcon_half, x + mcon_half, y + mcon_half)
        cell.anchors["b_pad"] = cell.rect("met1", x - strap_half, y - strap_half, x + strap_half, y + strap_half)
