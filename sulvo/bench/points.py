# ==========================================================================
# points.py  kept corner splits, brackets and mc points
# ==========================================================================

import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from sulvo.args import Parser, UsageError
from sulvo.bench.measure import MeasureError, printed_once
from sulvo.bench.spec import SpecError, read

# process order of corner_index in benches/corner.inc, 3 * process + temperature
PROCESSES    = ("ss", "tt", "ff")
CONFIG       = "signoff/adc_clock_sky130.toml"
DECK         = "benches/mc.sp"
BENCH        = "push"
BEGIN        = "* --- points table begins ---"
END          = "* --- points table ends ---"
VECTOR       = "mc_points"
CORNER_FILE  = "benches/corner.inc"
SEARCH_FILE  = "benches/search.inc"
# each search aims at the middle of the row that judges its point, within a
# bracket of this half width in V
BRACKETS     = {"push": ("pushing_point", 0.015), "power": ("supply_point", 0.04)}
KINDS        = {float: "a number", int: "a whole number"}
PROBE        = re.compile(r"^corner (\S+), process \S+, temperature \S+, vbp (\S+) V at (\S+) C$")


class PointsError(Exception):
    pass


def parser():
    top = Parser(prog="python3 -m sulvo.bench.points",
                 description="find the 200 MHz VCTRL of every corner and keep it in the mc bench")
    top.add_argument("--config", default=CONFIG,
                     help="signoff configuration with the push bench, its limits file beside it")
    top.add_argument("--deck", default=DECK, help="mc bench deck whose table is rewritten")
    top.add_argument("--out", default="build/points", help="folder for the signoff runs")
    top.add_argument("--jobs", type=int, default=1, help="cores for each signoff run")
    top.add_argument("--calibrate", action="store_true",
                     help="also find the 300 MHz points and rewrite the corner splits and the search brackets")
    return top


# --------------------------------------------------------------------------
# corners and limits
# --------------------------------------------------------------------------
def limits_of(config):
    """The full table beside a signoff configuration, signoff/NAME.limits.toml for signoff/NAME.toml."""
    config = Path(config)
    path = config.with_suffix(".limits.toml")
    if not path.is_file():
        raise PointsError(f"{config}: the configuration has no limits file for its kit ({path.name} is missing)")
    if not config.is_file():
        raise PointsError(f"{config}: no such signoff configuration")
    try:
        return read(path)
    except SpecError as error:
        raise PointsError(str(error)) from None


def deck_corners(limits):
    """The corners of the limits in corner_index order, which must be ss, tt and ff at three temperatures."""
    named = {(corner.process, corner.temperature): corner.name for corner in limits.corners}
    temperatures = sorted({temperature for _, temperature in named})
    wanted = [(process, temperature) for process in PROCESSES for temperature in temperatures]
    if len(temperatures) != 3 or len(named) != len(limits.corners) or sorted(named) != sorted(wanted):
        raise PointsError(f"{limits.path.name}: the corners {' '.join(limits.corner_names)} are not ss, tt and "
                          f"ff at three temperatures each, which the corner_index of {CORNER_FILE} counts")
    return tuple(named[key] for key in wanted)


def point_bands(limits):
    """(low, high) in MHz of the row that judges each search's point."""
    try:
        return {bench: limits.row(row).bounds() for bench, (row, _) in BRACKETS.items()}
    except SpecError as error:
        raise PointsError(str(error)) from None


# --------------------------------------------------------------------------
# table
# --------------------------------------------------------------------------
def table_lines(points, corners):
    """The lines between the markers for VCTRL values in corner order."""
    width = max(len(f"{value:.6g}") for value in points) + 1
    names = "".join(f"{name:<{width}}" for name in corners).rstrip()
    values = "".join(f"{value:<{width}.6g}" for value in points).rstrip()
    prefix = f"compose {VECTOR} values "
    return [f"*{' ' * (len(prefix) - 1)}{names}", f"{prefix}{values}"]


def checked_points(found, corners, band):
    """VCTRL of every corner in corner order, from {corner: (vctrl_v, f_point_mhz)}, each within band."""
    missing = [name for name in corners if name not in found]
    if missing:
        raise PointsError(f"no point for {' '.join(missing)}")
    extra = sorted(set(found) - set(corners))
    if extra:
        raise PointsError(f"unknown corner {' '.join(extra)}")

    low, high = band
    target = (low + high) / 2
    points = []
    for name in corners:
        vctrl, f_point = found[name]
        if not (math.isfinite(vctrl) and math.isfinite(f_point)):
            raise PointsError(f"{name}: vctrl_v {vctrl} and f_point_mhz {f_point} must be finite")
        if not low <= f_point <= high:
            raise PointsError(f"{name}: f_point_mhz is {f_point:.6g}, outside {low:g} to {high:g}, "
                              f"so the search found no {target:g} MHz point")
        if not 0 < vctrl:
            raise PointsError(f"{name}: vctrl_v is {vctrl:.6g} V")
        points.append(vctrl)
    return points


def rewritten(text, points, corners, name="deck"):
    """The deck text with the table between the markers replaced."""
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line == BEGIN]
    ends = [index for index, line in enumerate(lines) if line == END]
    if len(begins) != 1 or len(ends) != 1 or not begins[0] < ends[0]:
        raise PointsError(f"{name}: expected one {BEGIN!r} line and one {END!r} line after it")
    lines[begins[0] + 1:ends[0]] = table_lines(points, corners)
    return "\n".join(lines) + "\n"


def update(deck, found, corners, band):
    """Rewrite the table of the deck in place; nothing is written unless every corner is good."""
    deck = Path(deck)
    if not deck.is_file():
        raise PointsError(f"{deck}: no such file")
    text = deck.read_text()
    new = rewritten(text, checked_points(found, corners, band), corners, deck.name)
    if new != text:
        deck.write_text(new)
    return new != text


# --------------------------------------------------------------------------
# corner splits and search brackets
# --------------------------------------------------------------------------
def compose(text, name, values, where):
    """The text with the values of `compose NAME values ...` replaced, keeping the line's layout."""
    pattern = re.compile(rf"^(compose {name}\s+values)\s.*$", re.M)
    found = pattern.findall(text)
    if len(found) != 1:
        raise PointsError(f"{where}: expected one compose line of {name}, found {len(found)}")
    return pattern.sub(lambda match: match.group(1) + " " + "  ".join(f"{value:.3f}" for value in values), text)


def splits(probes, corners):
    """Slow and fast splits on vbp per temperature class, halfway between the process corners.

    probes maps a corner name to the vbp that its probe read, and corners
    are in corner_index order; vbp must rise from ss through tt to ff at
    every temperature.
    """
    slow, fast = [], []
    for temperature in range(3):
        names = [corners[3 * process + temperature] for process in range(len(PROCESSES))]
        try:
            ss, tt, ff = (probes[name] for name in names)
        except KeyError as missing:
            raise PointsError(f"no probe for {missing.args[0]}") from None
        if not ss < tt < ff:
            label = names[0].partition("_")[2]
            raise PointsError(f"vbp at {label} C does not rise from ss ({ss:.4g}) through tt ({tt:.4g}) "
                              f"to ff ({ff:.4g}), so the process cannot be told apart")
        slow.append((ss + tt) / 2)
        fast.append((tt + ff) / 2)
    return slow, fast


def probed(log, group, kind, name):
    """One field of the corner probe line of a run log, converted by kind."""
    log = Path(log)
    if not log.is_file():
        raise PointsError(f"{log}: no such file")
    found = [PROBE.match(line.strip()) for line in log.read_text(errors="replace").splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise PointsError(f"{log}: {len(found)} corner probe lines, expected one")
    try:
        return kind(found[0].group(group))
    except ValueError:
        raise PointsError(f"{log}: {name} {found[0].group(group)!r} is not {KINDS[kind]}") from None


def probe(log):
    """vbp that the corner probe of a bench echoed into its run log."""
    return probed(log, 2, float, "vbp")


def told(log):
    """The corner index that the probe of a run chose."""
    return probed(log, 1, int, "corner")


def misread(indices, corners):
    """Corners whose probe chose another corner's index, in corner order."""
    return [name for position, name in enumerate(corners) if name in indices and indices[name] != position]


def resplit(probes, corners, corner_file):
    """Rewrite only the splits of the corner file."""
    slow, fast = splits(probes, corners)
    text = Path(corner_file).read_text()
    text = compose(text, "corner_split_slow", slow, corner_file)
    Path(corner_file).write_text(compose(text, "corner_split_fast", fast, corner_file))


def brackets(points, width):
    """Low and high ends about each corner's point."""
    return [value - width for value in points], [value + width for value in points]


def calibrate(found, probes, corner_file, search_file, corners, bands):
    """Rewrite the splits and the brackets of both searches; nothing is written unless all are good."""
    slow, fast = splits(probes, corners)
    texts = {}
    corner_text = Path(corner_file).read_text()
    corner_text = compose(corner_text, "corner_split_slow", slow, corner_file)
    texts[corner_file] = compose(corner_text, "corner_split_fast", fast, corner_file)
    search_text = Path(search_file).read_text()
    for bench, (_, width) in BRACKETS.items():
        target = sum(bands[bench]) / 2
        low, high = brackets(checked_points(found[bench], corners, bands[bench]), width)
        search_text = compose(search_text, f"search_low_{target:.0f}", low, search_file)
        search_text = compose(search_text, f"search_high_{target:.0f}", high, search_file)
    texts[search_file] = search_text
    for path, text in texts.items():
        Path(path).write_text(text)


# --------------------------------------------------------------------------
# search runs
# --------------------------------------------------------------------------
def figures(log):
    """vctrl_v and f_point_mhz that the push bench's post script printed.

    The post log is read in place of what signoff sim prints, because the
    latter rounds to five digits.
    """
    log = Path(log)
    if not log.is_file():
        raise PointsError(f"{log}: no such file")
    text = log.read_text(errors="replace")
    try:
        return tuple(printed_once(text, name, log) for name in ("vctrl_v", "f_point_mhz"))
    except MeasureError as error:
        raise PointsError(str(error)) from None


def search(config, out, jobs, corners, bench=BENCH):
    """{corner: (vctrl_v, f_point_mhz)}, {corner: vbp of the probe} and {corner: index the probe chose}."""
    out = Path(out)

    # signoff empties the folder only once it has read the configuration,
    # so the post logs of an earlier run are removed here
    shutil.rmtree(out / "spec" / bench, ignore_errors=True)
    command = ["signoff", "sim", config, bench, "--corner", ",".join(corners), "-j", str(jobs), "--out", str(out)]
    print(f"points: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.txt").write_text(result.stdout + result.stderr)

    # a missed row such as pushing also ends signoff sim with an error, so
    # its exit code is only reported and each corner is judged on its post log
    if result.returncode:
        print(f"points: signoff sim exited with {result.returncode}, see {out / 'sim.txt'}", flush=True)
    found, probes, indices = {}, {}, {}
    for corner in corners:
        folder = out / "spec" / bench / corner
        try:
            probes[corner] = probe(folder / "run.log")
            indices[corner] = told(folder / "run.log")
            found[corner] = figures(folder / "post.log")
        except PointsError as error:
            print(f"points: {corner}: {error}", file=sys.stderr, flush=True)
            continue
        print(f"points: {bench} {corner} {found[corner][0]:.6g} V gives {found[corner][1]:.6g} MHz, "
              f"vbp {probes[corner]:.6g} V", flush=True)
    return found, probes, indices


def generate():
    generator = subprocess.run([sys.executable, "benches/insert_search.py"], capture_output=True, text=True)
    if generator.returncode:
        raise PointsError(f"benches/insert_search.py failed: {generator.stderr.strip()[:200]}")


def run(arguments):
    if arguments.jobs < 1:
        raise UsageError(f"--jobs is {arguments.jobs}, not at least 1")
    if not Path(arguments.deck).is_file():
        raise PointsError(f"{arguments.deck}: no such file")
    limits = limits_of(arguments.config)
    corners = deck_corners(limits)
    bands = point_bands(limits)

    # every corner of both searches runs before a table is touched
    found, probes, indices = search(arguments.config, Path(arguments.out) / "push", arguments.jobs, corners, "push")

    # After a change of the block the old splits can take one corner for
    # another, whose bracket the search then cannot leave, so the splits
    # follow the new probes and the push search runs once more.
    if arguments.calibrate and misread(indices, corners):
        wrong = ", ".join(misread(indices, corners))
        resplit(probes, corners, CORNER_FILE)
        generate()
        print(f"points: the probe took {wrong} for another corner, so the splits of {CORNER_FILE} "
              f"were rewritten and the push search runs again", flush=True)
        found, probes, indices = search(arguments.config, Path(arguments.out) / "push", arguments.jobs, corners,
                                        "push")
        if misread(indices, corners):
            raise PointsError(f"the probe still takes {', '.join(misread(indices, corners))} for another corner")
    if arguments.calibrate:
        power, _, _ = search(arguments.config, Path(arguments.out) / "power", arguments.jobs, corners, "power")
        checked_points(found, corners, bands["push"])
        calibrate({"push": found, "power": power}, probes, CORNER_FILE, SEARCH_FILE, corners, bands)
        generate()
        print(f"points: rewrote the splits of {CORNER_FILE} and the brackets of {SEARCH_FILE}")
    changed = update(arguments.deck, found, corners, bands["push"])
    print(f"points: {'rewrote' if changed else 'kept'} the table of {arguments.deck}")


def main(argv=None):
    try:
        run(parser().parse_args(argv))
    except (UsageError, PointsError, OSError) as error:
        print(f"points: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
