# ==========================================================================
# test_mos.py  MOS primitive
# ==========================================================================

import klayout.db as db
import pytest

from sulvo.prims.mos import Mos, SizeError


def test_fingers_alternate_source_and_drain(kit):
    cell = Mos(kit, "nfet", 840, 150, fingers=3).build()
    licon = cell.region("licon")
    diff = cell.anchors["diff"]
    columns = sorted({shape.bbox().center().x for shape in (licon & db.Region(diff)).each()})
    assert len(columns) == 4
    s_bar, d_bar = cell.anchors["s_bar"], cell.anchors["d_bar"]
    assert s_bar.top < diff.bottom and d_bar.bottom < diff.top < d_bar.top
    assert s_bar.left < columns[0] < columns[2] < s_bar.right
    assert d_bar.left < columns[1] < columns[3] < d_bar.right
    assert cell.primitive.fingers == 3
    assert cell.primitive.params == {"w": "0.84", "l": "0.15"}


def test_gate_contact_clear_of_diffusion(kit):
    cell = Mos(kit, "pfet", 420, 150).build()
    diff = db.Region(cell.anchors["diff"])
    contacts = cell.region("licon") - cell.region("licon").interacting(diff)
    assert contacts.count() == 1
    assert contacts.separation_check(diff, kit.rule("poly_licon_to_diff")).count() == 0
    assert cell.region("npc").count() == 1
    assert not cell.region("nwell").is_empty()


def test_body_tie(kit):
    plain = Mos(kit, "nfet", 840, 150).build()
    tied = Mos(kit, "nfet", 840, 150, tie=True).build()
    assert plain.region("tap").is_empty()
    tap = tied.anchors["tap"]
    assert tap.left - tied.anchors["diff"].right == kit.rule("diff_spacing")
    assert not (tied.region("psdm") & db.Region(tap)).is_empty()
    assert (tied.region("nsdm") & tied.region("psdm")).is_empty()
    assert "b_pad" in tied.anchors and "b_pad" not in plain.anchors


@pytest.mark.parametrize("kind, w, l, fingers", [
    ("nfet", 415, 150, 1), ("nfet", 420, 145, 1), ("pfet", 842, 150, 1), ("nfet", 420, 150, 0), ("bjt", 420, 150, 1)])
def test_bad_sizes(kit, kind, w, l, fingers):
    with pytest.raises(Exception) as caught:
        Mos(kit, kind, w, l, fingers)
    assert caught.type.__name__ in ("SizeError", "KitError")


def test_low_vt_device_encloses_its_gates(kit):
    cell = Mos(kit, "pfet_lvt", 2000, 500, fingers=2).build()
    gates = cell.region("poly") & cell.region("diff")
    vt = cell.region("lvtn")
    assert vt.count() == 1
    assert (gates.sized(kit.rule("lvtn_enclose_gate")) - vt).is_empty()
    assert (gates.sized(kit.rule("lvtn_enclose_gate") + kit.grid) - vt).count() > 0
    assert cell.primitive.model == "sky130_fd_pr__pfet_01v8_lvt"
    assert Mos(kit, "pfet", 2000, 500).build().region("lvtn").is_empty()
    with pytest.raises(SizeError):
        Mos(kit, "pfet_lvt", 2000, 345)


def test_via_pads_meet_enclosure_and_area(kit):
    from sulvo.cell import Cell
    cell = Cell(kit, "probe")
    for cut in ("via1", "via2"):
        pads = cell.via(cut, 1000, 1000)
        half = kit.rule(f"{cut}_size") // 2
        for pad, metal in zip(pads, {"via1": ("met1", "met2"), "via2": ("met2", "met3")}[cut]):
            assert pad.width() * pad.height() >= kit.rules.get(f"{metal}_area", 0)
            assert min(pad.width(), pad.height()) // 2 - half >= kit.rule(f"{metal}_enclose_{cut}")


def test_diffusion_of_one_finger(kit):
    # by hand: 60 nm past the contact, a 170 nm contact and 55 nm to the gate, 1 um wide
    cell = Mos(kit, "nfet", 1000, 150).build()
    assert cell.primitive.finger_params == ({"ad": "0.285", "as": "0.285", "pd": "2.57", "ps": "2.57"},)


@pytest.mark.parametrize("fingers", [2, 3, 4])
def test_diffusion_adds_up_to_the_drawn_area(kit, fingers):
    mos = Mos(kit, "nfet", 840, 150, fingers=fingers)
    cell = mos.build()
    params = cell.primitive.finger_params
    assert len(params) == fingers
    total = sum(float(finger["ad"]) + float(finger["as"]) for finger in params)
    drawn = (cell.anchors["diff"].area() - fingers * mos.l * mos.w) / 1e6
    assert total == pytest.approx(drawn, rel=1e-5)
    # the outer columns are whole and the inner ones shared
    assert params[0]["as"] == params[-1]["ad" if fingers % 2 else "as"]
    assert float(params[0]["ad"]) < float(params[0]["as"])


def test_finger_lines_carry_diffusion(kit):
    cell = Mos(kit, "nfet", 840, 150, fingers=2).build()
    top = type(cell)(kit, "holder", ports=cell.port_roles())
    top.place(cell, "m", {"d": "d", "g": "g", "s": "s", "b": "b"})
    lines = [line for line in top.spice().splitlines() if line.startswith("xm_")]
    assert len(lines) == 2
    assert all(" ad=" in line and " as=" in line and " pd=" in line and " ps=" in line for line in lines)


# --------------------------------------------------------------------------
# largest drawable device
# --------------------------------------------------------------------------
LARGEST = 1_000_000


@pytest.mark.parametrize("w, l", [(LARGEST + 5, 150), (420, LARGEST + 5), (10**12, 150), (420, 10**11)])
def test_size_past_the_largest_refused(kit, w, l):
    with pytest.raises(SizeError, match=f"largest .*{LARGEST} nm"):
        Mos(kit, "nfet", w, l)


def test_largest_size_builds(kit):
    cell = Mos(kit, "nfet", LARGEST, 150).build()
    assert cell.anchors["diff"].height() == LARGEST
    overhead = Mos(kit, "nfet", 420, 150).diff_length() - 150
    cell = Mos(kit, "nfet", 420, LARGEST - overhead).build()
    assert cell.anchors["diff"].width() == LARGEST
    with pytest.raises(SizeError, match=f"largest .*{LARGEST} nm"):
        Mos(kit, "nfet", 420, LARGEST - overhead + kit.grid)


def test_fingers_past_the_largest_diffusion_refused(kit):
    one = Mos(kit, "nfet", 420, 150)
    fingers = (LARGEST - one.diff_length()) // one.pitch() + 1
    assert Mos(kit, "nfet", 420, 150, fingers).diff_length() <= LARGEST
    with pytest.raises(SizeError, match=f"largest .*{LARGEST} nm"):
        Mos(kit, "nfet", 420, 150, fingers + 1)
    with pytest.raises(SizeError, match="largest"):
        Mos(kit, "nfet", 420, 150, 10**9)
