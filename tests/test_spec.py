# ==========================================================================
# test_spec.py  limits files and stated constants of the specification
# ==========================================================================

import shutil
import subprocess

import pytest

from sulvo.bench import points, spec
from sulvo.bench.spec import SpecError

from conftest import ROOT

FULL = ("tt_m40", "tt_27", "tt_125", "ss_m40", "ss_27", "ss_125", "ff_m40", "ff_27", "ff_125")
SHORT = ("tt_27", "ss_m40", "ss_125", "ff_m40", "ff_125")
DECK_ORDER = ("ss_m40", "ss_27", "ss_125", "tt_m40", "tt_27", "tt_125", "ff_m40", "ff_27", "ff_125")


@pytest.fixture
def copy(tmp_path):
    """A copy of the full SKY130 table that a test may edit."""
    path = tmp_path / "adc_clock_sky130.limits.toml"
    shutil.copyfile(spec.limits_path("adc_clock", "sky130"), path)
    return path


def one_line(error):
    return "\n" not in str(error.value)


# --------------------------------------------------------------------------
# rows and corners
# --------------------------------------------------------------------------
def test_row_read():
    limits = spec.load("adc_clock", "sky130")
    row = limits.row("pushing_point")
    assert (row.figure, row.low, row.high, row.unit) == ("push.f_point_mhz", 198, 202, "MHz")
    assert (row.corners, row.samples, row.stretch, row.middle) == (None, None, False, 200)
    mismatch = limits.row("mismatch")
    assert (mismatch.low, mismatch.high, mismatch.unit, mismatch.samples) == (None, 0.015, "", 40)
    assert mismatch.corners == FULL
    assert limits.row("pushing_tight").stretch
    assert limits.row("supply_point").middle == 300


@pytest.mark.parametrize("short_form, names", [(False, FULL), (True, SHORT)])
def test_corner_order_of_each_file(short_form, names):
    limits = spec.load("adc_clock", "sky130", short_form)
    assert limits.corner_names == names
    corner = limits.corner("ss_m40")
    assert (corner.process, corner.vdd, corner.temperature) == ("ss", 1.8, -40)


def test_kit_with_its_prefix():
    limits = spec.load("adc_clock", "ihp-sg13g2", short_form=True)
    assert limits.kit == "ihp-sg13g2"
    assert limits.corner_names == SHORT
    assert {corner.vdd for corner in limits.corners} == {1.2}


def test_both_ends_just_past():
    point = spec.load("adc_clock", "sky130").row("pushing_point")
    assert point.holds(198) and point.holds(202)
    assert not point.holds(197.999) and not point.holds(202.001)
    low = spec.load("adc_clock", "sky130").row("range_low")
    assert low.holds(-1e9) and low.holds(100) and not low.holds(100.001)
    with pytest.raises(SpecError, match="does not give both"):
        low.middle


# --------------------------------------------------------------------------
# stated constants against the words of the specification
# --------------------------------------------------------------------------
def test_constants_stand_in_the_specification():
    for short_form in (False, True):
        path = spec.limits_path("adc_clock", "sky130", short_form)
        limits = spec.read(path)
        assert f"VCTRL = {spec.WINDOW[0]:g} VDD" in limits.row("range_low").about
        assert f"VCTRL = {spec.WINDOW[1]:g} VDD" in limits.row("range_high").about
        assert f"{spec.FLOOR_MHZ} MHz floor" in limits.row("range_low").about
        low, high = spec.KVCO_BAND_MHZ
        assert f"inside {low} to {high} MHz" in limits.row("kvco_ratio").about
        assert f"{spec.TUNE_POINTS}-point VCTRL grid" in limits.row("monotonic").about
        step = f"{100 * spec.SUPPLY_STEP:g} %"
        assert f"-{step} to +{step}" in limits.row("pushing").about
        assert f"OUT drives {spec.LOAD * 1e15:g} fF in every bench" in path.read_text()


# --------------------------------------------------------------------------
# missing and garbled input
# --------------------------------------------------------------------------
def test_kit_without_a_file():
    with pytest.raises(SpecError, match="adc_clock has no limits for kit nokit") as error:
        spec.load("adc_clock", "nokit")
    assert one_line(error)


def test_missing_file(tmp_path):
    with pytest.raises(SpecError, match="no such limits file") as error:
        spec.read(tmp_path / "adc_clock_sky130.limits.toml")
    assert one_line(error)


def test_missing_row():
    with pytest.raises(SpecError, match="no row pushing_loose") as error:
        spec.load("adc_clock", "sky130").row("pushing_loose")
    assert one_line(error)
    with pytest.raises(SpecError, match="no corner sf_27"):
        spec.load("adc_clock", "sky130").corner("sf_27")


@pytest.mark.parametrize("old, new, reason", [
    ('kind = "analog"', 'kind = "analog', "garbled"),
    ('kit = "sky130"', "", "kit is not a name"),
    ("max = 202", 'max = "202"', "is not a number"),
    ("min = 198\nmax = 202", "min = 202\nmax = 198", "is above max"),
    ("vdd = 1.8\ntemp = 27", "temp = 27", "positive vdd"),
    ('name = "tt_125"', 'name = "tt_27"', "named twice"),
    ('corners = ["tt_m40"', 'corners = ["sf_m40"', "unknown corner sf_m40"),
    ("samples = 40", "samples = 0", "is not a count"),
    ("stretch = true", 'stretch = "yes"', "not true or false"),
    ('name = "area"', 'name = "range_low"', "given twice"),
])
def test_garbled_file(copy, old, new, reason):
    copy.write_bytes(copy.read_bytes().replace(old.encode(), new.encode(), 1))
    with pytest.raises(SpecError, match=reason) as error:
        spec.read(copy)
    assert str(error.value).startswith(f"{copy}: garbled")
    assert one_line(error)


def test_no_corners(copy):
    copy.write_text(copy.read_text().replace("[[corner]]", "[[cornr]]"))
    with pytest.raises(SpecError, match=r"no \[\[corner\]\] tables"):
        spec.read(copy)


def test_not_text(copy):
    copy.write_bytes(copy.read_bytes().replace(b"analog", b"\xff\xfe"))
    with pytest.raises(SpecError, match="garbled"):
        spec.read(copy)


def test_file_of_another_kit(copy):
    copy.write_text(copy.read_text().replace('kit = "sky130"', 'kit = "ihp-sg13g2"'))
    with pytest.raises(SpecError, match="kit is ihp-sg13g2, not sky130"):
        spec.load("adc_clock", "sky130", folder=copy.parent)


# --------------------------------------------------------------------------
# make points
# --------------------------------------------------------------------------
def test_points_in_corner_index_order():
    assert points.deck_corners(spec.load("adc_clock", "sky130")) == DECK_ORDER
    assert points.deck_corners(spec.load("adc_clock", "ihp-sg13g2")) == DECK_ORDER
    with pytest.raises(points.PointsError, match="not ss, tt and ff at three temperatures"):
        points.deck_corners(spec.load("adc_clock", "sky130", short_form=True))


def test_points_bands_are_the_point_rows():
    bands = points.point_bands(spec.load("adc_clock", "sky130"))
    assert bands == {"push": (198, 202), "power": (297, 303)}


def test_points_need_the_point_rows(copy):
    copy.write_text(copy.read_text().replace('name = "supply_point"', 'name = "supply_spot"'))
    with pytest.raises(points.PointsError, match="no row supply_point"):
        points.point_bands(spec.read(copy))


@pytest.mark.parametrize("kit, message", [
    ("nokit", "no limits file for its kit (adc_clock_nokit.limits.toml is missing)"),
    ("sg13g2", "signoff/adc_clock_sg13g2.toml: no such signoff configuration"),
])
def test_points_without_limits_or_configuration(kit, message, tmp_path, capsys):
    deck = tmp_path / "mc.sp"
    deck.write_text("* deck\n")
    code = points.main(["--config", str(ROOT / "signoff" / f"adc_clock_{kit}.toml"), "--deck", str(deck),
                        "--out", str(tmp_path / "points")])
    error = capsys.readouterr().err
    assert code == 1
    assert len(error.splitlines()) == 1 and message in error
    assert not (tmp_path / "points").exists()


@pytest.mark.parametrize("kit, name", [("sky130", "adc_clock_sky130"), ("ihp-sg13g2", "adc_clock_sg13g2")])
def test_make_points_follows_the_kit(kit, name):
    result = subprocess.run(["make", "-n", "points", f"KIT={kit}"], cwd=ROOT, capture_output=True, text=True)
    lines = [line for line in result.stdout.splitlines() if "sulvo.bench.points" in line]
    assert result.returncode == 0 and len(lines) == 1
    assert f"--config signoff/{name}.toml " in lines[0]
