# ==========================================================================
# test_faults.py  planted faults applied to a copy of the project
# ==========================================================================

import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import ROOT

FAULTS = ROOT / "tests" / "faults"


def project_copy(tmp_path, patch=None):
    copy = tmp_path / "project"
    shutil.copytree(ROOT / "sulvo", copy / "sulvo", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(ROOT / "configs", copy / "configs")
    if patch:
        subprocess.run(["patch", "-p1", "--quiet", "-i", str(FAULTS / patch)], cwd=copy, check=True)
    return copy


def build(copy):
    out = copy / "build"
    subprocess.run([sys.executable, "-m", "sulvo", "ring", "--kit", "sky130", "--config", "adc_clock",
                    "--out", str(out)], cwd=copy, check=True, capture_output=True)
    return (out / "adc_clock.spice").read_text()


def texts_and_layers(path, cell):
    """Label texts and the (layer, datatype) pairs that hold shapes in one cell, hierarchy included."""
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    texts, layers = set(), set()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for item in top.begin_shapes_rec(index):
            layers.add((info.layer, info.datatype))
            if item.shape().is_text():
                texts.add(item.shape().text.string)
    return texts, layers


def total_width(text, subcircuit, device):
    body = re.search(rf"^\.subckt {subcircuit} .*?$(.*?)^\.ends {subcircuit}$", text, re.M | re.S).group(1)
    widths = [float(match) for match in re.findall(rf"^x{device}(?:_?\d+)? .* w=(\S+) ", body, re.M)]
    assert widths, device
    return sum(widths)


def stage_to_reference(text):
    """One stage's source width over the PMOS reference's, whose two units stand in the ring's rows."""
    reference = total_width(text, "starved_stage_ref", "mrp") + total_width(text, "starved_stage_spare_flip", "mrp")
    return total_width(text, "starved_stage", "mpcs") / reference


def test_every_patch_says_it_is_a_test_bug():
    for patch in FAULTS.glob("*.patch"):
        assert patch.read_text().startswith("Deliberate test bug"), patch.name


def guard_check(copy):
    build(copy)
    return subprocess.run([sys.executable, "-m", "sulvo", "check", "guard-ring", "build/adc_clock.gds",
                           "--cell", "adc_clock", "--kit", "sky130"], cwd=copy, capture_output=True, text=True)


def test_half_wpcs_halves_the_stage_to_reference_ratio(tmp_path):
    clean = stage_to_reference(build(project_copy(tmp_path / "clean")))
    halved = stage_to_reference(build(project_copy(tmp_path / "fault", "half_wpcs.patch")))
    assert halved == clean / 2


def test_open_stage_leaves_out_the_wire_of_n3(tmp_path):
    wired = []
    for name, patch in (("clean", None), ("fault", "open_stage.patch")):
        copy = project_copy(tmp_path / name, patch)
        build(copy)
        texts, _ = texts_and_layers(copy / "build" / "ring_core.gds", "ring_core")
        wired.append({"n2", "n3", "n4"} & texts)
    assert wired == [{"n2", "n3", "n4"}, {"n2", "n4"}]


def test_no_guard_ring_leaves_out_the_deep_nwell_and_keeps_vsub(kit, tmp_path):
    dnwell = kit.layer("dnwell")
    found = []
    for name, patch in (("clean", None), ("fault", "no_guard_ring.patch")):
        copy = project_copy(tmp_path / name, patch)
        build(copy)
        texts, layers = texts_and_layers(copy / "build" / "adc_clock.gds", "adc_clock")
        found.append((tuple(dnwell) in layers, "VSUB" in texts))
    assert found == [(True, True), (False, True)]


def test_no_guard_ring_fails_the_guard_ring_check(tmp_path):
    clean = guard_check(project_copy(tmp_path / "clean"))
    assert clean.returncode == 0 and "guard.closed = 1" in clean.stdout, clean.stderr
    fault = guard_check(project_copy(tmp_path / "fault", "no_guard_ring.patch"))
    assert fault.returncode == 1 and "guard.closed = 0" in fault.stdout, fault.stderr


APPLIED = ["half_wpcs.patch", "open_stage.patch", "cut_spacing.patch", "no_guard_ring.patch"]


@pytest.mark.parametrize("patch", APPLIED)
def test_patch_applies_to_the_sources(tmp_path, patch):
    project_copy(tmp_path, patch)


def test_every_patch_is_applied():
    assert sorted(patch.name for patch in FAULTS.glob("*.patch")) == sorted(APPLIED)
