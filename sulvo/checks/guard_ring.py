# ==========================================================================
# checks/guard_ring.py  closed, contacted guard ring around the devices
# ==========================================================================

import sys
from pathlib import Path

import klayout.db as db

from sulvo.args import Parser, UsageError
from sulvo.kits import KitError, load_kit

LAYERS       = ("diff", "tap", "licon", "nwell", "dnwell")
MIN_CONTACTS = 4
TOLERANCE    = 1e-6

# how far a ring got, the furthest one giving the reason of a failure
ENCLOSES, RECTANGULAR, CONTACTED, PASSES = range(4)


class CheckError(Exception):
    pass


def parser():
    top = Parser(prog="sulvo check guard-ring", description="closed and contacted guard ring around the diffusion")
    top.add_argument("gds")
    top.add_argument("--cell", required=True)
    top.add_argument("--kit", required=True)
    return top


def um(value):
    return f"{value / 1000:.3f}"


def where(x, y):
    return f"({um(x)}, {um(y)}) um"


# --------------------------------------------------------------------------
# layout
# --------------------------------------------------------------------------
def read_layers(gds, name, kit):
    """Flat regions of the kit layers in one cell, and nm per database unit."""
    path = Path(gds)
    if path.is_dir():
        raise CheckError(f"{gds}: is a folder, not a GDS file")
    if not path.is_file():
        raise CheckError(f"{gds}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"{gds}: not a readable layout ({str(error).splitlines()[0]})") from None
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"{gds}: no cell {name}")

    # the shapes are copied because a region made from the iterator would
    # still read them from the layout, which is gone after the return
    regions = {}
    for key in LAYERS:
        regions[key] = db.Region()
        index = layout.find_layer(*kit.layer(key))
        if index is not None:
            regions[key].insert(cell.begin_shapes_rec(index))
    return regions, layout.dbu * 1000


# --------------------------------------------------------------------------
# contacts around the centre line
# --------------------------------------------------------------------------
def position(loop, x, y):
    """Arc length and side of the point of the loop nearest to (x, y).

    The loop runs anticlockwise from its lower left corner.
    """
    left, bottom, right, top = loop
    width, height = right - left, top - bottom
    x, y = min(max(x, left), right), min(max(y, bottom), top)
    distances = {"bottom": y - bottom, "right": right - x, "top": top - y, "left": x - left}
    side = min(distances, key=distances.get)
    along = {"bottom": x - left, "right": width + y - bottom,
             "top": width + height + right - x, "left": 2 * width + height + top - y}[side]
    return along, side


def contact_gaps(loop, centres, pitch):
    """Largest gap between neighbouring contacts, with a reason if it is over the pitch."""
    left, bottom, right, top = loop
    perimeter = 2 * (right - left + top - bottom)
    placed = sorted((*position(loop, x, y), x, y) for x, y in centres)
    following = placed[1:] + [(placed[0][0] + perimeter, *placed[0][1:])]
    gaps = [(after[0] - before[0], before[1:], after[1:]) for before, after in zip(placed, following)]
    gap, (first_side, x0, y0), (second_side, x1, y1) = max(gaps, key=lambda item: item[0])
    if gap <= pitch + TOLERANCE:
        return gap, None
    sides = f"the {first_side} side" if first_side == second_side else f"the {first_side} and {second_side} sides"
    return gap, (f"contacts {gap:g} nm apart on {sides}, from {where(x0, y0)} to {where(x1, y1)}, "
                 f"over the {pitch} nm contact pitch")


# --------------------------------------------------------------------------
# one ring
# --------------------------------------------------------------------------
def judge_ring(polygon, diff, licon, pitch, scale):
    """Rank reached by one tap polygon with holes, its hull area and a reason."""
    hull = db.Polygon(list(polygon.each_point_hull()))
    holes = [db.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]
    box = hull.bbox()
    area = box.area()
    name = (f"tap ring {um(box.width() * scale)} x {um(box.height() * scale)} um "
            f"at {where(box.left * scale, box.bottom * scale)}")

    held = db.Region()
    for hole in holes:
        held.insert(hole)
    stray = diff - held
    if not stray.is_empty():
        centre = stray.bbox().center()
        return ENCLOSES, area, f"{name} does not hold the diffusion at {where(centre.x * scale, centre.y * scale)}"

    # the centre line is only defined for a rectangular annulus
    if not (hull.is_box() and len(holes) == 1 and holes[0].is_box()):
        return RECTANGULAR, area, f"{name} is not a rectangular annulus, and only rectangular rings are checked"

    hole = holes[0].bbox()
    loop = tuple((outer + inner) / 2 * scale for outer, inner in
                 ((box.left, hole.left), (box.bottom, hole.bottom), (box.right, hole.right), (box.top, hole.top)))
    contacts = [shape.bbox() for shape in licon.inside(db.Region(polygon)).each()]
    if len(contacts) < MIN_CONTACTS:
        return CONTACTED, area, f"{name} has {len(contacts)} contacts, fewer than {MIN_CONTACTS}"
    centres = [((contact.left + contact.right) / 2 * scale, (contact.bottom + contact.top) / 2 * scale)
               for contact in contacts]
    gap, reason = contact_gaps(loop, centres, pitch)
    if reason:
        return CONTACTED, area, f"{name} has {reason}"
    return PASSES, area, f"{name} is closed with {len(contacts)} contacts at most {gap:g} nm apart"


# --------------------------------------------------------------------------
# deep n-well
# --------------------------------------------------------------------------
def deep_nwell(dnwell, nwell, outside, inside, scale):
    """Reason if the edge band of a deep n-well is not in nwell, else None."""
    for polygon in dnwell.merged().each():
        shape = db.Region(polygon)
        band = shape.sized(round(outside / scale)) - shape.sized(-round(inside / scale))
        bare = band - nwell
        if not bare.is_empty():
            corner = polygon.bbox()
            centre = bare.bbox().center()
            return (f"deep n-well at {where(corner.left * scale, corner.bottom * scale)} lacks nwell near "
                    f"{where(centre.x * scale, centre.y * scale)}, which must cover {outside} nm outside "
                    f"to {inside} nm inside its edge")
    return None


# --------------------------------------------------------------------------
# verdict
# --------------------------------------------------------------------------
def judge(layers, scale, kit):
    """Closed flag, number of passing rings and the reason."""
    if layers["diff"].is_empty():
        return False, 0, "the cell has no diffusion, so there is nothing to guard"
    pitch = kit.rule("licon_size") + kit.rule("licon_spacing")

    # corner-touching tap does not close a ring, hence the minimum coherence merge
    verdicts = [judge_ring(polygon, layers["diff"], layers["licon"], pitch, scale)
                for polygon in layers["tap"].merged(True, 0).each() if polygon.holes()]
    if not verdicts:
        return False, 0, "no closed tap ring, as no tap shape encloses a hole"
    passing = [verdict for verdict in verdicts if verdict[0] == PASSES]
    _, _, reason = min(verdicts, key=lambda verdict: (-verdict[0], verdict[1]))
    if not passing:
        return False, 0, reason

    dnwell = deep_nwell(layers["dnwell"], layers["nwell"], kit.rule("nwell_enclose_dnwell"),
                        kit.rule("dnwell_enclose_nwell_hole"), scale)
    if dnwell:
        return False, len(passing), dnwell
    return True, len(passing), reason


def run(gds, cell, kit_name):
    try:
        kit = load_kit(kit_name)
        layers, scale = read_layers(gds, cell, kit)
        closed, rings, reason = judge(layers, scale, kit)
    except (CheckError, KitError) as error:
        print(f"guard-ring: {error}", file=sys.stderr)
        return 2
    print(f"guard.closed = {int(closed)}")
    print(f"guard.rings = {rings}")
    print(f"guard.reason = {reason}")
    return 0 if closed else 1


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
    except UsageError as error:
        print(f"guard-ring: {error}", file=sys.stderr)
        return 2
    return run(arguments.gds, arguments.cell, arguments.kit)


if __name__ == "__main__":
    sys.exit(main())
