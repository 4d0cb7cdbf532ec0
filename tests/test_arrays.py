# ==========================================================================
# test_arrays.py  common-centroid starving arrays of the ring
# ==========================================================================

from collections import defaultdict

import pytest

from sulvo.vco.ring import Ring, RingError, centroid_offset


def built(kit, sizes, stages):
    ring = Ring(kit, stages, config=None, **sizes)
    ring.core_cell = ring.build_core()
    return ring


@pytest.mark.parametrize("stages", [5, 13, 21])
@pytest.mark.parametrize("polarity", ["n", "p"])
def test_references_on_the_sources_centroid(kit, sizes, stages, polarity):
    units = built(kit, sizes, stages).arrangement_units(polarity)
    dx, dy = centroid_offset(units)
    assert abs(dx) <= kit.grid and abs(dy) <= kit.grid
    roles = [role for role, _, _ in units]
    assert roles.count("ref") == 2
    assert roles.count("stage") + roles.count("cross") == 2 * stages


@pytest.mark.parametrize("stages", [5, 7, 13, 21])
def test_one_orientation_and_dummies_at_both_ends(kit, sizes, stages):
    ring = built(kit, sizes, stages)
    for polarity in ("n", "p"):
        units = ring.arrangement_units(polarity)
        assert {direction for _, _, direction in units} == {1}
        lines = defaultdict(list)
        for role, (x, y), _ in units:
            lines[y].append((x, role))
        assert len(lines) == 2
        for line in lines.values():
            line.sort()
            roles = [role for _, role in line]
            assert roles[0] == roles[-1] == "dummy"
            assert roles.count("dummy") == 2 and roles.count("ref") == 1
            assert roles.count("stage") + roles.count("cross") == stages


def test_references_off_the_centroid_are_seen(kit, sizes, monkeypatch):
    monkeypatch.setattr(Ring, "arrangement", lambda self: (1, self.rows()[0] - 1))
    units = built(kit, sizes, 13).arrangement_units("p")
    dx, _ = centroid_offset(units)
    assert abs(dx) > kit.grid


def test_centroid_offset_by_hand():
    sources = [("stage", (0, 0), 1), ("cross", (10, 40), 1)]
    assert centroid_offset(sources + [("ref", (5, 20), 1)]) == (0, 0)
    assert centroid_offset([("ref", (10, 20), 1)] + sources[::-1]) == (5, 0)
    assert centroid_offset(sources + [("ref", (5, 14), 1), ("dummy", (90, 90), 1)]) == (0, -6)
    with pytest.raises(RingError):
        centroid_offset(sources)
    with pytest.raises(RingError):
        centroid_offset([("ref", (5, 20), 1), ("dummy", (0, 0), 1)])


@pytest.mark.parametrize("keyword", [{"frp": 1, "wrp": 4000}, {"frn": 4, "wrn": 8000}])
def test_reference_other_than_one_unit_a_row_refused(kit, sizes, keyword):
    with pytest.raises(RingError, match="one in each row"):
        Ring(kit, 13, config=None, **{**sizes, **keyword})


def test_stage_other_than_two_units_refused(kit, sizes):
    with pytest.raises(RingError, match="fncs and fpcs must be 2"):
        Ring(kit, 13, config=None, **{**sizes, "fpcs": 4})
