# ==========================================================================
# test_guard_ring_check.py  guard-ring check on drawn rings
# ==========================================================================

import klayout.db as db
import pytest

from sulvo.checks.guard_ring import main, run
from sulvo.kits import load_kit

KIT        = load_kit("sky130")
CELL       = "guarded"
PITCH      = 340
STRIP      = 290
LICON      = 170
GRID       = 5
DIFFUSIONS = (db.Box(400, 400, 900, 900), db.Box(1100, 400, 1600, 900))
GARBLED    = bytes.fromhex("5b0e93c1a7f24d6089e13b7c55d20f4ae8917c3360bd12f9a4c86e1f07d35b92")

# centre line of the standard ring, 6 by 4 contact pitches
LEFT, BOTTOM, RIGHT, TOP = 0, 0, 2040, 1360


# --------------------------------------------------------------------------
# drawing
# --------------------------------------------------------------------------
def add(shapes, layer, region):
    shapes.setdefault(layer, db.Region()).insert(region)


def loop(left, bottom, right, top):
    """Contact centres every pitch, anticlockwise from the lower left corner."""
    return ([(x, bottom) for x in range(left, right, PITCH)] + [(right, y) for y in range(bottom, top, PITCH)]
            + [(x, top) for x in range(right, left, -PITCH)] + [(left, y) for y in range(top, bottom, -PITCH)])


def ring(shapes, left=LEFT, bottom=BOTTOM, right=RIGHT, top=TOP, widths=(STRIP,) * 4, drop=(), moved=None,
         cut=None, contacts=None):
    """p+ tap ring on the centre line (left, bottom, right, top), widths left, bottom, right, top."""
    half_left, half_bottom, half_right, half_top = (width // 2 for width in widths)
    hull = db.Box(left - half_left, bottom - half_bottom, right + half_right, top + half_top)
    hole = db.Box(left + half_left, bottom + half_bottom, right - half_right, top - half_top)
    tap = db.Region(hull) - db.Region(hole)
    if cut:
        tap -= db.Region(cut)
    add(shapes, "tap", tap)
    add(shapes, "psdm", tap.sized(KIT.rule("implant_enclose_diff")))

    centres = contacts if contacts is not None else loop(left, bottom, right, top)
    half = LICON // 2
    for index, (x, y) in enumerate(centres):
        if index in drop:
            continue
        if moved and moved[0] == index:
            x, y = x + moved[1], y + moved[2]
        add(shapes, "licon", db.Region(db.Box(x - half, y - half, x + half, y + half)))


def devices(shapes, boxes=DIFFUSIONS):
    for box in boxes:
        add(shapes, "diff", db.Region(box))


def write(tmp_path, shapes, child=None, offset=(0, 0), dbu=0.001):
    layout = db.Layout()
    layout.dbu = dbu
    top = layout.create_cell(CELL)
    scale = db.ICplxTrans(0.001 / dbu)

    def draw(cell, table):
        for key, region in table.items():
            cell.shapes(layout.layer(*KIT.layer(key))).insert(region.transformed(scale))

    draw(top, shapes)
    if child:
        inner = layout.create_cell("ring")
        draw(inner, child)
        shift = db.Vector(round(offset[0] * 0.001 / dbu), round(offset[1] * 0.001 / dbu))
        top.insert(db.CellInstArray(inner.cell_index(), db.Trans(shift)))
    path = tmp_path / f"{CELL}.gds"
    layout.write(str(path))
    return path


def guarded(**ring_options):
    shapes = {}
    ring(shapes, **ring_options)
    devices(shapes)
    return shapes


def check(capsys, path, cell=CELL, kit="sky130"):
    status = run(str(path), cell, kit)
    output = capsys.readouterr()
    figures = dict(line.split(" = ", 1) for line in output.out.splitlines())
    assert list(figures) == ["guard.closed", "guard.rings", "guard.reason"]
    assert output.err == ""
    assert status == (0 if figures["guard.closed"] == "1" else 1)
    return status, figures


def fails(capsys, path, words):
    status, figures = check(capsys, path)
    assert status == 1 and figures["guard.closed"] == "0"
    assert words in figures["guard.reason"]
    return figures


# --------------------------------------------------------------------------
# closed rings
# --------------------------------------------------------------------------
def test_good_ring_passes(tmp_path, capsys):
    status, figures = check(capsys, write(tmp_path, guarded()))
    assert status == 0
    assert figures == {"guard.closed": "1", "guard.rings": "1", "guard.reason":
                       "tap ring 2.330 x 1.650 um at (-0.145, -0.145) um is closed with 20 contacts "
                       "at most 340 nm apart"}


def test_ring_in_a_subcell_passes(tmp_path, capsys):
    shapes, child = {}, {}
    ring(child)
    devices(shapes, [box.moved(1000, 500) for box in DIFFUSIONS])
    status, figures = check(capsys, write(tmp_path, shapes, child, offset=(1000, 500)))
    assert status == 0 and "at (0.855, 0.355) um" in figures["guard.reason"]


def test_unequal_strips_use_the_middle_of_each_side(tmp_path, capsys):
    shapes = {}
    ring(shapes, left=-PITCH, widths=(STRIP + 2 * PITCH, STRIP, STRIP, STRIP))
    devices(shapes)
    assert check(capsys, write(tmp_path, shapes))[0] == 0


@pytest.mark.parametrize("dbu", [0.001, 0.0005])
@pytest.mark.parametrize("options, reason", [
    ({}, None),
    ({"drop": (3,)}, "contacts 680 nm apart on the bottom side, from (0.680, 0.000) um to (1.360, 0.000) um"),
    ({"moved": (3, GRID, 0)}, "contacts 345 nm apart on the bottom side, from (0.680, 0.000) um to (1.025, 0.000) um"),
    ({"moved": (3, 0, GRID)}, None),
    ({"moved": (8, 0, GRID)}, "contacts 345 nm apart on the right side"),
    ({"drop": (0,)}, "contacts 680 nm apart on the left and bottom sides")])
def test_contact_pitch(tmp_path, capsys, dbu, options, reason):
    path = write(tmp_path, guarded(**options), dbu=dbu)
    if reason is None:
        assert check(capsys, path)[0] == 0
    else:
        fails(capsys, path, reason)


@pytest.mark.parametrize("wide, narrow, side", [(3, 12, "bottom"), (12, 3, "top")])
def test_largest_gap_is_named(tmp_path, capsys, wide, narrow, side):
    figures = fails(capsys, write(tmp_path, guarded(drop=(wide,), moved=(narrow, GRID, 0))), "680 nm apart")
    assert f"on the {side} side" in figures["guard.reason"]


@pytest.mark.parametrize("drop, status", [((), 0), ((1,), 1)])
def test_four_contacts(tmp_path, capsys, drop, status):
    shapes = {}
    ring(shapes, right=PITCH, top=PITCH, drop=drop)
    devices(shapes, [db.Box(150, 150, 190, 190)])
    status_seen, figures = check(capsys, write(tmp_path, shapes))
    assert status_seen == status
    if status:
        assert "has 3 contacts, fewer than 4" in figures["guard.reason"]


@pytest.mark.parametrize("cut", [
    db.Box(165, -145, 170, 145),
    db.Box(1895, -145, 2185, 1505),
    db.Box(1895, -145, 2185, 145)], ids=["grid_gap", "missing_side", "corner_touch"])
def test_open_ring_fails(tmp_path, capsys, cut):
    fails(capsys, write(tmp_path, guarded(cut=cut)), "no closed tap ring")


@pytest.mark.parametrize("box, status", [
    (db.Box(1500, 400, 1895, 900), 0),
    (db.Box(1500, 400, 1900, 900), 1),
    (db.Box(2500, 400, 2900, 900), 1)])
def test_diffusion_in_the_hole(tmp_path, capsys, box, status):
    shapes = guarded()
    devices(shapes, [box])
    status_seen, figures = check(capsys, write(tmp_path, shapes))
    assert status_seen == status
    if status:
        assert "does not hold the diffusion" in figures["guard.reason"]


def test_l_shaped_ring_fails(tmp_path, capsys):
    centre = db.Region(db.Polygon([db.Point(0, 0), db.Point(2040, 0), db.Point(2040, 680), db.Point(1020, 680),
                                   db.Point(1020, 1360), db.Point(0, 1360)]))
    tap = centre.sized(STRIP // 2) - centre.sized(-(STRIP // 2))
    shapes = {}
    add(shapes, "tap", tap)
    for x, y in [(0, 0), (1020, 0), (2040, 0), (2040, 680), (1020, 680), (1020, 1360), (0, 1360), (0, 680)]:
        add(shapes, "licon", db.Region(db.Box(x - 85, y - 85, x + 85, y + 85)))
    devices(shapes, [db.Box(400, 400, 700, 900)])
    fails(capsys, write(tmp_path, shapes), "is not a rectangular annulus")


# --------------------------------------------------------------------------
# two rings
# --------------------------------------------------------------------------
def two_rings(inner_contacts, outer_contacts, inner_first):
    shapes = {}
    draws = [lambda: ring(shapes, contacts=None if inner_contacts else []),
             lambda: ring(shapes, LEFT - 3 * PITCH, BOTTOM - 3 * PITCH, RIGHT + 3 * PITCH, TOP + 3 * PITCH,
                          contacts=None if outer_contacts else [])]
    for draw in draws if inner_first else reversed(draws):
        draw()
    devices(shapes)
    return shapes


@pytest.mark.parametrize("inner_first", [True, False])
def test_only_outer_ring_contacted_passes(tmp_path, capsys, inner_first):
    status, figures = check(capsys, write(tmp_path, two_rings(False, True, inner_first)))
    assert status == 0 and figures["guard.rings"] == "1"
    assert figures["guard.reason"].startswith("tap ring 4.370 x 3.690 um")


@pytest.mark.parametrize("inner_first", [True, False])
def test_both_rings_contacted_names_the_inner(tmp_path, capsys, inner_first):
    status, figures = check(capsys, write(tmp_path, two_rings(True, True, inner_first)))
    assert status == 0 and figures["guard.rings"] == "2"
    assert figures["guard.reason"].startswith("tap ring 2.330 x 1.650 um")


def test_uncontacted_rings_fail(tmp_path, capsys):
    figures = fails(capsys, write(tmp_path, two_rings(False, False, True)), "has 0 contacts, fewer than 4")
    assert figures["guard.rings"] == "0"


# --------------------------------------------------------------------------
# deep n-well
# --------------------------------------------------------------------------
@pytest.mark.parametrize("outside, inside, status", [
    (400, 1030, 0), (405, 1035, 0), (395, 1030, 1), (400, 1025, 1)])
def test_deep_nwell_band(tmp_path, capsys, outside, inside, status):
    shapes = guarded()
    well = db.Region(db.Box(-2000, -2000, 4000, 3500))
    add(shapes, "dnwell", well)
    add(shapes, "nwell", well.sized(outside) - well.sized(-inside))
    status_seen, figures = check(capsys, write(tmp_path, shapes))
    assert status_seen == status
    if status:
        assert figures["guard.rings"] == "1"
        assert "deep n-well at (-2.000, -2.000) um lacks nwell" in figures["guard.reason"]


# --------------------------------------------------------------------------
# nothing to guard and bad input
# --------------------------------------------------------------------------
def test_no_diffusion(tmp_path, capsys):
    shapes = {}
    ring(shapes)
    fails(capsys, write(tmp_path, shapes), "no diffusion")


def truncated(tmp_path):
    path = write(tmp_path, guarded())
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


@pytest.mark.parametrize("case, message", [
    ("missing_file", "absent.gds: no such file"), ("missing_cell", "no cell unguarded"),
    ("garbled", "not a readable layout"), ("truncated", "not a readable layout"),
    ("unknown_kit", "unknown kit 'nokit'")])
def test_bad_input_exits_2(tmp_path, capsys, case, message):
    path, cell, kit = write(tmp_path, guarded()), CELL, "sky130"
    if case == "missing_file":
        path = tmp_path / "absent.gds"
    elif case == "missing_cell":
        cell = "unguarded"
    elif case == "garbled":
        path.write_bytes(GARBLED)
    elif case == "truncated":
        path = truncated(tmp_path)
    else:
        kit = "nokit"
    assert run(str(path), cell, kit) == 2
    output = capsys.readouterr()
    assert output.out == "" and len(output.err.splitlines()) == 1
    assert message in output.err


def test_main(tmp_path, capsys):
    path = str(write(tmp_path, guarded()))
    assert main([path, "--cell", CELL, "--kit", "sky130"]) == 0
    assert "guard.closed = 1" in capsys.readouterr().out
    assert main([path, "--kit", "sky130"]) == 2
    output = capsys.readouterr()
    assert output.out == "" and output.err.count("\n") == 1 and "--cell" in output.err


def test_folder_is_not_a_file(tmp_path, capsys):
    assert main([str(tmp_path), "--cell", CELL, "--kit", "sky130"]) == 2
    output = capsys.readouterr()
    assert output.out == "" and len(output.err.splitlines()) == 1
    assert "is a folder" in output.err and "no such file" not in output.err
