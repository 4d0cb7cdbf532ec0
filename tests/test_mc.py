# ==========================================================================
# test_mc.py  mismatch bench, its post script and kept points
# ==========================================================================

import math
import os
import re
import subprocess
import sys

import numpy as np
import pytest

from sulvo.bench import ngspice, points, spec
from sulvo.bench.points import PointsError

from conftest import CASES, ROOT, fitted_fixture, kept_vector, window_lines

VDD = 1.8
LIMITS = spec.load("adc_clock", "sky130")
CORNERS = points.deck_corners(LIMITS)
BAND = points.point_bands(LIMITS)["push"]
START, STOP = 60e-9, 160e-9
LOG = window_lines("mc_nominal", 200e6) + window_lines("mc_sample", 200e6)
TIME = np.concatenate([np.arange(60.005e-9, STOP, 10e-12), [STOP]])
DECK = ROOT / "benches" / "mc.sp"
RUNS = ("mc_nominal.txt", "mc_sample.txt")
KEPT = dict(zip(CORNERS, kept_vector(DECK, "mc_points")))
SPLITS = [kept_vector(ROOT / "benches" / "corner.inc", name) for name in ("corner_split_slow", "corner_split_fast")]


def write_run(path, f, vctrl=0.851835, vdd=VDD):
    wave = vdd / 2 * (1 + np.sin(2 * np.pi * f * TIME + 0.4))
    columns = [wave, np.full_like(TIME, vctrl), np.full_like(TIME, vdd)]
    table = np.column_stack([column for value in columns for column in (TIME, value)])
    np.savetxt(path, table, fmt="%.12e", header="time v(out) time v(vctrl) time v(vdd)", comments="")
    return path


def command(folder):
    inherited = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    return subprocess.run([sys.executable, "-m", "sulvo.bench", "mc", "--dir", str(folder)], cwd=ROOT,
                          capture_output=True, text=True, env=inherited)


def printed(result):
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def assert_fails(result, message):
    assert result.returncode == 1
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1
    assert result.stderr.startswith("bench: ")
    assert message in result.stderr


@pytest.fixture
def mc_folder(tmp_path):
    (tmp_path / "run.log").write_text(LOG)
    write_run(tmp_path / RUNS[0], 200.1e6)
    write_run(tmp_path / RUNS[1], 203.2e6)
    return tmp_path


# --------------------------------------------------------------------------
# post script
# --------------------------------------------------------------------------
@pytest.mark.parametrize("f_sample", [203.2e6, 197.1e6])
def test_post_with_f_changed(mc_folder, f_sample):
    write_run(mc_folder / RUNS[1], f_sample)
    result = command(mc_folder)
    assert result.returncode == 0, result.stderr
    assert [line.split(" = ")[0] for line in result.stdout.splitlines()] == ["f_point_mhz", "f_mhz"]
    figures = printed(result)
    assert figures["f_point_mhz"] == pytest.approx(200.1, rel=1e-5)
    assert figures["f_mhz"] == pytest.approx(f_sample / 1e6, rel=1e-5)


def test_post_with_f_unchanged(mc_folder):
    write_run(mc_folder / RUNS[1], 200.1e6)
    assert_fails(command(mc_folder), "carries no mismatch")


def test_post_with_the_smallest_change(mc_folder):
    # one part in 1e9 is a draw, however small
    write_run(mc_folder / RUNS[1], 200.1e6 * (1 + 1e-9))
    result = command(mc_folder)
    assert result.returncode == 0, result.stderr
    assert printed(result)["f_mhz"] == pytest.approx(200.1, rel=1e-5)


def test_post_with_both_runs_stopped(mc_folder):
    write_run(mc_folder / RUNS[0], 30e6)
    write_run(mc_folder / RUNS[1], 40e6)
    assert_fails(command(mc_folder), "carries no mismatch")


@pytest.mark.parametrize("vctrl, holds", [(0.851835 + 0.9e-6, True), (0.851835 + 1.1e-6, False),
                                          (0.851835 - 0.9e-6, True), (0.851835 - 1.1e-6, False)])
def test_post_needs_one_vctrl(mc_folder, vctrl, holds):
    write_run(mc_folder / RUNS[1], 203.2e6, vctrl=vctrl)
    result = command(mc_folder)
    if holds:
        assert result.returncode == 0, result.stderr
    else:
        assert_fails(result, "VCTRL of mc_sample.txt")


@pytest.mark.parametrize("name", ["run.log", *RUNS])
def test_post_missing_file(mc_folder, name):
    (mc_folder / name).unlink()
    assert_fails(command(mc_folder), f"{name}: no such file")


def test_post_missing_folder(tmp_path):
    assert_fails(command(tmp_path / "absent"), "no such folder")


@pytest.mark.parametrize("log, message", [
    (LOG.replace("mc_sample_window_stop = 1.600000e-07\n", ""), "no line mc_sample_window_stop"),
    (LOG.replace("mc_nominal_window_start = 6.000000e-08", "mc_nominal_window_start = garbled"), "not a number"),
    (LOG.replace("mc_sample_window_start = 6.000000e-08", "mc_sample_window_start = 5.000000e-08"),
     "mc_sample runs from 5e-08 s to 1.6e-07 s"),
    ("", "no line mc_nominal_expected_hz")])
def test_post_bad_run_log(mc_folder, log, message):
    (mc_folder / "run.log").write_text(log)
    assert_fails(command(mc_folder), message)


def edit_lines(path, edit):
    lines = path.read_text().splitlines()
    edit(lines)
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("name", RUNS)
@pytest.mark.parametrize("edit, message", [
    (lambda lines: lines.__setitem__(500, lines[500].replace("e", "x", 1)), ":501: not a row of numbers"),
    (lambda lines: lines.__setitem__(700, lines[700].replace(lines[700].split()[1], "nan")), "NaN"),
    (lambda lines: lines.__setitem__(300, " ".join(lines[300].split()[:4])), ":301: 4 columns, expected 6"),
    (lambda lines: lines.__delitem__(slice(1, None)), "no rows below the header"),
    (lambda lines: lines.__delitem__(slice(0, None)), "empty"),
    (lambda lines: lines.__delitem__(0), "not a header"),
    (lambda lines: lines.__setitem__(0, lines[0].replace("v(vctrl)", "v(vbp)")), "no column v(vctrl)"),
    (lambda lines: lines.__delitem__(slice(5000, None)), "short of the window")])
def test_post_broken_waveform(mc_folder, name, edit, message):
    edit_lines(mc_folder / name, edit)
    assert_fails(command(mc_folder), message)


# --------------------------------------------------------------------------
# kept points table
# --------------------------------------------------------------------------
TABLE = re.compile(r"^compose mc_points values (.+)$", re.MULTILINE)


def found_points(**changes):
    found = {name: (value, 200.0 + 0.1 * index) for index, (name, value) in enumerate(KEPT.items())}
    return {**found, **changes}


def table_of(text):
    return [float(value) for value in TABLE.search(text).group(1).split()]


def outside_table(text):
    lines = text.splitlines()
    return lines[:lines.index(points.BEGIN) + 1] + lines[lines.index(points.END):]


@pytest.fixture
def deck(tmp_path):
    path = tmp_path / "mc.sp"
    path.write_text(DECK.read_text())
    return path


def test_committed_table_in_corner_order():
    text = DECK.read_text()
    assert len(TABLE.findall(text)) == 1
    assert table_of(text) == [KEPT[name] for name in CORNERS]
    assert all(0.1 * VDD < value < 0.9 * VDD for value in KEPT.values())
    assert CORNERS == ("ss_m40", "ss_27", "ss_125", "tt_m40", "tt_27", "tt_125", "ff_m40", "ff_27", "ff_125")


def test_table_rewritten(deck):
    before = deck.read_text()
    found = found_points(tt_27=(0.85, 200.0), ff_125=(0.79, 201.0), ss_m40=(0.912345, 199.0))
    assert points.update(deck, found, CORNERS, BAND)
    after = deck.read_text()
    assert table_of(after) == [found[name][0] for name in CORNERS]
    assert outside_table(after) == outside_table(before)
    assert points.update(deck, found, CORNERS, BAND) is False
    assert deck.read_text() == after


@pytest.mark.parametrize("f_point, holds", [(198.0, True), (197.99, False), (202.0, True), (202.01, False),
                                            (math.nan, False), (math.inf, False)])
@pytest.mark.parametrize("corner", ["ss_m40", "tt_27", "ff_125"])
def test_table_point_limits(deck, corner, f_point, holds):
    before = deck.read_text()
    found = found_points(**{corner: (0.85, f_point)})
    if holds:
        points.update(deck, found, CORNERS, BAND)
        assert table_of(deck.read_text())[CORNERS.index(corner)] == 0.85
    else:
        with pytest.raises(PointsError, match=corner):
            points.update(deck, found, CORNERS, BAND)
        assert deck.read_text() == before


@pytest.mark.parametrize("vctrl", [math.nan, 0.0, -0.85])
def test_table_bad_vctrl(deck, vctrl):
    before = deck.read_text()
    with pytest.raises(PointsError, match="tt_27"):
        points.update(deck, found_points(tt_27=(vctrl, 200.0)), CORNERS, BAND)
    assert deck.read_text() == before


@pytest.mark.parametrize("corner", ["ss_m40", "tt_27", "ff_125"])
def test_table_missing_corner(deck, corner):
    before = deck.read_text()
    found = found_points()
    del found[corner]
    with pytest.raises(PointsError, match=f"no point for {corner}"):
        points.update(deck, found, CORNERS, BAND)
    assert deck.read_text() == before


def test_table_unknown_corner(deck):
    before = deck.read_text()
    with pytest.raises(PointsError, match="unknown corner sf_27"):
        points.update(deck, found_points(sf_27=(0.85, 200.0)), CORNERS, BAND)
    assert deck.read_text() == before


@pytest.mark.parametrize("edit", [lambda text: text.replace(points.END + "\n", ""),
                                  lambda text: text.replace(points.BEGIN + "\n", ""),
                                  lambda text: text + points.BEGIN + "\n" + points.END + "\n",
                                  lambda text: text.replace(points.BEGIN, "@").replace(points.END, points.BEGIN)
                                                   .replace("@", points.END)])
def test_table_markers(deck, edit):
    deck.write_text(edit(deck.read_text()))
    before = deck.read_text()
    with pytest.raises(PointsError, match="expected one"):
        points.update(deck, found_points(), CORNERS, BAND)
    assert deck.read_text() == before


def test_table_missing_deck(tmp_path):
    with pytest.raises(PointsError, match="no such file"):
        points.update(tmp_path / "mc.sp", found_points(), CORNERS, BAND)


def test_post_log_figures(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("f_point_mhz = 200.111\nvctrl_v = 0.851835\npushing = 0.702155\n")
    assert points.figures(log) == (0.851835, 200.111)


@pytest.mark.parametrize("text, message", [
    ("f_point_mhz = 200.111\npushing = 0.702155\n", "no line vctrl_v"),
    ("bench: search_point.txt: no such file\n", "no line vctrl_v"),
    ("f_point_mhz = 200.111\nvctrl_v = garbled\n", "not a number"),
    ("f_point_mhz = nan\nvctrl_v = 0.851835\n", "f_point_mhz is nan"),
    ("f_point_mhz = 200.1\nvctrl_v = 0.85\nvctrl_v = 0.85\n", "printed 2 times")])
def test_post_log_broken(tmp_path, text, message):
    log = tmp_path / "post.log"
    log.write_text(text)
    with pytest.raises(PointsError, match=message):
        points.figures(log)


def test_post_log_missing(tmp_path):
    with pytest.raises(PointsError, match="no such file"):
        points.figures(tmp_path / "post.log")


# --------------------------------------------------------------------------
# deck in ngspice on the behavioural VCO
# --------------------------------------------------------------------------
# f(VCTRL) of the fixture fitted to the extracted block at tt 27 C
TYPICAL = fitted_fixture()
KEPT_LINE = re.compile(r"^kept point (\S+) V for corner (\d+)$", re.MULTILINE)


def fixture_f(vctrl, fixture):
    return fixture["fixture_limit"] * math.tanh(fixture["fixture_gain"] * max(vctrl - fixture["fixture_offset"], 0)
                                                / fixture["fixture_limit"])


def run_deck(folder, fixture_file, seed=1, temperature=27, **changes):
    """Run mc.sp on a fixture as signoff runs a sample, then its post script."""
    fixture = {**TYPICAL, **changes}
    text = ngspice.standalone(DECK.read_text(), None, temperature, {"vdd": VDD, "mc_mm_switch": 1, **fixture},
                              [CASES / fixture_file])
    title, _, body = text.partition("\n")
    (folder / "mc.sp").write_text(f"{title}\n.option seed={seed}\n{body}")
    log = ngspice.run(folder, "mc.sp", "run.log")
    return log, fixture, command(folder)


@pytest.mark.parametrize("shift", [0.01, -0.01])
def test_deck_runs_with_and_without_mismatch(tmp_path, shift):
    log, fixture, result = run_deck(tmp_path, "vco_behavioural_mismatch.spice", fixture_shift=shift,
                                    fixture_spread=0)
    assert result.returncode == 0, result.stderr
    figures = printed(result)
    f_point = fixture_f(KEPT["tt_27"], fixture)
    assert figures["f_point_mhz"] * 1e6 == pytest.approx(f_point, rel=1e-4)
    assert figures["f_mhz"] * 1e6 == pytest.approx(f_point * (1 + shift), rel=1e-4)
    assert 198 <= figures["f_point_mhz"] <= 202


def test_deck_keeps_the_draw_of_the_seed(tmp_path):
    draws = {}
    for seed in (1, 2, 1):
        folder = tmp_path / f"run_{len(draws)}"
        folder.mkdir()
        log, fixture, result = run_deck(folder, "vco_behavioural_mismatch.spice", seed=seed, fixture_shift=0,
                                        fixture_spread=0.02)
        assert result.returncode == 0, result.stderr
        figures = printed(result)
        assert figures["f_point_mhz"] * 1e6 == pytest.approx(fixture_f(KEPT["tt_27"], fixture), rel=1e-4)
        assert figures["f_mhz"] != figures["f_point_mhz"]
        draws.setdefault(seed, []).append(figures["f_mhz"])
    assert draws[1][0] == draws[1][1]
    assert draws[1][0] != draws[2][0]


def test_deck_without_mismatch_fails_the_post(tmp_path):
    log, fixture, result = run_deck(tmp_path, "vco_behavioural.spice")
    assert_fails(result, "carries no mismatch")
    assert (tmp_path / RUNS[0]).read_text() == (tmp_path / RUNS[1]).read_text()


# vbp just past a split of corner.inc picks the neighbouring entry
@pytest.mark.parametrize("temperature, vbp, corner", [
    (-40, SPLITS[0][0] - 1e-3, "ss_m40"), (-40, SPLITS[1][0] + 1e-3, "ff_m40"), (27, TYPICAL["fixture_vbp"], "tt_27"),
    (125, SPLITS[0][2] - 1e-3, "ss_125"), (125, SPLITS[1][2] + 1e-3, "ff_125"), (27, SPLITS[0][1] + 1e-3, "tt_27")])
def test_deck_holds_the_kept_point_of_its_corner(tmp_path, temperature, vbp, corner):
    log, fixture, result = run_deck(tmp_path, "vco_behavioural_mismatch.spice", temperature=temperature,
                                    fixture_vbp=vbp, fixture_shift=0.01, fixture_spread=0)
    vctrl, index = KEPT_LINE.search(log).groups()
    assert int(index) == CORNERS.index(corner)
    assert float(vctrl) == KEPT[corner]
    assert result.returncode == 0, result.stderr
    assert printed(result)["f_point_mhz"] * 1e6 == pytest.approx(fixture_f(KEPT[corner], fixture), rel=1e-4)
