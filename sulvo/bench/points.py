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

# corner_index order of benches/corner.inc: 3 * process + temperature
CORNERS      = ("ss_m40", "ss_27", "ss_125", "tt_m40", "tt_27", "tt_125", "ff_m40", "ff_27", "ff_125")
CONFIG       = "signoff/adc_clock_sky130.toml"
DECK         = "benches/mc.sp"
BENCH        = "push"
BEGIN        = "* --- points table begins ---"
END          = "* --- points table ends ---"
POINT_LIMITS = (198.0, 202.0)
VECTOR       = "mc_points"
CORNER_FILE  = "benches/corner.inc"
SEARCH_FILE  = "benches/search.inc"
TARGETS      = {"push": (200.0, 0.015), "power": (300.0, 0.04)}   # MHz, half width of the bracket in V
PROBE        = re.compile(r"^corner \S+, process \S+, temperature \S+, vbp (\S+) V at (\S+) C$")


class PointsError(Exception):
    pass


def parser():
    top = Parser(prog="python3 -m sulvo.bench.points",
                 description="find the 200 MHz VCTRL of every corner and keep it in the mc bench")
    top.add_argument("--config", default=CONFIG, help="signoff configuration with the push bench")
    top.add_argument("--deck", default=DECK, help="mc bench deck whose table is rewritten")
    top.add_argument("--out", default="build/points", help="folder for the signoff runs")
    top.add_argument("--jobs", type=int, default=1, help="cores for each signoff run")
    top.add_argument("--calibrate", action="store_true",
                     help="also find the 300 MHz points and rewrite the corner splits and the search brackets")
    return top


# --------------------------------------------------------------------------
# table
# --------------------------------------------------------------------------
def table_lines(points):
    """The lines between the markers for VCTRL values in corner order."""
    width = max(len(f"{value:.6g}") for value in points) + 1
    names = "".join(f"{name:<{width}}" for name in CORNERS).rstrip()
    values = "".join(f"{value:<{width}.6g}" for value in points).rstrip()
    prefix = f"compose {VECTOR} values "
    return [f"*{' ' * (len(prefix) - 1)}{names}", f"{prefix}{values}"]


def checked_points(found, target=200.0):
    """VCTRL of every corner in corner order, from {corner: (vctrl_v, f_point_mhz)}, each within 1 % of target."""
    missing = [name for name in CORNERS if name not in found]
    if missing:
        raise PointsError(f"no point for {' '.join(missing)}")
    extra = sorted(set(found) - set(CORNERS))
    if extra:
        raise PointsError(f"unknown corner {' '.join(extra)}")

    low, high = (target * 0.99, target * 1.01) if target != 200.0 else POINT_LIMITS
    points = []
    for name in CORNERS:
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


def rewritten(text, points, name="deck"):
    """The deck text with the table between the markers replaced."""
    lines = text.splitlines()
    begins = [index for index, line in enumerate(lines) if line == BEGIN]
    ends = [index for index, line in enumerate(lines) if line == END]
    if len(begins) != 1 or len(ends) != 1 or not begins[0] < ends[0]:
        raise PointsError(f"{name}: expected one {BEGIN!r} line and one {END!r} line after it")
    lines[begins[0] + 1:ends[0]] = table_lines(points)
    return "\n".join(lines) + "\n"


def update(deck, found):
    """Rewrite the table of the deck in place; nothing is written unless every corner is good."""
    deck = Path(deck)
    if not deck.is_file():
        raise PointsError(f"{deck}: no such file")
    text = deck.read_text()
    new = rewritten(text, checked_points(found), deck.name)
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


def splits(probes):
    """Slow and fast splits on vbp per temperature class, halfway between the process corners.

    probes maps a corner name to the vbp that its probe read; vbp must rise
    from ss through tt to ff at every temperature.
    """
    slow, fast = [], []
    for temperature in ("m40", "27", "125"):
        try:
            ss, tt, ff = (probes[f"{process}_{temperature}"] for process in ("ss", "tt", "ff"))
        except KeyError as missing:
            raise PointsError(f"no probe for {missing.args[0]}") from None
        if not ss < tt < ff:
            raise PointsError(f"vbp at {temperature} C does not rise from ss ({ss:.4g}) through tt ({tt:.4g}) "
                              f"to ff ({ff:.4g}), so the process cannot be told apart")
        slow.append((ss + tt) / 2)
        fast.append((tt + ff) / 2)
    return slow, fast


def probe(log):
    """vbp that the corner probe of a bench echoed into its run log."""
    log = Path(log)
    if not log.is_file():
        raise PointsError(f"{log}: no such file")
    found = [PROBE.match(line.strip()) for line in log.read_text(errors="replace").splitlines()]
    found = [match for match in found if match]
    if len(found) != 1:
        raise PointsError(f"{log}: {len(found)} corner probe lines, expected one")
    try:
        return float(found[0].group(1))
    except ValueError:
        raise PointsError(f"{log}: vbp {found[0].group(1)!r} is not a number") from None


def brackets(points, width):
    """Low and high ends about each corner's point."""
    return [value - width for value in points], [value + width for value in points]


def calibrate(found, probes, corner_file, search_file):
    """Rewrite the splits and the brackets of both searches; nothing is written unless all are good."""
    slow, fast = splits(probes)
    texts = {}
    corner_text = Path(corner_file).read_text()
    corner_text = compose(corner_text, "corner_split_slow", slow, corner_file)
    texts[corner_file] = compose(corner_text, "corner_split_fast", fast, corner_file)
    search_text = Path(search_file).read_text()
    for bench, (target, width) in TARGETS.items():
        low, high = brackets(checked_points(found[bench], target), width)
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


def search(config, out, jobs, bench=BENCH):
    """{corner: (vctrl_v, f_point_mhz)} and {corner: vbp of the probe} of every corner whose search left them."""
    out = Path(out)

    # signoff empties the folder only once it has read the configuration,
    # so the post logs of an earlier run are removed here
    shutil.rmtree(out / "spec" / bench, ignore_errors=True)
    command = ["signoff", "sim", config, bench, "--corner", ",".join(CORNERS), "-j", str(jobs), "--out", str(out)]
    print(f"points: {' '.join(command)}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True, stdin=subprocess.DEVNULL,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    out.mkdir(parents=True, exist_ok=True)
    (out / "sim.txt").write_text(result.stdout + result.stderr)

    # a missed row such as pushing also ends signoff sim with an error, so
    # its exit code is only reported and each corner is judged on its post log
    if result.returncode:
        print(f"points: signoff sim exited with {result.returncode}, see {out / 'sim.txt'}", flush=True)
    found, probes = {}, {}
    for corner in CORNERS:
        folder = out / "spec" / bench / corner
        try:
            found[corner] = figures(folder / "post.log")
            probes[corner] = probe(folder / "run.log")
        except PointsError as error:
            print(f"points: {corner}: {error}", file=sys.stderr, flush=True)
            continue
        print(f"points: {bench} {corner} {found[corner][0]:.6g} V gives {found[corner][1]:.6g} MHz, "
              f"vbp {probes[corner]:.6g} V", flush=True)
    return found, probes


def run(arguments):
    if arguments.jobs < 1:
        raise UsageError(f"--jobs is {arguments.jobs}, not at least 1")
    if not Path(arguments.deck).is_file():
        raise PointsError(f"{arguments.deck}: no such file")

    # every corner of both searches runs before a table is touched
    found, probes = search(arguments.config, Path(arguments.out) / "push", arguments.jobs, "push")
    if arguments.calibrate:
        power, _ = search(arguments.config, Path(arguments.out) / "power", arguments.jobs, "power")
        checked_points(found)
        calibrate({"push": found, "power": power}, probes, CORNER_FILE, SEARCH_FILE)
        generator = subprocess.run([sys.executable, "benches/insert_search.py"], capture_output=True, text=True)
        if generator.returncode:
            raise PointsError(f"benches/insert_search.py failed: {generator.stderr.strip()[:200]}")
        print(f"points: rewrote the splits of {CORNER_FILE} and the brackets of {SEARCH_FILE}")
    changed = update(arguments.deck, found)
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
