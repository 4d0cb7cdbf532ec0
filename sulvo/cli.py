# ==========================================================================
# cli.py  sulvo command line
# ==========================================================================

import json
import sys
from dataclasses import asdict
from pathlib import Path

from sulvo.args import Parser, UsageError
from sulvo.cell import GridError
from sulvo.config import ConfigError
from sulvo.kits import KitError, load_kit
from sulvo.prims.mos import SizeError
from sulvo.vco.ring import Ring, RingError


def parser():
    top = Parser(prog="sulvo", description="layout primitives and ring compiler")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)
    ring = commands.add_parser("ring", help="build the adc_clock block of a configuration")
    ring.add_argument("--kit", required=True)
    ring.add_argument("--stages", type=int)
    ring.add_argument("--config", required=True)
    ring.add_argument("--out", required=True)
    return top


def build_ring(arguments):
    kit = load_kit(arguments.kit)
    ring = Ring(kit, stages=arguments.stages, config=arguments.config)
    top = ring.build()
    stages = ring.stages

    # every view is made before anything is written
    cells = ring.cells()
    views = {}
    for cell in cells:
        views[f"{cell.name}.spice"] = cell.spice().encode()
        views[f"{cell.name}.lef"] = cell.lef().encode()
    summary = {"kit": kit.name, "config": arguments.config, "stages": stages, "sizes": asdict(ring.sizes),
               "bias": asdict(ring.bias_sizes), "cells": [cell.name for cell in cells], "top": top.name}
    views["build.json"] = (json.dumps(summary, indent=2, sort_keys=True) + "\n").encode()

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    for cell in cells:
        cell.write_gds(out / f"{cell.name}.gds")
    for name, data in views.items():
        (out / name).write_bytes(data)
    return out


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        if arguments.command == "ring":
            out = build_ring(arguments)
            print(f"sulvo: wrote {out}")
        return 0
    except (UsageError, KitError, ConfigError, RingError, SizeError, GridError) as error:
        print(f"sulvo: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
