# ==========================================================================
# inputs.py  LEF, limits, pending and bench figures for the datasheet
# ==========================================================================

import fnmatch
import math
import re
import statistics
import tomllib
from dataclasses import dataclass, field

LEF_DIRECTIONS  = ("INPUT", "OUTPUT", "INOUT")
LEF_USES        = ("SIGNAL", "POWER", "GROUND", "ANALOG")
SIDES           = ("north", "south", "east", "west")
SIDE_MARGIN     = 0.5            # um
AREA_TOLERANCE  = 1e-3
OUTPUT_FIGURES  = ("f_point_mhz", "vctrl_v", "duty_pct", "duty_meas_pct", "rise_ps", "fall_ps",
                   "first_edge_ns", "settle_ns", "cin_ff")
PENDING_KEY     = re.compile(r"^(\S+)\s+(\S.*)$")
PRINTED         = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$")


class DatasheetError(Exception):
    pass


def read_text(path):
    if not path.is_file():
        raise DatasheetError(f"{path}: missing")
    try:
        return path.read_text()
    except UnicodeDecodeError:
        raise DatasheetError(f"{path}: garbled: not UTF-8 text") from None


def number(text):
    try:
        value = float(text)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


def spread(values):
    """Least and greatest of a list of numbers, in any order."""
    values = list(values)
    if not values:
        raise DatasheetError("no values to give a range of")
    return min(values), max(values)


# --------------------------------------------------------------------------
# LEF
# --------------------------------------------------------------------------
@dataclass
class Pin:
    name: str
    direction: str = ""
    use: str = ""
    layers: list = field(default_factory=list)
    rects: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    origin: tuple
    size: tuple
    pins: list


def read_lef(path, macro):
    """Origin, size and pins of one macro of a LEF file.

    Statements of a pin other than DIRECTION, USE, PORT, LAYER, RECT and
    END are refused, so a shape the table cannot place is never skipped.
    """
    lines = read_text(path).splitlines()
    origin = size = None
    pins, pin, inside = [], None, False
    for line_number, raw in enumerate(lines, start=1):
        words = raw.replace(";", " ; ").split()
        if not words:
            continue
        where = f"{path}:{line_number}"
        if not inside:
            if words[:2] == ["MACRO", macro]:
                inside = True
            continue
        keyword = words[0]
        if pin is None:
            if keyword == "END" and words[1:2] == [macro]:
                break
            if keyword == "ORIGIN":
                origin = coordinates(words[1:], 2, where)
            elif keyword == "SIZE":
                if len(words) != 5 or words[2] != "BY" or words[4] != ";":
                    raise DatasheetError(f"{where}: garbled: SIZE is not 'SIZE W BY H ;'")
                size = coordinates([words[1], words[3], ";"], 2, where)
            elif keyword == "PIN":
                if len(words) != 2:
                    raise DatasheetError(f"{where}: garbled: PIN without one name")
                pin = Pin(words[1])
            continue

        if keyword == "END" and words[1:2] == [pin.name]:
            finish_pin(pin, where)
            pins.append(pin)
            pin = None
        elif keyword == "DIRECTION":
            pin.direction = single(words, LEF_DIRECTIONS, where)
        elif keyword == "USE":
            pin.use = single(words, LEF_USES, where)
        elif keyword == "LAYER":
            if len(words) != 3 or words[2] != ";":
                raise DatasheetError(f"{where}: garbled: LAYER is not 'LAYER NAME ;'")
            pin.layers.append(words[1])
        elif keyword == "RECT":
            if not pin.layers:
                raise DatasheetError(f"{where}: garbled: RECT of pin {pin.name} before its LAYER")
            left, bottom, right, top = coordinates(words[1:], 4, where)
            if not (left < right and bottom < top):
                raise DatasheetError(f"{where}: garbled: RECT of pin {pin.name} is empty")
            pin.rects.append((pin.layers[-1], left, bottom, right, top))
        elif keyword in ("PORT", "END"):
            continue
        else:
            raise DatasheetError(f"{where}: pin {pin.name}: statement {keyword} is not read")

    if not inside:
        raise DatasheetError(f"{path}: no MACRO {macro}")
    if pin is not None:
        raise DatasheetError(f"{path}: pin {pin.name} never ends")
    if size is None:
        raise DatasheetError(f"{path}: MACRO {macro} has no SIZE")
    if not pins:
        raise DatasheetError(f"{path}: MACRO {macro} has no PIN")
    if len({pin.name for pin in pins}) != len(pins):
        raise DatasheetError(f"{path}: a pin of {macro} is given twice")
    return Macro(macro, origin or (0.0, 0.0), size, pins)


def coordinates(words, count, where):
    if len(words) != count + 1 or words[-1] != ";":
        raise DatasheetError(f"{where}: garbled: not {count} numbers and ';'")
    values = [number(word) for word in words[:-1]]
    if None in values:
        raise DatasheetError(f"{where}: garbled: {' '.join(words[:-1])!r} is not {count} numbers")
    return tuple(values)


def single(words, allowed, where):
    if len(words) != 3 or words[2] != ";":
        raise DatasheetError(f"{where}: garbled: {words[0]} is not '{words[0]} VALUE ;'")
    if words[1] not in allowed:
        raise DatasheetError(f"{where}: {words[0]} {words[1]} is not one of {', '.join(allowed)}")
    return words[1]


def finish_pin(pin, where):
    for label, value in (("DIRECTION", pin.direction), ("USE", pin.use)):
        if not value:
            raise DatasheetError(f"{where}: pin {pin.name} has no {label}")
    if not pin.rects:
        raise DatasheetError(f"{where}: pin {pin.name} has no RECT")


def edge_distances(macro, pin):
    """Distance in um from the pin's nearest shape to each edge of the SIZE box."""
    left = -macro.origin[0]
    bottom = -macro.origin[1]
    right, top = left + macro.size[0], bottom + macro.size[1]
    return {
        "north": min(top - rect[4] for rect in pin.rects),
        "south": min(rect[2] - bottom for rect in pin.rects),
        "east":  min(right - rect[3] for rect in pin.rects),
        "west":  min(rect[1] - left for rect in pin.rects),
    }


def pin_side(macro, pin, margin=SIDE_MARGIN):
    """The edge nearest to the pin, or every edge within margin of that one for a ring."""
    distances = edge_distances(macro, pin)
    outside = [side for side, distance in distances.items() if distance < -1e-6]
    if outside:
        raise DatasheetError(f"pin {pin.name} lies outside the SIZE box on the {' and '.join(outside)} side")
    nearest = min(distances.values())
    sides = [side for side in SIDES if distances[side] <= nearest + margin]
    return sides, nearest


def check_area(macro, area_um2):
    product = macro.size[0] * macro.size[1]
    if abs(product / area_um2 - 1) > AREA_TOLERANCE:
        raise DatasheetError(f"the LEF SIZE {macro.size[0]:g} by {macro.size[1]:g} um gives {product:.5g} um2, "
                             f"but the run's area row reads {area_um2:.5g} um2")


# --------------------------------------------------------------------------
# limits
# --------------------------------------------------------------------------
@dataclass
class Conditions:
    vdd: float
    supply_step: float
    temperatures: tuple
    window: tuple
    load_ff: float


@dataclass
class SpecRow:
    name: str
    figure: str
    about: str
    stretch: bool


def read_limits(path):
    """The operating conditions and the rows of a limits file."""
    text = read_text(path)
    try:
        limits = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: garbled: {error}") from None

    corners = limits.get("corner")
    if not isinstance(corners, list) or not corners:
        raise DatasheetError(f"{path}: no [[corner]]")
    supplies, temperatures = set(), []
    for corner in corners:
        vdd, temp = corner.get("vdd"), corner.get("temp")
        if not isinstance(vdd, (int, float)) or not isinstance(temp, (int, float)):
            raise DatasheetError(f"{path}: corner {corner.get('name')!r} lacks its vdd or temp")
        supplies.add(float(vdd))
        temperatures.append(float(temp))
    if len(supplies) != 1:
        raise DatasheetError(f"{path}: the corners give VDD {', '.join(f'{v:g}' for v in sorted(supplies))}, "
                             f"not one nominal supply")

    rows = []
    for entry in limits.get("spec", []):
        if not all(isinstance(entry.get(key), str) for key in ("name", "figure")):
            raise DatasheetError(f"{path}: a [[spec]] lacks its name or figure")
        rows.append(SpecRow(entry["name"], entry["figure"], entry.get("about", ""), bool(entry.get("stretch"))))
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]]")
    abouts = " ".join(row.about for row in rows)

    # the supply step and the window are written in the rows' words, the
    # load only in the file's heading
    steps = set(re.findall(r"VDD -(\d+(?:\.\d+)?) % to \+\1 %", abouts))
    if len(steps) != 1:
        raise DatasheetError(f"{path}: the rows name {len(steps)} supply steps of the form 'VDD -N % to +N %', not 1")
    window = sorted({float(value) for value in re.findall(r"VCTRL = (\d*\.?\d+) VDD", abouts)})
    if len(window) != 2:
        raise DatasheetError(f"{path}: the rows name {len(window)} control levels of the form "
                             f"'VCTRL = X VDD', not the 2 ends of the window")
    heading = " ".join(line for line in text.splitlines() if line.startswith("#"))
    loads = set(re.findall(r"OUT drives (\d+(?:\.\d+)?) fF", heading))
    if len(loads) != 1:
        raise DatasheetError(f"{path}: the heading names {len(loads)} loads of the form 'OUT drives N fF', not 1")
    return Conditions(supplies.pop(), float(steps.pop()) / 100, (min(temperatures), max(temperatures)),
                      tuple(window), float(loads.pop())), rows


# --------------------------------------------------------------------------
# pending
# --------------------------------------------------------------------------
def read_pending(path, run_name):
    """Reasons of the open items of the run's spec rows, and the project's own rows.

    Returns the spec rows by row pattern and the project rows (keys without
    a spec part) as a list of reasons.
    """
    spec, project = {}, []
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        match = PENDING_KEY.match(line)
        if not match:
            raise DatasheetError(f"{path}:{line_number}: garbled: a key without a reason: {line.strip()!r}")
        key, reason = match.groups()
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec":
            if fnmatch.fnmatchcase(run_name, parts[0]):
                spec[parts[2]] = reason.strip()
        elif len(parts) == 2 and parts[0] == "sulvo":
            project.append(reason.strip())
    return spec, project


def pending_note(row, spec, project):
    for pattern, reason in spec.items():
        if fnmatch.fnmatchcase(row, pattern):
            return reason
    named = [reason for reason in project if re.search(rf"\brow {re.escape(row)}\b", reason)]
    return named[0] if named else None


# --------------------------------------------------------------------------
# output testbench
# --------------------------------------------------------------------------
def read_output(path):
    """The figures that the output testbench printed at one corner."""
    found = {}
    for line_number, line in enumerate(read_text(path).splitlines(), start=1):
        match = PRINTED.match(line.strip())
        if not match:
            raise DatasheetError(f"{path}:{line_number}: garbled: not 'name = value': {line.strip()[:60]!r}")
        name, text = match.groups()
        value = number(text)
        if value is None:
            raise DatasheetError(f"{path}:{line_number}: garbled: {name} = {text!r} is not a number")
        if name in found:
            raise DatasheetError(f"{path}:{line_number}: {name} is printed twice")
        found[name] = value
    missing = [name for name in OUTPUT_FIGURES if name not in found]
    if missing:
        raise DatasheetError(f"{path}: no {', '.join(missing)}")
    return found


# --------------------------------------------------------------------------
# tuning curve
# --------------------------------------------------------------------------
def bracket(f, target):
    """Index of the grid step whose ends hold the target frequency."""
    for index in range(len(f) - 1):
        if f[index] > 0 and f[index] <= target <= f[index + 1]:
            return index
    raise DatasheetError(f"no grid step of the tuning curve holds {target:g} MHz")


def kvco_at(vctrl, f, target):
    """Slope in MHz/V of the grid step that holds the target."""
    index = bracket(f, target)
    slope = (f[index + 1] - f[index]) / (vctrl[index + 1] - vctrl[index])
    if not slope > 0:
        raise DatasheetError(f"Kvco at {target:g} MHz is {slope:g} MHz/V, not positive")
    return slope


def kvco_median(vctrl, f, band):
    slopes = [(f[index + 1] - f[index]) / (vctrl[index + 1] - vctrl[index]) for index in range(len(f) - 1)
              if band[0] <= f[index] and f[index + 1] <= band[1]]
    if not slopes:
        raise DatasheetError(f"no grid step lies inside {band[0]:g} to {band[1]:g} MHz")
    return statistics.median(slopes)


def current_at(f, current, target):
    """Supply current in uA at the target frequency, along the grid step that holds it."""
    index = bracket(f, target)
    share = (target - f[index]) / (f[index + 1] - f[index])
    return current[index] + share * (current[index + 1] - current[index])
