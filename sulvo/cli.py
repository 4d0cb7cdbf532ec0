# ==========================================================================
# cli.py  sulvo command line
# ==========================================================================

import json
import sys
from dataclasses import asdict
from decimal import Decimal, InvalidOperation
from pathlib import Path

from sulvo.args import Parser, UsageError
from sulvo.cell import GridError
from sulvo.checks import guard_ring
from sulvo.config import ConfigError
from sulvo.kits import KitError, load_kit
from sulvo.prims.array import PatternError
from sulvo.prims.mirror import LARGEST, Mirror, MirrorError
from sulvo.prims.mos import SizeError
from sulvo.prims.pair import CENTROIDS, Pair, PairError
from sulvo.vco.ring import Ring, RingError

STOPS = (UsageError, KitError, ConfigError, RingError, SizeError, GridError, PatternError, MirrorError, PairError)


def parser():
    top = Parser(prog="sulvo", description="layout primitives and ring compiler")
    commands = top.add_subparsers(dest="command", required=True, parser_class=Parser)

    ring = commands.add_parser("ring", help="build the adc_clock block of a configuration")
    ring.add_argument("--kit", required=True)
    ring.add_argument("--stages", type=int)
    ring.add_argument("--config", required=True)
    ring.add_argument("--out", required=True)

    prim = commands.add_parser("prim", help="build one primitive cell")
    kinds = prim.add_subparsers(dest="primitive", required=True, parser_class=Parser)
    mirror = kinds.add_parser("mirror", help="common-centroid current mirror")
    mirror.add_argument("--kit", required=True)
    mirror.add_argument("--device", default="nfet")
    mirror.add_argument("--ratio", default="1:4", help="reference to output units, a:b from 1 to 16")
    mirror.add_argument("--w", default="4", help="unit width in um")
    mirror.add_argument("--l", default="4", help="length in um")
    mirror.add_argument("--dummies", type=int, default=2, help=f"dummy units at each end, 0 to {LARGEST}")
    mirror.add_argument("--guard", choices=("ring", "none"), default="none")
    mirror.add_argument("--out", required=True)
    pair = kinds.add_parser("pair", help="matched differential pair")
    pair.add_argument("--kit", required=True)
    pair.add_argument("--device", default="nfet")
    pair.add_argument("--w", default="2", help="unit width in um")
    pair.add_argument("--l", default="0.15", help="length in um")
    pair.add_argument("--centroid", choices=CENTROIDS, default="ABBA")
    pair.add_argument("--out", required=True)

    check = commands.add_parser("check", help="the project's own layout checks")
    checks = check.add_subparsers(dest="check", required=True, parser_class=Parser)
    guard = checks.add_parser("guard-ring", help="one closed, contacted tap ring around every device")
    guard.add_argument("gds")
    guard.add_argument("--cell", required=True)
    guard.add_argument("--kit", required=True)
    return top


# --------------------------------------------------------------------------
# arguments
# --------------------------------------------------------------------------
def nanometres(text, option, kit):
    try:
        value = Decimal(text) * 1000
    except InvalidOperation:
        raise UsageError(f"{option} {text} is not a length in um") from None
    if not value.is_finite() or value != value.to_integral_value() or value % kit.grid:
        raise UsageError(f"{option} {text} um is off the {kit.grid} nm grid")
    return int(value)


def ratio(text):
    parts = text.split(":")
    if len(parts) != 2 or not all(part.isdigit() and 1 <= int(part) <= LARGEST for part in parts):
        raise UsageError(f"--ratio {text} must be two whole numbers a:b, each from 1 to {LARGEST}")
    return int(parts[0]), int(parts[1])


def out_path(path):
    # Path("") is the working folder, so a blank --out would write there
    if not path.strip():
        raise UsageError(f"--out {path!r} names no folder")
    return Path(path)


def out_folder(path):
    """Make --out, or stop before anything is written."""
    out = out_path(path)
    try:
        out.mkdir(parents=True, exist_ok=True)
    except OSError as error:
        raise UsageError(f"--out {path} cannot be made: {error.strerror or error}") from None
    return out


def write(out, cells, summary):
    views = {}
    for cell in cells:
        views[f"{cell.name}.spice"] = cell.spice().encode()
        views[f"{cell.name}.lef"] = cell.lef().encode()
    views["build.json"] = (json.dumps(summary, indent=2, sort_keys=True) + "\n").encode()
    out = out_folder(out)
    for cell in cells:
        cell.write_gds(out / f"{cell.name}.gds")
    for name, data in views.items():
        (out / name).write_bytes(data)
    return out


# --------------------------------------------------------------------------
# commands
# --------------------------------------------------------------------------
def build_ring(arguments):
    out_path(arguments.out)
    kit = load_kit(arguments.kit)
    ring = Ring(kit, stages=arguments.stages, config=arguments.config)
    top = ring.build()
    cells = ring.cells()
    summary = {"kit": kit.name, "config": arguments.config, "stages": ring.stages, "sizes": asdict(ring.sizes),
               "bias": asdict(ring.bias_sizes), "cells": [cell.name for cell in cells], "top": top.name}
    return write(arguments.out, cells, summary)


def build_prim(arguments):
    out_path(arguments.out)
    kit = load_kit(arguments.kit)
    kit.device(arguments.device)
    w = nanometres(arguments.w, "--w", kit)
    l = nanometres(arguments.l, "--l", kit)
    if arguments.primitive == "mirror":
        primitive = Mirror(kit, arguments.device, ratio(arguments.ratio), w, l, arguments.dummies,
                           None if arguments.guard == "none" else arguments.guard)
        sizes = {"ratio": list(primitive.ratio), "dummies": primitive.dummies, "guard": arguments.guard}
    else:
        primitive = Pair(kit, arguments.device, w, l, arguments.centroid)
        sizes = {"centroid": primitive.centroid}
    cell = primitive.build()

    # a folder of primitives keeps one entry for each cell built into it
    summary = {}
    previous = Path(arguments.out) / "build.json"
    if previous.is_file():
        try:
            summary = json.loads(previous.read_text())
        except (ValueError, UnicodeDecodeError):
            summary = {}
        if not isinstance(summary, dict) or summary.get("kit") != kit.name:
            summary = {}
    summary["kit"] = kit.name
    entry = {"primitive": arguments.primitive, "device": arguments.device, "w": w, "l": l,
             "pattern": primitive.pattern, **sizes}
    summary.setdefault("primitives", {})[cell.name] = entry
    out = write(arguments.out, [cell], summary)
    return out, cell.name


def main(argv=None):
    try:
        arguments = parser().parse_args(argv)
        if arguments.command == "check":
            return guard_ring.run(arguments.gds, arguments.cell, arguments.kit)
        if arguments.command == "ring":
            out = build_ring(arguments)
            print(f"sulvo: wrote {out}")
        else:
            out, name = build_prim(arguments)
            print(f"sulvo: wrote {name} to {out}")
        return 0
    except STOPS as error:
        print(f"sulvo: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
