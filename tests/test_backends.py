import os

import klayout.db as kdb
import pytest

from bigrid import tech
from bigrid.design import probe, select_backend
from conftest import imported_modules

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def test_probe_runs_the_whole_laygo2_path():
    assert probe() is None


def test_forced_fallback(monkeypatch):
    monkeypatch.setenv("BIGRID_BACKEND", "klayout")
    backend, reason = select_backend()
    assert backend.name == "klayout" and "BIGRID_BACKEND" in reason


def imports_of(path):
    package = os.path.dirname(path).replace("/", ".")
    return imported_modules(os.path.join(ROOT, path), package)


@pytest.mark.parametrize("path, above", [
    ("bigrid/backend.py", ("bigrid.tech", "bigrid.design", "bigrid.draw", "bigrid.library")),
    ("bigrid/grid.py", ("bigrid.",)),
    ("bigrid/tech/units.py", ("bigrid.design", "bigrid.draw", "bigrid.library", "bigrid.prims")),
    ("bigrid/tech/tracks.py", ("bigrid.design", "bigrid.draw", "bigrid.library", "bigrid.prims")),
])
def test_the_class_namespace_sits_below_the_technology_layer(path, above):
    wrong = sorted(name for name in imports_of(path) if name.startswith(above))
    assert wrong == [], f"{path} imports {wrong}"


@pytest.mark.parametrize("call", [tech.templates, tech.grids])
def test_the_technology_layer_needs_a_design_or_backend(call):
    with pytest.raises(TypeError, match="backend of a Design or a Backend; give one"):
        call()


def _xor_count(first, second, name):
    layouts = []
    for path in (first, second):
        layout = kdb.Layout()
        layout.read(path)
        layouts.append(layout)
    a, b = layouts
    differences = 0
    layers = {(info.layer, info.datatype) for layout in layouts for info in layout.layer_infos()}
    for layer, datatype in layers:
        region_a = kdb.Region(a.cell(name).begin_shapes_rec(a.layer(layer, datatype)))
        region_b = kdb.Region(b.cell(name).begin_shapes_rec(b.layer(layer, datatype)))
        differences += (region_a ^ region_b).count()
        texts_a = sorted((t.string, t.x, t.y) for t in
                         kdb.Texts(a.cell(name).begin_shapes_rec(a.layer(layer, datatype))).each())
        texts_b = sorted((t.string, t.x, t.y) for t in
                         kdb.Texts(b.cell(name).begin_shapes_rec(b.layer(layer, datatype))).each())
        differences += texts_a != texts_b
    return differences


def test_backends_draw_the_same_gds(built):
    folder_laygo2, names = built["laygo2"]
    folder_own, names_own = built["klayout"]
    assert names == names_own and "example_mirror_and_row" in names
    for name in names:
        first = os.path.join(folder_laygo2, "gds", f"{name}.gds")
        second = os.path.join(folder_own, "gds", f"{name}.gds")
        assert _xor_count(first, second, name) == 0, name


def test_xor_sees_a_moved_shape(tmp_path, built):
    folder, _ = built["laygo2"]
    name = "example_mirror_and_row"
    layout = kdb.Layout()
    layout.read(os.path.join(folder, "gds", f"{name}.gds"))
    shapes = layout.cell(name).shapes(layout.layer(69, 44))       # via2: two cuts, neither covered
    first = next(iter(shapes.each()))
    box = first.bbox()
    shapes.erase(first)
    shapes.insert(box.moved(5, 0))
    moved = tmp_path / "moved.gds"
    layout.write(str(moved))
    assert _xor_count(os.path.join(folder, "gds", f"{name}.gds"), str(moved), name) > 0
