import os

import klayout.db as kdb
import numpy as np
import pytest

import bigrid
from bigrid import draw, tech
from bigrid.backend import laygo2_backend, own_backend
from bigrid.design import Cell
from bigrid.tech import units
from bigrid.tech.sky130 import LAYERS, PLACEMENT_PITCH

BACKENDS = {"laygo2": laygo2_backend, "klayout": own_backend}


def boxes(path, name, layer):
    layout = kdb.Layout()
    layout.read(path)
    return sorted((b.left, b.bottom, b.right, b.top) for b in
                  (s.bbox() for s in layout.cell(name).shapes(layout.layer(*LAYERS[layer])).each()))


@pytest.mark.parametrize("backend", sorted(BACKENDS))
def test_route_and_via_land_on_hand_computed_nm(backend, tmp_path):
    back = BACKENDS[backend]()
    grids = tech.row_grids(back, "nfet_01v8", 150)
    assert grids.pitch == 430
    # the columns start 230 nm in: the first strip lies 1.09 um from a ring's template edge (0.33 um
    # to the tap's centre line and 0.76 um on), which is two pitches and 230 nm
    assert grids.offset == 230 and grids.metal.name == "routing_12_p430_o230"
    dsn = back.Design(name="case", libname="bigrid")
    # column 5 and lines 3 to 7 lie past the first period of a one-track grid
    dsn.route(grids.metal, [np.array([5, 3]), np.array([5, 7])])
    dsn.via(grids.metal, np.array([7, 9]))
    path = draw.write_gds(dsn, str(tmp_path / "case.gds"))
    # met1 is 230 nm wide and extends 115 nm past each end: x 5 * 430 + 230, y 3 * 420 and 7 * 420
    assert (2265, 1145, 2495, 3055) in boxes(path, "case", "met1")
    # via centre 7 * 430 + 230, 9 * 420
    assert boxes(path, "case", "via") == [(3240 - 75, 3780 - 75, 3240 + 75, 3780 + 75)]


@pytest.mark.parametrize("backend", sorted(BACKENDS))
def test_primitive_template_is_on_the_placement_grid(backend):
    back = BACKENDS[backend]()
    dsn = back.Design(name="case", libname="bigrid")
    mirror = bigrid.templates(dsn)["mirror"].generate(name="M", params={
        "name": "mirror_n_1to4", "device": "nfet_01v8", "w": 2.0, "l": 1.0, "fingers": 2,
        "ratio": [1, 4], "pattern": "interdigitated", "dummies": 1})
    assert isinstance(mirror, back.VirtualInstance)
    width, height = (int(v) for v in mirror.bbox[1])
    assert width % PLACEMENT_PITCH[0] == 0 and height % PLACEMENT_PITCH[1] == 0
    r23 = tech.grids(dsn)["routing_23"]
    assert sorted(mirror.pins) == ["IN", "OUT", "VSS"]
    for pin in mirror.pins.values():
        (m0, n0), (m1, n1) = r23.mn.bbox(pin)
        assert n0 == n1 and m1 > m0, pin.name       # one met2 line, several met3 columns


@pytest.mark.parametrize("backend", sorted(BACKENDS))
def test_template_of_a_broken_size_is_refused(backend):
    back = BACKENDS[backend]()

    def planner(params):
        plan = units.Plan((415, 420))
        plan.rect("met1", 0, 0, 415, 420)
        return plan

    template = units.make_template(back, "odd", planner, PLACEMENT_PITCH)
    with pytest.raises(ValueError, match="not a whole number of 10 x 420 nm placement pitches"):
        template.generate(name="X")


@pytest.mark.parametrize("backend", sorted(BACKENDS))
def test_off_grid_and_wrong_layer_fail_clearly(backend):
    back = BACKENDS[backend]()
    grids = tech.row_grids(back, "nfet_01v8", 150)
    cell = Cell("case", back)
    unit = tech.templates(back)["mos_nfet_01v8"].generate(
        name="U", params={"w": 420, "l": 150, "nf": 2, "roles": "sds", "gate": "top"})
    with pytest.raises(ValueError, match=r"mn \[1.5, 0\] is off the grid"):
        cell.place(unit, grids.placement, [1.5, 0])
    cell.place(unit, grids.placement, [1, 0])
    with pytest.raises(ValueError, match="off the grid"):
        cell.route(grids.metal, [[1, 0.5], [1, 4]], "D")
    with pytest.raises(ValueError, match="pin G is on li1, which grid routing_12_p430_o230 lacks"):
        cell.mn_of(grids.metal, unit.pins["G"], "bottom_left")
    # the drain stub of strip 1 ends on line 3: mcon top 1200 nm plus 60 nm, rounded up to 3 * 420
    assert list(cell.mn_of(grids.metal, unit.pins["D1"], "top_right")) == [2, 3]


def test_templates_follow_the_design_backend():
    for make in BACKENDS.values():
        back = make()
        dsn = back.Design(name="case", libname="bigrid")
        row = bigrid.templates(dsn)["row"].generate(name="R", params={
            "name": "row_nfet_01v8_w0p5_l0p15", "device": "nfet_01v8", "w": 0.5, "l": 0.15,
            "fingers": 2, "units": 1, "dummies": 1})
        pg = tech.grids(dsn)["placement"]
        dsn.place(row, pg, [3, 1])
        assert type(row) is back.VirtualInstance
        assert list(pg.mn.bottom_right(row)) == [3 + int(row.bbox[1][0] - row.bbox[0][0]) // 10, 1]


def test_a_foreign_template_is_refused_when_drawn(tmp_path):
    ours, theirs = own_backend(), laygo2_backend()
    dsn = theirs.Design(name="case", libname="bigrid")
    unit = tech.templates(ours)["via_m1_m2"].generate(name="V")
    dsn.append(unit)
    with pytest.raises(TypeError, match="not an object of the laygo2 backend"):
        draw.write_gds(dsn, str(tmp_path / "case.gds"))
