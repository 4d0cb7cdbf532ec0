# ==========================================================================
# test_ring.py  ring tiler, grid and command line
# ==========================================================================

import hashlib
import json
import re
import subprocess
import sys
from dataclasses import asdict

import klayout.db as db
import pytest

from sulvo.cell import Cell, GridError
from sulvo.config import ConfigError, load_config
from sulvo.kits import load_kit
from sulvo.vco.bias import BiasSizes
from sulvo.vco.ring import Ring, RingError, Sizes
from sulvo.vco.stage import Stage, StageError

from conftest import CASES, ROOT


def sulvo(*arguments):
    return subprocess.run([sys.executable, "-m", "sulvo", *arguments], cwd=ROOT, capture_output=True, text=True)


def every_point(layout):
    for cell in layout.each_cell():
        for layer in layout.layer_indexes():
            for shape in cell.shapes(layer).each():
                if shape.is_text():
                    yield shape.text.x, shape.text.y
                    continue
                for point in shape.polygon.each_point_hull():
                    yield point.x, point.y
        for instance in cell.each_inst():
            yield instance.trans.disp.x, instance.trans.disp.y


def test_every_coordinate_on_grid(kit, ring13):
    _, cell = ring13
    layout = cell.layout()
    points = list(every_point(layout))
    assert len(points) > 500
    assert all(x % kit.grid == 0 and y % kit.grid == 0 for x, y in points)


def test_off_grid_shape_is_refused(kit):
    cell = Cell(kit, "probe")
    with pytest.raises(GridError):
        cell.rect("met1", 0, 0, 142, 290)


@pytest.mark.parametrize("stages", [3, 4, 14, 22, 23])
def test_stage_count_refused(tmp_path, stages):
    out = tmp_path / "out"
    result = sulvo("ring", "--kit", "sky130", "--stages", str(stages), "--config", "adc_clock", "--out", str(out))
    assert result.returncode == 2
    assert result.stderr.strip().splitlines() == [
        f"sulvo: --stages must be odd from 5 to 21, not {stages}"]
    assert not out.exists()


@pytest.mark.parametrize("stages", [
    pytest.param(5, marks=pytest.mark.xfail(strict=True, reason="listed miss: the bias block of the 1.5 um "
                                            "units is wider than a 5-stage ring's reference columns, so P1 and "
                                            "N1 find no room under them")),
    21])
def test_stage_count_bounds_build(tmp_path, stages):
    out = tmp_path / "out"
    result = sulvo("ring", "--kit", "sky130", "--stages", str(stages), "--config", "adc_clock", "--out", str(out))
    assert result.returncode == 0, result.stderr
    summary = json.loads((out / "build.json").read_text())
    assert summary["stages"] == stages
    spice = (out / "ring_core.spice").read_text()
    assert len(re.findall(r"^xs\d+ ", spice, re.M)) == stages


def test_python_bounds(kit, sizes):
    for stages in (3, 4, 22, 23, True, 13.0):
        with pytest.raises(RingError):
            Ring(kit, stages, **sizes)


def test_bad_sizes_refused(kit, sizes):
    with pytest.raises(RingError, match="unknown size"):
        Ring(kit, 13, **sizes, wcs=1000)
    with pytest.raises(RingError, match="does not split"):
        Ring(kit, 13, **dict(sizes, wpcs=1685, fpcs=2))


def test_missing_config(tmp_path):
    out = tmp_path / "out"
    result = sulvo("ring", "--kit", "sky130", "--config", "noconfig", "--out", str(out))
    assert result.returncode == 2
    assert "noconfig" in result.stderr and len(result.stderr.strip().splitlines()) == 1
    assert not out.exists()


def test_two_builds_identical(tmp_path):
    digests = []
    for run in ("first", "second"):
        out = tmp_path / run
        assert sulvo("ring", "--kit", "sky130", "--config", "adc_clock", "--out", str(out)).returncode == 0
        digests.append({path.name: hashlib.sha256(path.read_bytes()).hexdigest()
                        for path in sorted(out.iterdir())})
    assert digests[0] == digests[1]
    assert "ring_core.gds" in digests[0]


def test_second_row_runs_back(ring13):
    ring, _ = ring13
    cell = ring.core_cell
    first, second = ring.rows()
    assert (first, second) == (7, 6)
    stages = {int(instance.name[1:]): instance for instance in cell.instances if instance.name[1:].isdigit()}
    lower = [stages[number] for number in range(1, first + 1)]
    upper = [stages[number] for number in range(first + 1, ring.stages + 1)]
    assert all(instance.trans.rot == 0 for instance in lower)
    assert all(instance.trans.rot == 2 for instance in upper)
    assert [i.trans.disp.x for i in lower] == sorted(i.trans.disp.x for i in lower)
    assert [i.trans.disp.x for i in upper] == sorted((i.trans.disp.x for i in upper), reverse=True)


def test_every_net_labelled(ring13):
    ring, _ = ring13
    cell = ring.core_cell
    named = {net for net, _, _ in cell.labels} | {net for net, _, _ in cell.pins}
    assert {ring.node(index) for index in range(1, ring.stages + 1)} <= named
    stage = ring.stage_cell
    assert {net for net, _, _ in stage.labels} == {"ns", "ps"}
    assert {f"ld{number}" for number in range(1, ring.stages)} <= named
    assert {net for net, _, _ in stage.pins} == set(stage.ports)


def test_configuration_and_overrides(kit):
    ring = Ring(kit, stages=13)
    assert ring.sizes.wpcs == 12000 and ring.stages == 13
    wider = Ring(kit, stages=13, wpcs=2000)
    assert wider.sizes.wpcs == 2000 and wider.sizes.wn == ring.sizes.wn
    assert wider.bias_sizes == ring.bias_sizes
    _, lines = wider.build().spice().split(".subckt starved_stage", 1)
    assert "xmpcs0 ps VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5" in lines


def test_garbled_configuration():
    with pytest.raises(ConfigError, match="garbled"):
        load_config("garbled_config", "sky130", directory=CASES)
    with pytest.raises(ConfigError, match="integer from 0"):
        load_config("float_config", "sky130", directory=CASES)
    with pytest.raises(ConfigError, match="no table for kit nokit"):
        load_config("adc_clock", "nokit")


def test_configured_size_past_the_largest(tmp_path):
    text = (ROOT / "configs" / "adc_clock.toml").read_text()
    assert re.search(r"^wpcs *= *\d+$", text, re.M)
    (tmp_path / "huge.toml").write_text(re.sub(r"^wpcs *= *\d+$", "wpcs = 100000000000", text, flags=re.M))
    out = tmp_path / "out"
    result = sulvo("ring", "--kit", "sky130", "--config", str(tmp_path / "huge"), "--out", str(out))
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "largest" in lines[0] and "1000000 nm" in lines[0], result.stderr
    assert not out.exists()


def test_missing_config_names_the_path_looked_for(tmp_path):
    with pytest.raises(ConfigError) as caught:
        load_config("noconfig", "sky130")
    assert "configs/noconfig.toml" in str(caught.value)
    out = tmp_path / "out"
    result = sulvo("ring", "--kit", "sky130", "--config", str(tmp_path / "none"), "--out", str(out))
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and f"no file {tmp_path / 'none.toml'};" in lines[0], result.stderr
    assert "configs/" not in lines[0].split(";")[0]


def test_garbled_config_names_its_path(tmp_path):
    (tmp_path / "broken.toml").write_text("[sky130\n")
    with pytest.raises(ConfigError, match=f"{tmp_path / 'broken.toml'} is garbled"):
        load_config(str(tmp_path / "broken"), "sky130")
    with pytest.raises(ConfigError, match=f"{tmp_path / 'broken.toml'} is garbled"):
        load_config("broken", "sky130", directory=tmp_path)


def test_config_that_is_not_text(tmp_path):
    (tmp_path / "binary.toml").write_bytes(bytes.fromhex("fffe00d8a1c3"))
    out = tmp_path / "out"
    result = sulvo("ring", "--kit", "sky130", "--config", str(tmp_path / "binary"), "--out", str(out))
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and f"{tmp_path / 'binary.toml'} is garbled" in lines[0], result.stderr
    assert not out.exists()


def test_config_kit_entry_that_is_not_a_table(tmp_path):
    (tmp_path / "flat.toml").write_text("sky130 = 3\n")
    with pytest.raises(ConfigError, match="has no table for kit sky130"):
        load_config("flat", "sky130", directory=tmp_path)


# --------------------------------------------------------------------------
# sizes come only from the configuration
# --------------------------------------------------------------------------
@pytest.mark.parametrize("key, message", [("won", "missing size won"), ("fncs", "missing size fncs"),
                                          ("wdegc", "missing bias size wdegc"), ("lref", "missing bias size lref")])
def test_missing_size_is_named(kit, sizes, key, message):
    partial = {name: value for name, value in sizes.items() if name != key}
    with pytest.raises(RingError, match=message):
        Ring(kit, 13, config=None, **partial)


def test_sizes_have_no_defaults(ring13):
    ring, _ = ring13
    partial = {key: value for key, value in asdict(ring.sizes).items() if key != "wop"}
    with pytest.raises(TypeError, match="wop"):
        Sizes(**partial)


def test_python_build_takes_the_configuration(kit, sizes):
    ring = Ring(load_kit("sky130"), stages=13)
    assert asdict(ring.sizes) == {key: sizes[key] for key in Sizes.keys()}
    assert asdict(ring.bias_sizes) == {key: sizes[key] for key in BiasSizes.keys()}


@pytest.mark.parametrize("reference", [None, (4000, 2000), [4000, 2000, 500]])
def test_stage_without_reference_is_refused(ring13, reference):
    ring, _ = ring13
    with pytest.raises(StageError, match="reference units"):
        Stage(ring.kit, ring.stage_sizes, reference)
