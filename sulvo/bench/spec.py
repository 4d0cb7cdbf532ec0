# ==========================================================================
# spec.py  limits and stated constants of the specification
# ==========================================================================

import tomllib
from dataclasses import dataclass
from pathlib import Path

from sulvo.config import ROOT, shown

SIGNOFF_DIR = ROOT / "signoff"

# --------------------------------------------------------------------------
# figures that the specification gives only in words
# --------------------------------------------------------------------------
WINDOW        = (0.1, 0.9)      # of VDD; range_low and range_high, "VCTRL = 0.1 VDD" and "0.9 VDD"
FLOOR_MHZ     = 50              # range_low, "the 50 MHz floor of the window"
KVCO_BAND_MHZ = (100, 300)      # kvco_ratio, "grid steps that lie inside 100 to 300 MHz"
TUNE_POINTS   = 33              # monotonic, "the 33-point VCTRL grid"
SUPPLY_STEP   = 0.05            # pushing, "from VDD -5 % to +5 %"
LOAD          = 50e-15          # F; heading of the limits, "OUT drives 50 fF in every bench"
STARTUP_RAMP  = 10e-9           # s; range_high_powerup, "ramp up together from 0 V in 10 ns"
STARTUP_RISE  = 20e-9           # s; range_high_from_bottom, "VCTRL is raised in 20 ns"
STARTUP_WAIT  = 2e-6            # s; range_high_powerup and range_high_from_bottom, "2 us after"


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float


@dataclass(frozen=True)
class Limit:
    name: str
    figure: str
    low: float | None
    high: float | None
    unit: str
    corners: tuple | None       # None where the row names no corners
    samples: int | None
    stretch: bool
    about: str

    def bounds(self):
        """(min, max) of a row that gives both."""
        if self.low is None or self.high is None:
            raise SpecError(f"row {self.name} does not give both a min and a max")
        return self.low, self.high

    @property
    def middle(self):
        """Centre of a row with both ends, such as the frequency a point search aims at."""
        return sum(self.bounds()) / 2

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)


@dataclass(frozen=True)
class Limits:
    path: Path
    kit: str
    corners: tuple
    rows: dict

    @property
    def corner_names(self):
        return tuple(corner.name for corner in self.corners)

    def row(self, name):
        try:
            return self.rows[name]
        except KeyError:
            raise SpecError(f"{shown(self.path)}: no row {name}") from None

    def corner(self, name):
        for corner in self.corners:
            if corner.name == name:
                return corner
        raise SpecError(f"{shown(self.path)}: no corner {name}")


# --------------------------------------------------------------------------
# reading
# --------------------------------------------------------------------------
def short_kit(kit):
    return kit.removeprefix("ihp-")


def limits_path(config, kit, short_form=False, folder=SIGNOFF_DIR):
    suffix = "_ci" if short_form else ""
    return Path(folder) / f"{config}_{short_kit(kit)}{suffix}.limits.toml"


def load(config, kit, short_form=False, folder=SIGNOFF_DIR):
    """The full table of a configuration on a kit, or with short_form its CI short form."""
    path = limits_path(config, kit, short_form, folder)
    if not path.is_file():
        raise SpecError(f"{config} has no limits for kit {kit}: {shown(path)} is missing")
    limits = read(path)
    if short_kit(limits.kit) != short_kit(kit):
        raise SpecError(f"{shown(path)}: garbled: kit is {limits.kit}, not {kit}")
    return limits


def number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def read(path):
    path = Path(path)
    where = shown(path)
    if not path.is_file():
        raise SpecError(f"{where}: no such limits file")
    try:
        table = tomllib.loads(path.read_text())
    except (tomllib.TOMLDecodeError, UnicodeDecodeError) as error:
        raise SpecError(f"{where}: garbled: {error}") from None

    def garbled(text):
        return SpecError(f"{where}: garbled: {text}")

    kit = table.get("kit")
    if not isinstance(kit, str) or not kit:
        raise garbled("kit is not a name")

    # corners, in file order
    entries = table.get("corner")
    if not isinstance(entries, list) or not entries:
        raise garbled("no [[corner]] tables")
    corners = []
    for index, entry in enumerate(entries, start=1):
        if not isinstance(entry, dict):
            raise garbled(f"corner {index} is not a table")
        name, process = entry.get("name"), entry.get("process")
        if not isinstance(name, str) or not name or not isinstance(process, str) or not process:
            raise garbled(f"corner {index} lacks its name or process")
        if not number(entry.get("vdd")) or not entry["vdd"] > 0 or not number(entry.get("temp")):
            raise garbled(f"corner {name} lacks a positive vdd or a temp")
        corners.append(Corner(name, process, float(entry["vdd"]), float(entry["temp"])))
    names = [corner.name for corner in corners]
    if len(set(names)) != len(names):
        raise garbled("a corner is named twice")

    # rows
    entries = table.get("spec")
    if not isinstance(entries, list) or not entries:
        raise garbled("no [[spec]] rows")
    rows = {}
    for index, entry in enumerate(entries, start=1):
        if not isinstance(entry, dict):
            raise garbled(f"row {index} is not a table")
        name, figure = entry.get("name"), entry.get("figure")
        if not isinstance(name, str) or not name or not isinstance(figure, str) or not figure:
            raise garbled(f"row {index} lacks its name or figure")
        if name in rows:
            raise garbled(f"row {name} is given twice")
        low, high = entry.get("min"), entry.get("max")
        for end, value in (("min", low), ("max", high)):
            if value is not None and not number(value):
                raise garbled(f"row {name}: {end} {value!r} is not a number")
        if low is not None and high is not None and low > high:
            raise garbled(f"row {name}: min {low} is above max {high}")
        unit = entry.get("unit", "")
        if not isinstance(unit, str):
            raise garbled(f"row {name}: unit {unit!r} is not text")
        listed = entry.get("corners")
        if listed is not None:
            if not isinstance(listed, list) or not listed or not all(isinstance(item, str) for item in listed):
                raise garbled(f"row {name}: corners is not a list of names")
            unknown = [item for item in listed if item not in names]
            if unknown:
                raise garbled(f"row {name} names the unknown corner {' '.join(unknown)}")
            listed = tuple(listed)
        samples = entry.get("samples")
        if samples is not None and (not isinstance(samples, int) or isinstance(samples, bool) or samples < 1):
            raise garbled(f"row {name}: samples {samples!r} is not a count")
        stretch = entry.get("stretch", False)
        if not isinstance(stretch, bool):
            raise garbled(f"row {name}: stretch {stretch!r} is not true or false")
        about = entry.get("about", "")
        if not isinstance(about, str):
            raise garbled(f"row {name}: about is not text")
        rows[name] = Limit(name, figure, low, high, unit, listed, samples, stretch, about)

    return Limits(path, kit, tuple(corners), rows)
