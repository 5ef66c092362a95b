import json
import os
import shutil

import klayout.db as kdb
import pytest

from bigrid.tech.sky130 import LAYERS


def sidecar(built, name, backend="laygo2"):
    folder, _ = built[backend]
    with open(os.path.join(folder, "gds", f"{name}.json")) as handle:
        return json.load(handle)


@pytest.mark.parametrize("backend", ["laygo2", "klayout"])
def test_sidecar_names_the_backend(built, backend):
    for name in built[backend][1]:
        assert sidecar(built, name, backend)["backend"] == backend


def test_sidecar_of_a_mirror(built):
    data = sidecar(built, "mirror_n_1to4")
    assert data["units_of_length"] == "nm"
    assert data["pattern"] == "DBBABBD"
    assert [u["letter"] for u in data["units"]] == list("BBABB")
    assert all(len(u["gates"]) == 2 for u in data["units"])
    assert [d["end"] for d in data["dummies"]] == ["left", "right"]
    # off and shorted, on the outer unit's source net
    assert all(d["g"] == "VSS" and d["s"] == d["d"] == "VSS" for d in data["dummies"])
    ring, = data["rings"]
    assert ring["implant"] == "psdm" and ring["well"] == "substrate" and ring["net"] == "VSS"
    x0, y0, x1, y1 = ring["interior"]
    for unit in data["units"] + data["dummies"]:
        for gx0, gy0, gx1, gy1 in unit["gates"]:
            assert x0 < gx0 < gx1 < x1 and y0 < gy0 < gy1 < y1


def test_sidecar_of_a_pmos_row(built):
    data = sidecar(built, "row_pfet_01v8_w2_l1")
    ring, = data["rings"]
    assert ring["implant"] == "nsdm" and ring["well"] == "nwell" and ring["net"] == "B"
    assert all(d["g"] == "B" and d["s"] == d["d"] == "S" for d in data["dummies"])
    assert data["ports"] == ["D", "G", "S", "B"]
    assert {w["net"] for w in data["wires"]} >= {"D", "G", "S", "B"}


def layer_region(path, name, layer):
    layout = kdb.Layout()
    layout.read(path)
    return kdb.Region(layout.cell(name).begin_shapes_rec(layout.layer(*LAYERS[layer]))).merged()


def wire_box(wire, grid):
    """The rectangle a wire draws: its track's line and its span, with width and extension."""
    axis = 0 if wire["direction"] == "vertical" else 1
    along = 1 - axis
    line = wire["track"] * grid["pitch"][axis] + grid["offset"][axis]
    ends = [n * grid["pitch"][along] + grid["offset"][along] for n in wire["span"]]
    half, extension = grid["widths"][axis] // 2, grid["extensions"][axis]
    if axis == 0:
        return kdb.Box(line - half, ends[0] - extension, line + half, ends[1] + extension)
    return kdb.Box(ends[0] - extension, line - half, ends[1] + extension, line + half)


def misplaced(data, path, name):
    regions = {}
    wrong = []
    for wire in data["wires"]:
        region = regions.setdefault(wire["layer"], layer_region(path, name, wire["layer"]))
        if not (kdb.Region(wire_box(wire, data["grids"][wire["grid"]])) - region).is_empty():
            wrong.append(wire)
    return wrong


@pytest.mark.parametrize("name", ["mirror_n_1to4", "row_nfet_01v8_lvt_w5_l0p15",
                                  "row_pfet_01v8_w0p42_l0p15", "example_mirror_and_row"])
def test_wires_and_instances_lie_on_their_grids(built, name):
    folder, _ = built["laygo2"]
    data = sidecar(built, name)
    grids = data["grids"]
    for entry in data["instances"]:
        pitch, offset = grids[entry["grid"]]["pitch"], grids[entry["grid"]]["offset"]
        assert entry["xy"] == [m * p + o for m, p, o in zip(entry["mn"], pitch, offset)], entry
    assert data["wires"]
    assert misplaced(data, os.path.join(folder, "gds", f"{name}.gds"), name) == []


def test_a_track_moved_one_line_is_seen(built):
    folder, _ = built["laygo2"]
    data = sidecar(built, "mirror_n_1to4")
    wire = next(w for w in data["wires"] if w["layer"] == "met2" and w["net"] == "OUT")
    moved = dict(data, wires=[dict(wire, track=wire["track"] + 1)])
    assert misplaced(moved, os.path.join(folder, "gds", "mirror_n_1to4.gds"), "mirror_n_1to4")


def test_the_grid_check_sees_a_track_moved_onto_its_neighbour(built, tmp_path):
    # the IN track one line below has the same extent, so only the net under the wire tells them apart
    from bigrid import checks

    folder, _ = built["laygo2"]
    data = sidecar(built, "mirror_n_1to4")
    wires = list(data["wires"])
    index = next(k for k, w in enumerate(wires) if w["layer"] == "met2" and w["net"] == "OUT")
    below = wires[index]["track"] - 1
    assert any(w["layer"] == "met2" and w["net"] == "IN" and w["track"] == below for w in wires)
    wires[index] = dict(wires[index], track=below)
    gds = shutil.copy(os.path.join(folder, "gds", "mirror_n_1to4.gds"), tmp_path)
    with open(tmp_path / "mirror_n_1to4.json", "w") as handle:
        json.dump(dict(data, wires=wires), handle)
    failures = checks.run(gds, checks=["grid"])
    assert any("wires recorded as IN, OUT are drawn on one net, IN" in line for line in failures), failures
    assert checks.run(os.path.join(folder, "gds", "mirror_n_1to4.gds"), checks=["grid"]) == []


def test_example_children_are_the_cells_whose_sidecars_the_checks_read():
    # the checks read a child's units from build/gds/CELL.json, written from cells/prims.toml
    from bigrid import cells
    from conftest import PARAMS, load_example

    example = load_example()
    entries = {entry["name"]: entry for _, entry in cells.read_params(PARAMS)}
    for params in (example.MIRROR, example.LOAD):
        assert entries[params["name"]] == params
