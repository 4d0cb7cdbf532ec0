# ==========================================================================
# test_datasheet_inputs.py  LEF, limits, pending and curve readings
# ==========================================================================

import pytest

from sulvo.documents import inputs
from sulvo.documents.datasheet import range_text
from sulvo.documents.inputs import DatasheetError, Macro, Pin

from conftest import CASES, ROOT

FIXTURE = CASES / "datasheet_run"
GRID    = [0.18 + 0.045 * index for index in range(5)]


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def lef(pins, size="SIZE 10.000 BY 8.000 ;", origin="ORIGIN 0 0 ;"):
    return "\n".join(["VERSION 5.7 ;", "MACRO adc_clock", "  CLASS BLOCK ;", f"  {origin}", f"  {size}", *pins,
                      "END adc_clock", "END LIBRARY", ""])


def pin(name="VCTRL", direction="INPUT", use="ANALOG", rect="RECT 4 0.5 5 2 ;", layer="met2"):
    lines = [f"  PIN {name}"]
    if direction:
        lines.append(f"    DIRECTION {direction} ;")
    if use:
        lines.append(f"    USE {use} ;")
    lines += ["    PORT", f"      LAYER {layer} ;", f"        {rect}", "    END", f"  END {name}"]
    return "\n".join(lines)


# --------------------------------------------------------------------------
# LEF
# --------------------------------------------------------------------------
def test_fixture_lef():
    macro = inputs.read_lef(FIXTURE / "adc_clock.lef", "adc_clock")
    assert macro.size == (59.5, 46.9) and macro.origin == (14.73, 15.565)
    assert [(item.name, item.direction, item.use, item.layers) for item in macro.pins] == [
        ("VDD", "INOUT", "POWER", ["met1"]), ("VSS", "INOUT", "GROUND", ["met1"]),
        ("VCTRL", "INPUT", "ANALOG", ["met2"]), ("OUT", "OUTPUT", "SIGNAL", ["met1"])]
    assert len(macro.pins[0].rects) == 4


def test_committed_lef_reads():
    macro = inputs.read_lef(ROOT / "views" / "sky130" / "adc_clock.lef", "adc_clock")
    assert {item.name for item in macro.pins} == {"VDD", "VSS", "VSUB", "VCTRL", "OUT"}
    for item in macro.pins:
        inputs.pin_side(macro, item)


@pytest.mark.parametrize("direction", inputs.LEF_DIRECTIONS)
@pytest.mark.parametrize("use", inputs.LEF_USES)
def test_every_direction_and_use(tmp_path, direction, use):
    macro = inputs.read_lef(write(tmp_path, "a.lef", lef([pin(direction=direction, use=use)])), "adc_clock")
    assert (macro.pins[0].direction, macro.pins[0].use) == (direction, use)


@pytest.mark.parametrize("text, reason", [
    (lef([pin(direction="FEEDTHRU")]), "FEEDTHRU is not one of"),
    (lef([pin(direction="OUTPUT TRISTATE")]), "garbled: DIRECTION"),
    (lef([pin(use="CLOCK")]), "CLOCK is not one of"),
    (lef([pin(direction="")]), "no DIRECTION"),
    (lef([pin(use="")]), "no USE"),
    (lef([pin(rect="RECT 4 0.5 5 ;")]), "not 4 numbers"),
    (lef([pin(rect="RECT 4 0.5 five 2 ;")]), "not 4 numbers"),
    (lef([pin(rect="RECT 5 0.5 4 2 ;")]), "empty"),
    (lef([pin(rect="POLYGON 4 0.5 5 0.5 5 2 ;")]), "POLYGON is not read"),
    (lef([pin(), pin()]), "given twice"),
    (lef([pin()], size="SIZE 10 8 ;"), "SIZE is not"),
    (lef([pin()], size=""), "no SIZE"),
    (lef([]), "no PIN"),
    (lef([pin()]).replace("  END VCTRL\n", ""), "never ends"),
    (lef([pin()]).replace("MACRO adc_clock", "MACRO other"), "no MACRO adc_clock"),
    ("", "no MACRO"),
])
def test_bad_lef(tmp_path, text, reason):
    with pytest.raises(DatasheetError, match=reason):
        inputs.read_lef(write(tmp_path, "a.lef", text), "adc_clock")


def test_missing_lef(tmp_path):
    with pytest.raises(DatasheetError, match="missing"):
        inputs.read_lef(tmp_path / "a.lef", "adc_clock")


def box_pin(*rects):
    return Pin("P", "INPUT", "SIGNAL", ["met1"], [("met1", *rect) for rect in rects])


MACRO = Macro("adc_clock", (2.0, 1.0), (10.0, 8.0), [])   # box from (-2, -1) to (8, 7)


@pytest.mark.parametrize("rect, side", [
    ((1, 6, 2, 6.9), "north"), ((1, -0.9, 2, 0), "south"), ((7.9, 3, 8, 4), "east"), ((-2, 3, -1, 4), "west"),
])
def test_pin_side(rect, side):
    assert inputs.pin_side(MACRO, box_pin(rect))[0] == [side]


def test_pin_side_ring_and_margin():
    ring = box_pin((-2, -1, 8, -0.8), (-2, 6.8, 8, 7), (-2, -1, -1.8, 7), (7.8, -1, 8, 7))
    assert inputs.pin_side(MACRO, ring) == (["north", "south", "east", "west"], pytest.approx(0))
    # west at 1.0 um, south 0.49 um and 0.51 um further
    assert inputs.pin_side(MACRO, box_pin((-1, 0.49, 0, 1)))[0] == ["south", "west"]
    assert inputs.pin_side(MACRO, box_pin((-1, 0.51, 0, 1)))[0] == ["west"]
    # the nearest edge wins whichever rectangle comes first
    near, far = (7.9, 3, 8, 4), (1, 5, 2, 6)
    assert inputs.pin_side(MACRO, box_pin(near, far))[0] == ["east"]
    assert inputs.pin_side(MACRO, box_pin(far, near))[0] == ["east"]


def test_pin_outside_the_box():
    with pytest.raises(DatasheetError, match="outside the SIZE box on the east side"):
        inputs.pin_side(MACRO, box_pin((7.9, 3, 8.1, 4)))


def test_area_against_size():
    macro = Macro("adc_clock", (0, 0), (50.0, 40.0), [])
    inputs.check_area(macro, 2000 * 1.0009)
    inputs.check_area(macro, 2000 / 1.0009)
    for area in (2000 * 1.0011, 2000 / 1.0011, 1000, 4000):
        with pytest.raises(DatasheetError, match="LEF SIZE"):
            inputs.check_area(macro, area)


# --------------------------------------------------------------------------
# limits
# --------------------------------------------------------------------------
@pytest.mark.parametrize("name", ["adc_clock_sky130_ci", "adc_clock_sky130"])
def test_project_limits(name):
    conditions, rows = inputs.read_limits(ROOT / "signoff" / f"{name}.limits.toml")
    assert (conditions.vdd, conditions.supply_step, conditions.temperatures, conditions.window,
            conditions.load_ff) == (1.8, 0.05, (-40.0, 125.0), (0.1, 0.9), 50.0)
    stretch = {row.name: row.figure for row in rows if row.stretch}
    assert stretch["pushing_tight"] == "push.pushing"


def test_temperature_range_in_either_order(tmp_path):
    text = (FIXTURE / "limits.toml").read_text()
    first = write(tmp_path, "a.toml", text)
    second = write(tmp_path, "b.toml", text.replace("temp = -40", "temp = 0").replace("temp = 27", "temp = -40"))
    assert inputs.read_limits(first)[0].temperatures == (-40, 125)
    assert inputs.read_limits(second)[0].temperatures == (-40, 125)


@pytest.mark.parametrize("old, new, reason", [
    ("vdd = 1.8\ntemp = 27", "temp = 27", "lacks its vdd"),
    ("vdd = 1.8\ntemp = 27", "vdd = 1.7\ntemp = 27", "not one nominal"),
    ('name = "monotonic"\n', "", "lacks its name"),
    ("VDD -5 % to +5 %", "VDD -5 % to +4 %", "supply steps"),
    ("VCTRL = 0.9 VDD", "VCTRL = 0.1 VDD", "control levels"),
    ("OUT drives 50 fF", "OUT drives fifty fF", "loads"),
    ('kind = "analog"', "kind = ", "garbled"),
])
def test_bad_limits(tmp_path, old, new, reason):
    text = (FIXTURE / "limits.toml").read_text()
    assert old in text
    with pytest.raises(DatasheetError, match=reason):
        inputs.read_limits(write(tmp_path, "a.toml", text.replace(old, new)))


def test_limits_without_rows_or_corners(tmp_path):
    with pytest.raises(DatasheetError, match="no \\[\\[corner\\]\\]"):
        inputs.read_limits(write(tmp_path, "a.toml", 'kind = "analog"\n'))
    with pytest.raises(DatasheetError, match="no \\[\\[spec\\]\\]"):
        inputs.read_limits(write(tmp_path, "b.toml", '[[corner]]\nname = "tt_27"\nvdd = 1.8\ntemp = 27\n'))


# --------------------------------------------------------------------------
# pending
# --------------------------------------------------------------------------
PENDING = """# open items
adc_clock_sky130_ci:spec:pushing       pushing is 0.55 at ff_125
adc_clock_sky130:spec:mismatch         mismatch of the full table
adc_clock_sky130*:spec:area            area of every variant
other_block:spec:kvco_ratio            another block
sulvo:stretch-jitter                   the stretch row jitter has no bench yet
sulvo:study                            the variation split
"""


def test_pending_of_the_run(tmp_path):
    spec, project = inputs.read_pending(write(tmp_path, "pending", PENDING), "adc_clock_sky130_ci")
    assert spec == {"pushing": "pushing is 0.55 at ff_125", "area": "area of every variant"}
    assert inputs.pending_note("pushing", spec, project) == "pushing is 0.55 at ff_125"
    assert inputs.pending_note("mismatch", spec, project) is None
    assert inputs.pending_note("jitter", spec, project) == "the stretch row jitter has no bench yet"
    assert inputs.pending_note("kvco_ratio", spec, project) is None
    full, _ = inputs.read_pending(write(tmp_path, "pending", PENDING), "adc_clock_sky130")
    assert set(full) == {"mismatch", "area"}


def test_project_pending_file_reads():
    spec, project = inputs.read_pending(ROOT / "signoff" / "pending", "adc_clock_sky130_ci")
    assert "pushing" in spec and project


@pytest.mark.parametrize("line", ["adc_clock_sky130_ci:spec:pushing", "  leading space key reason"])
def test_bad_pending(tmp_path, line):
    with pytest.raises(DatasheetError, match="garbled"):
        inputs.read_pending(write(tmp_path, "pending", PENDING + line + "\n"), "adc_clock_sky130_ci")


# --------------------------------------------------------------------------
# output testbench figures
# --------------------------------------------------------------------------
GOOD_OUTPUT = "".join(f"{name} = 1.5\n" for name in inputs.OUTPUT_FIGURES)


def test_output_figures(tmp_path):
    found = inputs.read_output(write(tmp_path, "post.log", GOOD_OUTPUT))
    assert list(found) == list(inputs.OUTPUT_FIGURES) and set(found.values()) == {1.5}


@pytest.mark.parametrize("text, reason", [
    (GOOD_OUTPUT.replace("cin_ff = 1.5\n", ""), "no cin_ff"),
    (GOOD_OUTPUT.replace("cin_ff = 1.5", "cin_ff = nan"), "not a number"),
    (GOOD_OUTPUT.replace("cin_ff = 1.5", "cin_ff = 1.5 fF"), "not 'name = value'"),
    (GOOD_OUTPUT + "rise_ps = 2\n", "printed twice"),
    ("", "no f_point_mhz"),
])
def test_bad_output_figures(tmp_path, text, reason):
    with pytest.raises(DatasheetError, match=reason):
        inputs.read_output(write(tmp_path, "post.log", text))


# --------------------------------------------------------------------------
# tuning curve
# --------------------------------------------------------------------------
def test_kvco_and_current_at_a_frequency():
    f = [0, 150, 190, 230, 280]
    current = [5, 200, 250, 310, 380]
    assert inputs.kvco_at(GRID, f, 200) == pytest.approx(40 / 0.045)
    assert inputs.kvco_at(GRID, f, 190) == pytest.approx(40 / 0.045)
    assert inputs.current_at(f, current, 200) == pytest.approx(265)
    # the first step stands below the floor and holds no frequency
    with pytest.raises(DatasheetError, match="holds 100 MHz"):
        inputs.kvco_at(GRID, f, 100)
    with pytest.raises(DatasheetError, match="holds 300 MHz"):
        inputs.current_at(f, current, 300)


def test_kvco_not_rising():
    with pytest.raises(DatasheetError, match="holds 200 MHz"):
        inputs.kvco_at(GRID, [210, 190, 180, 170, 160], 200)
    with pytest.raises(DatasheetError, match="not positive"):
        inputs.kvco_at(GRID, [200, 200, 180, 170, 160], 200)


def test_kvco_median():
    f = [100, 110, 130, 160, 400]
    assert inputs.kvco_median(GRID, f, (100, 300)) == pytest.approx(20 / 0.045)
    assert inputs.kvco_median(GRID[:3], f[:3], (100, 300)) == pytest.approx(15 / 0.045)
    with pytest.raises(DatasheetError, match="no grid step"):
        inputs.kvco_median(GRID, f, (400, 500))


def test_kvco_against_a_wider_difference():
    # The tt_27 curve of the datasheet run of commit be020ca: the slope of the
    # step that holds 200 MHz against the difference over the two steps on
    # either side.
    vctrl = [1.08, 1.125, 1.17, 1.215]
    f = [167.351, 191.577, 215.727, 239.553]
    local = inputs.kvco_at(vctrl, f, 200)
    wide = (f[3] - f[0]) / (vctrl[3] - vctrl[0])
    assert local == pytest.approx(536.7, rel=1e-3)
    assert local == pytest.approx(wide, rel=0.02)


@pytest.mark.parametrize("values", [[3.0, 1.0, 2.0], [1.0, 2.0, 3.0], [2.0, 3.0, 1.0]])
def test_spread_in_any_order(values):
    assert inputs.spread(values) == (1.0, 3.0)


def test_spread_of_nothing():
    with pytest.raises(DatasheetError):
        inputs.spread([])


@pytest.mark.parametrize("least, greatest, text", [
    (200, 200, "200"),
    (199.94, 199.94, "199.94"),
    (199.9401, 199.9402, "199.94"),
    (199.94, 200.03, "199.94 to 200.03"),
    (0, 90, "0 to 90"),
])
def test_range_text(least, greatest, text):
    assert range_text(least, greatest) == text
