# ==========================================================================
# test_kits.py  kit table loader
# ==========================================================================

import subprocess
import sys

import pytest

from sulvo.kits import KitError, load_kit

from conftest import CASES, ROOT


def test_sky130_table(kit):
    assert kit.grid == 5
    assert kit.vdd == 1.8
    assert kit.layer("met1") == (68, 20)
    assert kit.rule("poly_spacing") == 210
    assert kit.rule_names["poly_spacing"] == "poly.2"
    assert kit.device("nfet").model == "sky130_fd_pr__nfet_01v8"


def test_every_rule_has_a_kit_rule_name(kit):
    assert set(kit.rules) == set(kit.rule_names)
    assert all(kit.rule_names[key] for key in kit.rules)


def test_unknown_kit():
    with pytest.raises(KitError, match="unknown kit 'nokit'"):
        load_kit("nokit")


def test_garbled_table():
    with pytest.raises(KitError, match="garbled"):
        load_kit("garbled_kit", CASES)


def test_rule_off_grid():
    with pytest.raises(KitError, match="off the 5 nm grid"):
        load_kit("offgrid_kit", CASES)


def test_table_named_for_another_kit():
    with pytest.raises(KitError, match="names itself"):
        load_kit("misnamed_kit", CASES)


def test_missing_key(kit, tmp_path):
    text = (ROOT / "sulvo" / "kits" / "sky130.toml").read_text().replace("[models]", "[unused]")
    (tmp_path / "sky130.toml").write_text(text)
    with pytest.raises(KitError, match="missing key 'models'"):
        load_kit("sky130", tmp_path)


def test_unknown_kit_on_the_command_line(tmp_path):
    out = tmp_path / "out"
    result = subprocess.run([sys.executable, "-m", "sulvo", "ring", "--kit", "nokit", "--stages", "13",
                             "--config", "adc_clock", "--out", str(out)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1
    assert "nokit" in result.stderr
    assert not out.exists()


def test_roles_name_known_devices(kit, tmp_path):
    assert kit.role("bias_p") == "pfet_lvt"
    assert kit.device(kit.role("bias_p")).vt_layer == "lvtn"
    assert kit.device("pfet").vt_layer == ""
    text = (ROOT / "sulvo" / "kits" / "sky130.toml").read_text().replace('bias_p    = "pfet_lvt"', 'bias_p    = "pfet_hvt"')
    (tmp_path / "sky130.toml").write_text(text)
    with pytest.raises(KitError, match="role bias_p names the unknown device pfet_hvt"):
        load_kit("sky130", tmp_path)
    with pytest.raises(KitError, match="no device role"):
        kit.role("bias_q")


def test_vt_layer_must_be_a_layer(tmp_path):
    text = (ROOT / "sulvo" / "kits" / "sky130.toml").read_text().replace('vt_layer = "lvtn"', 'vt_layer = "hvtp"')
    (tmp_path / "sky130.toml").write_text(text)
    with pytest.raises(KitError, match="unknown layer hvtp"):
        load_kit("sky130", tmp_path)
