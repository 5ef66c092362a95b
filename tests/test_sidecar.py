import json
import os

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
    x0, y0, x1, y1 = ring["hole"]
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


def centre_lines(path, name, layer):
    layout = kdb.Layout()
    layout.read(path)
    region = kdb.Region(layout.cell(name).begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return [box.bbox() for box in region.each()]


@pytest.mark.parametrize("name", ["mirror_n_1to4", "row_nfet_01v8_lvt_w5_l0p15",
                                  "row_pfet_01v8_w0p42_l0p15", "example_mirror_and_row"])
def test_wires_and_instances_lie_on_their_grids(built, name):
    folder, _ = built["laygo2"]
    data = sidecar(built, name)
    grids = data["grids"]
    for entry in data["instances"]:
        pitch, offset = grids[entry["grid"]]["pitch"], grids[entry["grid"]]["offset"]
        assert entry["xy"] == [m * p + o for m, p, o in zip(entry["mn"], pitch, offset)], entry
    path = os.path.join(folder, "gds", f"{name}.gds")
    assert data["wires"]
    for wire in data["wires"]:
        grid = grids[wire["grid"]]
        axis = 0 if wire["direction"] == "vertical" else 1
        line = wire["track"] * grid["pitch"][axis] + grid["offset"][axis]
        # the wire's shape, merged with what it touches, spans its track's centre line
        boxes = centre_lines(path, name, wire["layer"])
        assert any((box.left if axis == 0 else box.bottom) < line < (box.right if axis == 0 else box.top)
                   for box in boxes), wire
