# ==========================================================================
# test_layout_plot.py  PNG of a cell in the kit's colours
# ==========================================================================

import os

import pytest

from sulvo.documents import layout_plot
from sulvo.documents.layout_plot import PlotError


def write_gds(path, cell="adc_clock"):
    import klayout.db as db

    layout = db.Layout()
    layout.dbu = 0.001
    layout.create_cell(cell).shapes(layout.layer(68, 20)).insert(db.Box(0, 0, 20000, 10000))
    layout.write(str(path))
    return path


def test_kit_layer_properties(tmp_path):
    properties = tmp_path / "sky130A" / "libs.tech" / "klayout" / "tech" / "sky130A.lyp"
    properties.parent.mkdir(parents=True)
    properties.write_text("<layer-properties/>\n")
    assert layout_plot.layer_properties("sky130", str(tmp_path)) == properties
    with pytest.raises(PlotError, match="no layer properties known"):
        layout_plot.layer_properties("ihp-sg13g2", str(tmp_path))
    with pytest.raises(PlotError, match="PDK_ROOT is not set"):
        layout_plot.layer_properties("sky130", None)
    properties.unlink()
    with pytest.raises(PlotError, match="no such layer properties file"):
        layout_plot.layer_properties("sky130", str(tmp_path))


def test_render(tmp_path):
    properties = layout_plot.layer_properties("sky130", os.environ.get("PDK_ROOT"))
    size = layout_plot.render(write_gds(tmp_path / "a.gds"), "adc_clock", properties, tmp_path / "a.png")
    assert 0 < size < layout_plot.MAX_SIZE
    assert (tmp_path / "a.png").read_bytes().startswith(b"\x89PNG")


def test_render_refuses(tmp_path):
    properties = layout_plot.layer_properties("sky130", os.environ.get("PDK_ROOT"))
    with pytest.raises(PlotError, match="no such file"):
        layout_plot.render(tmp_path / "none.gds", "adc_clock", properties, tmp_path / "a.png")
    with pytest.raises(PlotError, match="no cell adc_clock"):
        layout_plot.render(write_gds(tmp_path / "b.gds", "other"), "adc_clock", properties, tmp_path / "b.png")
    assert not (tmp_path / "b.png").exists()


def test_too_large(tmp_path, monkeypatch):
    properties = layout_plot.layer_properties("sky130", os.environ.get("PDK_ROOT"))
    monkeypatch.setattr(layout_plot, "MAX_SIZE", 100)
    with pytest.raises(PlotError, match="over 100"):
        layout_plot.render(write_gds(tmp_path / "a.gds"), "adc_clock", properties, tmp_path / "a.png")
    assert not (tmp_path / "a.png").exists()
