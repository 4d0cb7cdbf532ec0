# ==========================================================================
# buffer.py  output inverter in a ring stage slot
# ==========================================================================

import klayout.db as db

from sulvo.cell import Cell
from sulvo.prims.mos import Mos

PORTS = {"A": "input", "Y": "output", "VDD": "supply", "VSS": "ground"}


class Buffer:
    """The output inverter, drawn to the height and rails of a ring stage.

    It fills the slot that the second row of the ring leaves empty. The NMOS
    stands on the VSS rail and the PMOS hangs mirrored from the VDD rail, the
    gate pads line up on the left for the A track, and the drains meet on a
    track at the right.
    """

    def __init__(self, kit, stage, won, wop, fon, fop, length=None):
        self.kit = kit
        self.stage = stage
        length = length or stage.sizes.l
        self.mon = Mos(kit, kit.role("logic_n"), won // fon, length, fon)
        self.mop = Mos(kit, kit.role("logic_p"), wop // fop, length, fop)

    @property
    def name(self):
        return "out_buffer"

    def build(self):
        kit, rule, stage = self.kit, self.kit.rule, self.stage
        cell = Cell(kit, self.name, ports=PORTS)
        height, left, right = stage.height, stage.left, stage.right
        devices = {"mon": self.mon.build(), "mop": self.mop.build()}
        pad_depth = -devices["mon"].anchors["g_pad"].bottom
        longest = max(self.mon.diff_length(), self.mop.diff_length())
        if longest + rule("met1_spacing") + stage.track_width() > right:
            raise ValueError(f"{self.name}: devices of {longest} nm do not fit the stage pitch")

        # devices on their rails
        y_n = stage.rail_gap(pad_depth)
        y_p = height - stage.rail_gap(pad_depth) - self.mop.w
        nets = {"mon": {"d": "Y", "g": "A", "s": "VSS", "b": "VSS"},
                "mop": {"d": "Y", "g": "A", "s": "VDD", "b": "VDD"}}
        placed = {"mon": cell.place(devices["mon"], "mon", nets["mon"], db.Trans(0, y_n)),
                  "mop": cell.place(devices["mop"], "mop", nets["mop"], db.Trans(db.Trans.M0, 0, y_p + self.mop.w))}

        def anchor(device, key):
            return cell.anchor(placed[device], key)

        # rails with taps, sources tied down
        vss = stage.rail(cell, 0, "p")
        vdd = stage.rail(cell, height, "n")
        source_n, source_p = anchor("mon", "s_bar"), anchor("mop", "s_bar")
        cell.rect("met1", source_n.left, vss.bottom, source_n.right, source_n.top)
        cell.rect("met1", source_p.left, source_p.bottom, source_p.right, vdd.top)
        cell.pin("VSS", "met1", vss)
        cell.pin("VDD", "met1", vdd)

        # input track on the gate pads, output track on the drains
        track = cell.box("met1", anchor("mon", "g_pad") + anchor("mop", "g_pad"))
        cell.pin("A", "met1", track)
        cell.anchors["a"] = track
        drain_n, drain_p = anchor("mon", "d_bar"), anchor("mop", "d_bar")
        track_right = right - rule("met1_spacing") // 2
        track_left = track_right - stage.track_width()
        cell.rect("met1", drain_n.left, drain_n.bottom, track_right, drain_n.top)
        cell.rect("met1", drain_p.left, drain_p.bottom, track_right, drain_p.top)
        output = cell.rect("met1", track_left, drain_n.bottom, track_right, drain_p.top)
        cell.pin("Y", "met1", output)
        cell.anchors["y"] = output

        # implants and well on the stage's own edges, so the neighbour's continue
        boundary = stage.boundary
        if boundary - (y_n + self.mon.w) < rule("ndiff_to_nwell") or y_p - boundary < rule("nwell_enclose_pdiff"):
            raise ValueError(f"{self.name}: no room for the well edge between the devices")
        tap_implant = stage.tap_half() + rule("implant_enclose_diff")
        cell.rect("nsdm", left, tap_implant, right, boundary)
        cell.rect("psdm", left, boundary, right, height - tap_implant)
        cell.rect("nwell", left, boundary, right, height + stage.tap_half() + rule("nwell_enclose_ntap"))
        return cell
