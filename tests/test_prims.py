# ==========================================================================
# test_prims.py  Array, Mirror, Pair and GuardRing
# ==========================================================================

import json
import os
import subprocess
import sys

import klayout.db as db
import pytest

from sulvo.cell import Cell
from sulvo.checks import guard_ring
from sulvo.prims.array import Array, PatternError, centroid_error, centroids, common_centroid
from sulvo.prims.guard import GuardError, GuardRing
from sulvo.prims.mirror import Mirror, MirrorError, unit_counts
from sulvo.prims.pair import Pair, PairError

from conftest import ROOT


def sulvo(*arguments):
    return subprocess.run([sys.executable, "-m", "sulvo", *arguments], cwd=ROOT, capture_output=True, text=True)


# --------------------------------------------------------------------------
# centroids
# --------------------------------------------------------------------------
@pytest.mark.parametrize("ratio", [(1, 4), (1, 3), (1, 1), (3, 8), (5, 16), (16, 16)])
def test_mirror_centroids_coincide(kit, ratio):
    cell = Mirror(kit, "nfet", ratio=ratio).build()
    assert centroid_error(cell.array, "A", "B") <= kit.grid


def test_abba_pair_centroids_coincide(kit):
    cell = Pair(kit, "nfet", centroid="ABBA").build()
    assert centroid_error(cell.array, "A", "B") <= kit.grid


def test_aabb_is_off_centre(kit):
    array = Array(kit, "nfet", 1000, 150, "AABB")
    cell = array.build()
    pitch = array.pitch(array.unit.build())
    assert centroid_error(cell, "A", "B") == pytest.approx(2 * pitch)
    assert centroid_error(cell, "B", "A") == pytest.approx(2 * pitch)
    found = centroids(cell)
    assert found["B"][0] - found["A"][0] == pytest.approx(2 * pitch)


def test_abab_pair_is_one_pitch_off(kit):
    pair = Pair(kit, "nfet", centroid="ABAB")
    cell = pair.build()
    assert centroid_error(cell.array, "A", "B") == pytest.approx(pair.array.pitch(pair.array.unit.build()))


def test_centroid_of_a_missing_group(kit):
    cell = Array(kit, "nfet", 1000, 150, "DABD").build()
    with pytest.raises(PatternError, match="no group C"):
        centroid_error(cell, "A", "C")


# --------------------------------------------------------------------------
# patterns
# --------------------------------------------------------------------------
@pytest.mark.parametrize("pattern, message", [
    ("", "pattern is empty"),
    ("AxB", "has the letters x"),
    ("A1B", "has the letters 1"),
    ("DDD", "dummies only"),
])
def test_bad_pattern(kit, pattern, message):
    with pytest.raises(PatternError, match=message) as error:
        Array(kit, "nfet", 1000, 150, pattern)
    assert "\n" not in str(error.value)


def test_letter_with_no_group(kit):
    with pytest.raises(PatternError, match="letters C"):
        Array(kit, "nfet", 1000, 150, "ACBA", nets={"A": ("x", "y", "z"), "B": ("u", "v", "z")})


def test_group_with_no_device(kit):
    with pytest.raises(PatternError, match="group C has no device"):
        Array(kit, "nfet", 1000, 150, "ABBA",
              nets={"A": ("x", "y", "z"), "B": ("u", "v", "z"), "C": ("p", "q", "z")})


def test_every_mirror_row_is_a_palindrome():
    for first in range(1, 17):
        for second in range(1, 17):
            counts = unit_counts((first, second))
            row = common_centroid("A", "B", counts)
            assert row == row[::-1]
            assert (row.count("A"), row.count("B")) == counts
            assert counts[0] * second == counts[1] * first


@pytest.mark.parametrize("ratio", [(0, 4), (1, 0), (1, 17), (17, 1), (1.5, 4), (True, 4), (1, 2, 3), "1:4"])
def test_bad_ratio(kit, ratio):
    with pytest.raises(MirrorError):
        Mirror(kit, "nfet", ratio=ratio)


def test_odd_ratio_is_doubled():
    assert unit_counts((1, 3)) == (2, 6)
    assert unit_counts((3, 1)) == (6, 2)
    assert unit_counts((2, 5)) == (2, 5)


def test_mirror_row(kit):
    mirror = Mirror(kit, "nfet", ratio=(1, 4), dummies=2)
    assert mirror.pattern == "DDBBABBDD"
    with pytest.raises(MirrorError):
        Mirror(kit, "nfet", dummies=-1)
    with pytest.raises(MirrorError, match="guard 'moat'"):
        Mirror(kit, "nfet", guard="moat")


def test_pair_centroid_choice(kit):
    assert Pair(kit, "nfet").pattern == "DABBAD"
    assert Pair(kit, "nfet", centroid="ABAB").pattern == "DABABD"
    with pytest.raises(PairError, match="ABCD"):
        Pair(kit, "nfet", centroid="ABCD")


# --------------------------------------------------------------------------
# netlists and names
# --------------------------------------------------------------------------
def test_mirror_netlist(kit):
    cell = Mirror(kit, "nfet", guard="ring").build()
    assert cell.ports == ["IN", "OUT", "S", "B"]
    lines = [line.split() for line in cell.spice().splitlines() if line.startswith("x") and "__nfet_01v8 " in line]
    terminals = [tuple(fields[1:5]) for fields in lines]
    assert terminals.count(("IN", "IN", "S", "B")) == 1
    assert terminals.count(("OUT", "IN", "S", "B")) == 4
    assert terminals.count(("S", "S", "S", "B")) == 4
    assert len(terminals) == 9


def test_pair_netlist(kit):
    cell = Pair(kit, "nfet").build()
    assert cell.ports == ["GA", "GB", "DA", "DB", "S", "B"]
    lines = [line.split() for line in cell.spice().splitlines() if line.startswith("x") and "__nfet_01v8 " in line]
    terminals = [tuple(fields[1:5]) for fields in lines]
    assert terminals.count(("DA", "GA", "S", "B")) == 2
    assert terminals.count(("DB", "GB", "S", "B")) == 2
    assert terminals.count(("S", "S", "S", "B")) == 2


def test_names_carry_device_ratio_and_sizes(kit):
    names = {Mirror(kit, "nfet").name, Mirror(kit, "nfet", ratio=(1, 2)).name,
             Mirror(kit, "pfet").name, Mirror(kit, "nfet", w=1000).name, Mirror(kit, "nfet", l=500).name,
             Mirror(kit, "nfet", dummies=1).name, Mirror(kit, "nfet", guard="ring").name,
             Pair(kit, "nfet").name, Pair(kit, "nfet", centroid="ABAB").name, Pair(kit, "pfet").name}
    assert len(names) == 10


def test_two_mirrors_in_one_top(kit, tmp_path):
    first = Mirror(kit, "nfet", ratio=(1, 4), guard="ring").build()
    second = Mirror(kit, "nfet", ratio=(1, 2), guard="ring").build()
    top = Cell(kit, "two_mirrors", ports=[("VSS", "ground")])
    top.place(first, "m1", {"IN": "a", "OUT": "b", "S": "VSS", "B": "VSS"})
    top.place(second, "m2", {"IN": "c", "OUT": "d", "S": "VSS", "B": "VSS"},
              db.Trans(0, first.bbox().height() + 2000))
    top.write_gds(tmp_path / "two.gds")
    layout = db.Layout()
    layout.read(str(tmp_path / "two.gds"))
    names = [cell.name for cell in layout.each_cell()]
    assert first.name in names and second.name in names
    assert len(names) == len(set(names))
    assert ".subckt mirror_nfet_1x2_w4000_l4000_d2_ring " in top.spice()


def test_two_different_cells_of_one_name_refused(kit):
    first = Mirror(kit, "nfet").build()
    second = Mirror(kit, "nfet", ratio=(1, 2)).build()
    second.name = first.name
    top = Cell(kit, "clash")
    top.place(first, "m1", {port: port for port in first.ports})
    top.place(second, "m2", {port: port for port in second.ports}, db.Trans(0, 20000))
    with pytest.raises(ValueError, match="two different cells"):
        top.cells()


# --------------------------------------------------------------------------
# guard ring
# --------------------------------------------------------------------------
def test_ring_polarity(kit):
    ringed_n = Mirror(kit, "nfet", guard="ring").build()
    ringed_p = Mirror(kit, "pfet", guard="ring").build()
    for cell, implant, other in ((ringed_n, "psdm", "nsdm"), (ringed_p, "nsdm", "psdm")):
        tap = cell.shapes["tap"].dup()
        assert (tap - cell.region(implant)).is_empty()
        assert (tap & cell.region(other)).is_empty()
    assert (ringed_p.shapes["tap"] - ringed_p.region("nwell")).is_empty()
    assert ringed_n.region("nwell").is_empty()
    assert {net for net, _, _ in ringed_n.pins} == {"IN", "OUT", "S", "B"}
    ring = [box for net, layer, box in ringed_n.pins if net == "B"]
    assert ring and ring[0] == ringed_n.anchors["ring"]


def test_ring_sides_are_whole_pitches(kit):
    cell = Mirror(kit, "nfet", guard="ring").build()
    ring = GuardRing(kit, cell.array, "p")
    hole = cell.anchors["hole"]
    assert (hole.width() + ring.width()) % ring.contact_pitch() == 0
    assert (hole.height() + ring.width()) % ring.contact_pitch() == 0
    assert hole.contains(cell.array.bbox().p1) and hole.contains(cell.array.bbox().p2)


def test_deep_n_well_ring(kit):
    inner = Mirror(kit, "nfet").build()
    cell = GuardRing(kit, inner, "n", net="VDD", dnw=True).build()
    deep = cell.region("dnwell")
    assert not deep.is_empty()
    edge = kit.rule("nwell_enclose_dnwell")
    hole = kit.rule("dnwell_enclose_nwell_hole")
    band = deep.sized(edge) - deep.sized(-hole)
    assert (band - cell.region("nwell")).is_empty()
    assert cell.ports[-1] == "VDD"


def test_bad_ring_kinds(kit):
    inner = Mirror(kit, "nfet").build()
    with pytest.raises(GuardError, match="kind 'x'"):
        GuardRing(kit, inner, "x")
    with pytest.raises(GuardError, match="deep n-well"):
        GuardRing(kit, inner, "p", dnw=True)


# --------------------------------------------------------------------------
# command line
# --------------------------------------------------------------------------
def test_prim_mirror_and_pair(tmp_path):
    out = tmp_path / "prims"
    mirror = sulvo("prim", "mirror", "--kit", "sky130", "--ratio", "1:4", "--dummies", "2", "--guard", "ring",
                   "--out", str(out))
    pair = sulvo("prim", "pair", "--kit", "sky130", "--w", "2", "--l", "0.15", "--centroid", "ABBA",
                 "--out", str(out))
    assert mirror.returncode == 0 and pair.returncode == 0
    for name in ("mirror_nfet_1x4_w4000_l4000_d2_ring", "pair_nfet_abba_w2000_l150"):
        for suffix in (".gds", ".spice", ".lef"):
            assert (out / f"{name}{suffix}").is_file()
    summary = json.loads((out / "build.json").read_text())
    assert summary["kit"] == "sky130"
    assert summary["primitives"]["mirror_nfet_1x4_w4000_l4000_d2_ring"]["ratio"] == [1, 4]
    assert summary["primitives"]["pair_nfet_abba_w2000_l150"]["centroid"] == "ABBA"


def test_prim_pfet(tmp_path):
    result = sulvo("prim", "mirror", "--kit", "sky130", "--device", "pfet", "--guard", "ring", "--out", str(tmp_path))
    assert result.returncode == 0
    assert (tmp_path / "mirror_pfet_1x4_w4000_l4000_d2_ring.gds").is_file()


@pytest.mark.parametrize("arguments, message", [
    (["mirror", "--ratio", "0:4"], "--ratio 0:4 must be two whole numbers"),
    (["mirror", "--ratio", "1:2.5"], "--ratio 1:2.5 must be two whole numbers"),
    (["mirror", "--ratio", "1:17"], "--ratio 1:17 must be two whole numbers"),
    (["mirror", "--w", "0.3"], "w = 300 nm is under the nfet minimum of 420 nm"),
    (["mirror", "--w", "2.0001"], "--w 2.0001 um is off the 5 nm grid"),
    (["mirror", "--guard", "moat"], "argument --guard: invalid choice: 'moat'"),
    (["mirror", "--device", "bjt"], "no device bjt"),
    (["pair", "--centroid", "ABCD"], "argument --centroid: invalid choice: 'ABCD'"),
    (["pair", "--l", "0.1"], "l = 100 nm is under the nfet minimum of 150 nm"),
])
def test_bad_prim_input(tmp_path, arguments, message):
    out = tmp_path / "out"
    result = sulvo("prim", arguments[0], "--kit", "sky130", *arguments[1:], "--out", str(out))
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and message in lines[0]
    assert not out.exists()


def test_kit_without_a_table(tmp_path):
    out = tmp_path / "out"
    result = sulvo("prim", "mirror", "--kit", "ihp-sg13g2", "--out", str(out))
    assert result.returncode == 2
    assert result.stderr.strip() == "sulvo: kit ihp-sg13g2 has no table yet; allowed: sky130"
    assert not out.exists()


@pytest.mark.parametrize("command", [["prim", "mirror", "--kit", "sky130"],
                                     ["ring", "--kit", "sky130", "--config", "adc_clock"]])
def test_unwritable_out(tmp_path, command):
    blocker = tmp_path / "file"
    blocker.write_text("")
    result = sulvo(*command, "--out", str(blocker / "views"))
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "cannot be made" in lines[0]
    assert "Traceback" not in result.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["file"]


@pytest.mark.parametrize("device, guard, closed", [("nfet", "ring", 1), ("pfet", "ring", 1), ("nfet", None, 0)])
def test_guard_ring_check_on_the_mirror(kit, tmp_path, capsys, device, guard, closed):
    cell = Mirror(kit, device, guard=guard).build()
    cell.write_gds(tmp_path / "mirror.gds")
    code = guard_ring.run(tmp_path / "mirror.gds", cell.name, "sky130")
    assert f"guard.closed = {closed}" in capsys.readouterr().out.splitlines()
    assert code == (0 if closed else 1)


def test_block_without_its_guard_ring(kit, tmp_path, capsys, monkeypatch):
    from sulvo.vco.ring import Ring
    monkeypatch.setattr(Ring, "guard", lambda self, top, inner: None)
    ring = Ring(kit, 13)
    top = ring.build()
    for cell in ring.cells():
        cell.write_gds(tmp_path / f"{cell.name}.gds")
        (tmp_path / f"{cell.name}.spice").write_text(cell.spice())
        (tmp_path / f"{cell.name}.lef").write_text(cell.lef())
    assert "PIN VSUB" in (tmp_path / "adc_clock.lef").read_text()
    code = guard_ring.run(tmp_path / "adc_clock.gds", top.name, "sky130")
    assert "guard.closed = 0" in capsys.readouterr().out.splitlines()
    assert code == 1


def test_block_guard_ring(kit, ring13, tmp_path, capsys):
    _, top = ring13
    top.write_gds(tmp_path / "adc_clock.gds")
    assert guard_ring.run(tmp_path / "adc_clock.gds", top.name, "sky130") == 0
    assert "guard.rings = 2" in capsys.readouterr().out.splitlines()
    deep = top.region("dnwell")
    band = deep.sized(kit.rule("nwell_enclose_dnwell")) - deep.sized(-kit.rule("dnwell_enclose_nwell_hole"))
    assert (band - top.region("nwell")).is_empty()
    vsub = [box for net, layer, box in top.pins if net == "VSUB"]
    assert len(vsub) == 1 and vsub[0].left < top.region("tap").bbox().left


@pytest.mark.parametrize("arguments", [["mirror", "--w", "1e9"], ["mirror", "--l", "1000.005"],
                                       ["pair", "--w", "1e6"]])
def test_size_past_the_largest(tmp_path, arguments):
    out = tmp_path / "out"
    result = sulvo("prim", arguments[0], "--kit", "sky130", *arguments[1:], "--out", str(out))
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "largest" in lines[0] and "1000000 nm" in lines[0], result.stderr
    assert not out.exists()


@pytest.mark.parametrize("command", [["prim", "mirror", "--kit", "sky130"], ["prim", "pair", "--kit", "sky130"],
                                     ["ring", "--kit", "sky130", "--stages", "13", "--config", "adc_clock"]])
@pytest.mark.parametrize("out", ["", " "])
def test_empty_out(tmp_path, command, out):
    work = tmp_path / "work"
    work.mkdir()
    result = subprocess.run([sys.executable, "-m", "sulvo", *command, "--out", out], cwd=work,
                            env={**os.environ, "PYTHONPATH": str(ROOT)}, capture_output=True, text=True)
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "--out" in lines[0], result.stderr
    assert list(work.iterdir()) == []


def test_dummies_past_the_largest(kit, tmp_path):
    assert Mirror(kit, "nfet", dummies=16).pattern.count("D") == 32
    with pytest.raises(MirrorError, match="from 0 to 16"):
        Mirror(kit, "nfet", dummies=17)
    out = tmp_path / "out"
    result = sulvo("prim", "mirror", "--kit", "sky130", "--dummies", "1000000", "--out", str(out))
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and "from 0 to 16" in lines[0], result.stderr
    assert not out.exists()
