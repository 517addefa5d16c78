# ==============================================================================
# test_layout.py                Layout picture from a built GDS
# ==============================================================================
import importlib.util
import pathlib
import struct

import klayout.db as db
import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def render_module():
    spec = importlib.util.spec_from_file_location("render", ROOT / "layout" / "render.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def small_gds(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    metal1 = layout.layer(68, 20)
    top.shapes(metal1).insert(db.Box(0, 0, 4000, 1000))
    layout.write(str(path))


def test_renders_at_the_asked_size(tmp_path):
    gds = tmp_path / "block.gds"
    png = tmp_path / "block.png"
    small_gds(gds)
    render_module().main([str(gds), str(png), "--width", "320", "--height", "150"])
    assert png_size(png) == (320, 150)


def test_refuses_a_missing_layout(tmp_path):
    with pytest.raises(SystemExit, match="no layout"):
        render_module().main([str(tmp_path / "none.gds"), str(tmp_path / "none.png")])


def test_refuses_an_empty_layout(tmp_path):
    gds = tmp_path / "empty.gds"
    gds.write_bytes(b"")
    with pytest.raises(SystemExit, match="no layout"):
        render_module().main([str(gds), str(tmp_path / "empty.png")])
