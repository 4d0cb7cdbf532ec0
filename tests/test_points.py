# ==========================================================================
# test_points.py  corner splits and search brackets kept by make points
# ==========================================================================

import pytest

from sulvo.bench import spec
from sulvo.bench import points
from sulvo.bench.points import (PointsError, brackets, calibrate, compose, deck_corners, misread, point_bands, probe,
                                resplit, splits, told)

LIMITS = spec.load("adc_clock", "sky130")
CORNERS = deck_corners(LIMITS)
BANDS = point_bands(LIMITS)

PROBES = {"ss_m40": 0.91, "tt_m40": 0.98, "ff_m40": 1.04, "ss_27": 1.00, "tt_27": 1.07, "ff_27": 1.12,
          "ss_125": 1.14, "tt_125": 1.20, "ff_125": 1.25}


def test_splits_halfway_between_the_processes():
    slow, fast = splits(PROBES, CORNERS)
    assert slow == pytest.approx([0.945, 1.035, 1.17])
    assert fast == pytest.approx([1.01, 1.095, 1.225])


@pytest.mark.parametrize("corner, value", [("tt_27", 1.0), ("ff_125", 1.20), ("ss_m40", 0.98)])
def test_splits_need_vbp_rising_with_the_process(corner, value):
    with pytest.raises(PointsError, match="does not rise"):
        splits({**PROBES, corner: value}, CORNERS)


def test_splits_need_every_corner():
    with pytest.raises(PointsError, match="no probe for tt_125"):
        splits({key: value for key, value in PROBES.items() if key != "tt_125"}, CORNERS)


def test_compose_keeps_the_rest():
    text = "* head\ncompose corner_split_slow   values 0.946  1.035  1.168\nlet other = 1\n"
    new = compose(text, "corner_split_slow", [1, 2, 3.25], "x")
    assert new == "* head\ncompose corner_split_slow   values 1.000  2.000  3.250\nlet other = 1\n"
    for bad in ("* none\n", text + text):
        with pytest.raises(PointsError):
            compose(bad, "corner_split_slow", [1, 2, 3], "x")


def test_probe_line(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("x\ncorner 4, process 1, temperature 1, vbp 1.06695 V at 27 C\ny\n")
    assert probe(log) == pytest.approx(1.06695)
    for text in ("none\n", "corner 4, process 1, temperature 1, vbp high V at 27 C\n",
                 "corner 4, process 1, temperature 1, vbp 1.0 V at 27 C\n" * 2):
        log.write_text(text)
        with pytest.raises(PointsError):
            probe(log)
    with pytest.raises(PointsError, match="no such file"):
        probe(tmp_path / "missing.log")


def test_calibrate_writes_both_files_or_neither(tmp_path):
    corner = tmp_path / "corner.inc"
    search = tmp_path / "search.inc"
    corner.write_text("compose corner_split_slow   values 0 0 0\ncompose corner_split_fast   values 0 0 0\n")
    lines = [f"compose search_{end}_{target} values " + " ".join("0" for _ in CORNERS)
             for target in (200, 300) for end in ("low", "high")]
    search.write_text("\n".join(lines) + "\n")
    push = {name: (0.85, 200.1) for name in CORNERS}
    power = {name: (1.0, 300.4) for name in CORNERS}
    before = (corner.read_text(), search.read_text())
    with pytest.raises(PointsError, match="300 MHz"):
        calibrate({"push": push, "power": {**power, "tt_27": (1.0, 303.1)}}, PROBES, corner, search, CORNERS,
                  BANDS)
    assert (corner.read_text(), search.read_text()) == before
    calibrate({"push": push, "power": power}, PROBES, corner, search, CORNERS, BANDS)
    assert "compose corner_split_slow   values 0.945  1.035  1.170" in corner.read_text()
    assert "compose search_low_200 values " + "  ".join(["0.835"] * 9) in search.read_text()
    assert "compose search_high_300 values " + "  ".join(["1.040"] * 9) in search.read_text()
    assert brackets([1.0], 0.04) == ([0.96], [1.04])


# --------------------------------------------------------------------------
# splits that follow a changed block
# --------------------------------------------------------------------------
def test_told_reads_the_chosen_index(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("corner 7, process 2, temperature 1, vbp 1.00676 V at 27 C\n")
    assert told(log) == 7
    log.write_text("corner seven, process 2, temperature 1, vbp 1.00676 V at 27 C\n")
    with pytest.raises(PointsError, match="not a whole number"):
        told(log)
    with pytest.raises(PointsError, match="no such file"):
        told(tmp_path / "missing.log")


def test_misread_names_only_the_wrong_corners():
    right = {name: position for position, name in enumerate(CORNERS)}
    assert misread(right, CORNERS) == []
    assert misread({**right, "ff_27": 1}, CORNERS) == ["ff_27"]
    assert misread({**right, "ss_27": 7, "ff_27": 1}, CORNERS) == ["ss_27", "ff_27"]
    assert misread({"tt_27": CORNERS.index("tt_27")}, CORNERS) == []


def test_resplit_leaves_the_rest(tmp_path):
    corner = tmp_path / "corner.inc"
    corner.write_text("compose corner_split_slow   values 0 0 0\nlet x = 1\n"
                      "compose corner_split_fast   values 0 0 0\n")
    resplit(PROBES, CORNERS, corner)
    assert corner.read_text() == ("compose corner_split_slow   values 0.945  1.035  1.170\nlet x = 1\n"
                                  "compose corner_split_fast   values 1.010  1.095  1.225\n")


def run_with(monkeypatch, tmp_path, rounds):
    """run() on searches that return the given rounds of indices, with files in tmp_path."""
    corner = tmp_path / "corner.inc"
    search_file = tmp_path / "search.inc"
    deck = tmp_path / "mc.sp"
    corner.write_text("compose corner_split_slow   values 0 0 0\ncompose corner_split_fast   values 0 0 0\n")
    search_file.write_text("\n".join(f"compose search_{end}_{target} values " + " ".join("0" for _ in CORNERS)
                                     for target in (200, 300) for end in ("low", "high")) + "\n")
    deck.write_text(f"{points.BEGIN}\ncompose mc_points values " + " ".join("0" for _ in CORNERS)
                    + f"\n{points.END}\n")
    calls = []

    def search(config, out, jobs, corners, bench="push"):
        calls.append((bench, corner.read_text()))
        indices = rounds[min(len([call for call in calls if call[0] == "push"]) - 1, len(rounds) - 1)]
        target = 300.2 if bench == "power" else 200.1
        return {name: (1.0, target) for name in corners}, dict(PROBES), indices

    monkeypatch.setattr(points, "search", search)
    monkeypatch.setattr(points, "generate", lambda: None)
    monkeypatch.setattr(points, "CORNER_FILE", corner)
    monkeypatch.setattr(points, "SEARCH_FILE", search_file)
    arguments = points.parser().parse_args(["--deck", str(deck), "--out", str(tmp_path / "out"), "--calibrate"])
    return calls, arguments


def test_a_misread_corner_resplits_and_searches_again(monkeypatch, tmp_path):
    right = {name: position for position, name in enumerate(CORNERS)}
    calls, arguments = run_with(monkeypatch, tmp_path, [{**right, "ff_27": 1}, right])
    points.run(arguments)
    assert [bench for bench, _ in calls] == ["push", "push", "power"]
    assert "values 0 0 0" in calls[0][1]
    assert "compose corner_split_slow   values 0.945  1.035  1.170" in calls[1][1]


def test_told_right_searches_once(monkeypatch, tmp_path):
    right = {name: position for position, name in enumerate(CORNERS)}
    calls, arguments = run_with(monkeypatch, tmp_path, [right])
    points.run(arguments)
    assert [bench for bench, _ in calls] == ["push", "power"]


def test_still_misread_after_the_resplit_fails(monkeypatch, tmp_path):
    right = {name: position for position, name in enumerate(CORNERS)}
    calls, arguments = run_with(monkeypatch, tmp_path, [{**right, "ff_27": 1}])
    with pytest.raises(PointsError, match="still takes ff_27"):
        points.run(arguments)
