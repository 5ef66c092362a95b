import json
import os

import pytest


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


def test_tracks_lie_on_their_grids(built):
    for name in ("mirror_n_1to4", "row_nfet_01v8_lvt_w5_l0p15", "row_pfet_01v8_w0p42_l0p15"):
        data = sidecar(built, name)
        grids = data["track_grids"]
        ox, oy = grids["met2"]["origin"]
        for net, (x0, y0, x1, y1) in data["tracks"].items():
            assert ((y0 + y1) // 2 - oy) % grids["met2"]["pitch"] == 0, (name, net)
        for x, net in data["strips"]:
            assert (x - ox - grids["met1"]["offset"]) % grids["met1"]["pitch"] == 0, (name, net)
