# ==========================================================================
# layout_plot.py  PNG of a cell drawn in the kit's colours
# ==========================================================================

import os
import sys
from pathlib import Path

from sulvo.args import Parser

WIDTH    = 900
HEIGHT   = 720
MAX_SIZE = 300_000                 # bytes
LAYERS   = {
    "sky130": "sky130A/libs.tech/klayout/tech/sky130A.lyp",
}


class PlotError(Exception):
    pass


def parser():
    top = Parser(prog="python3 -m sulvo.documents.layout_plot", description="PNG of a cell in the kit's colours")
    top.add_argument("--kit", required=True, help=f"one of {', '.join(LAYERS)}")
    top.add_argument("--gds", required=True)
    top.add_argument("--cell", required=True)
    top.add_argument("--out", required=True, help="PNG file")
    return top


def layer_properties(kit, pdk_root):
    if kit not in LAYERS:
        raise PlotError(f"no layer properties known for kit {kit!r}; known: {', '.join(LAYERS)}")
    if not pdk_root:
        raise PlotError("PDK_ROOT is not set")
    path = Path(pdk_root) / LAYERS[kit]
    if not path.is_file():
        raise PlotError(f"{path}: no such layer properties file")
    return path


def render(gds, cell, properties, out):
    try:
        import klayout.lay as lay
    except ImportError:
        raise PlotError("the klayout module has no klayout.lay, so the plot cannot be drawn") from None
    if not Path(gds).is_file():
        raise PlotError(f"{gds}: no such file")

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    layout = view.cellview(0).layout()
    if not layout.has_cell(cell):
        raise PlotError(f"{gds}: no cell {cell}")
    view.cellview(0).cell_name = cell
    view.load_layer_props(str(properties))
    view.max_hier()
    view.zoom_fit()

    # the kit's file hides no layer the datasheet needs, but its default
    # background is black, so the plot is drawn on white for print
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(out), WIDTH, HEIGHT)
    size = out.stat().st_size
    if size > MAX_SIZE:
        out.unlink()
        raise PlotError(f"{out}: {size} bytes, over {MAX_SIZE}")
    return size


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        properties = layer_properties(arguments.kit, os.environ.get("PDK_ROOT"))
        size = render(arguments.gds, arguments.cell, properties, arguments.out)
    except PlotError as error:
        print(f"layout_plot: {error}", file=sys.stderr)
        return 1
    print(f"layout_plot: wrote {arguments.out} ({size} bytes)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
