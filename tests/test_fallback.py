from types import SimpleNamespace

import laygo2.object.database as laygo2_database
import laygo2.object.grid as laygo2_grid
import laygo2.object.physical as laygo2_physical
import laygo2.object.template as laygo2_template
import numpy as np
import pytest

from bigrid import grid as fallback

NAMES = ("CircularMapping", "CircularMappingArray", "OneDimGrid", "PlacementGrid", "RoutingGrid",
         "Rect", "Pin", "Text", "Instance", "VirtualInstance", "NativeInstanceTemplate",
         "UserDefinedTemplate", "Design", "TemplateLibrary", "GridLibrary")
MODULES = (laygo2_database, laygo2_grid, laygo2_physical, laygo2_template)
LAYGO2 = SimpleNamespace(**{name: next(getattr(m, name) for m in MODULES if hasattr(m, name))
                            for name in NAMES})
OWN = SimpleNamespace(**{name: getattr(fallback, name) for name in NAMES})
INSTANCE = ("xy", "libname", "cellname", "transform", "size", "bbox", "xy1", "center", "pins")
FIELDS = {"Rect": ("xy", "layer", "hextension", "vextension", "color", "netname", "center"),
          "Pin": ("xy", "layer", "name", "netname", "bbox"), "Instance": INSTANCE,
          "VirtualInstance": INSTANCE + ("native_elements",)}


def summary(value):
    """Plain structure of a result, keeping numpy dtypes and object kinds."""
    if value is None or isinstance(value, (bool, int, float, str)):
        return value
    if isinstance(value, np.ndarray):
        return ("array", value.dtype.kind, summary(value.tolist()))
    if isinstance(value, np.generic):
        return ("scalar", value.dtype.kind, value.item())
    if isinstance(value, (list, tuple)):
        return [summary(v) for v in value]
    if isinstance(value, dict):
        return {key: summary(v) for key, v in value.items()}
    kind = type(value).__name__
    return {"kind": kind, **{field: summary(getattr(value, field)) for field in FIELDS[kind]}}


def both(build):
    first, second = summary(build(LAYGO2)), summary(build(OWN))
    assert first == second
    return first


def grids(lib):
    """A placement grid and a met1/met2 routing grid, identical for both libraries."""
    def layers(name, purpose, count):
        return lib.CircularMapping([[name, purpose]] * count, dtype=object)

    via = lib.NativeInstanceTemplate(libname="vias", cellname="via12", bbox=[[-20, -20], [20, 20]])
    via_alt = lib.NativeInstanceTemplate(libname="vias", cellname="via12_wide",
                                         bbox=[[-30, -20], [30, 20]])
    placement = lib.PlacementGrid("placement", lib.OneDimGrid("px", [0, 170], [0]),
                                  lib.OneDimGrid("py", [0, 100], [0]))
    routing = lib.RoutingGrid(
        "routing", lib.OneDimGrid("rx", [0, 180], [0, 35, 85]),
        lib.OneDimGrid("ry", [0, 200], [0, 100]),
        vwidth=lib.CircularMapping([30, 40, 50]), hwidth=lib.CircularMapping([20, 30]),
        vextension=lib.CircularMapping([15, 15, 20]), hextension=lib.CircularMapping([10, 12]),
        vlayer=layers("met2", "drawing", 3), hlayer=layers("met1", "drawing", 2),
        pin_vlayer=layers("met2", "pin", 3), pin_hlayer=layers("met1", "pin", 2),
        viamap=lib.CircularMappingArray([[via, via_alt], [via_alt, via], [via, via]], dtype=object),
        vextension0=lib.CircularMapping([25, 26, 27]), hextension0=lib.CircularMapping([21, 22]))
    return placement, routing


def cell_template(lib, name="unit", width=240):
    pins = {"D": lib.Pin(xy=[[10, 20], [50, 300]], layer=["met1", "pin"], netname="D"),
            "S": lib.Pin(xy=[[100, 0], [140, 40]], layer=["met1", "pin"], netname="S")}
    return lib.NativeInstanceTemplate(libname="cells", cellname=name, bbox=[[0, 0], [width, 250]],
                                      pins=pins)


# GRIDS
def test_one_dim_grid_across_periods():
    def run(lib):
        g = lib.OneDimGrid("x", [0, 180], [0, 35, 85])
        points = [-275, -181, -180, -145, -96, -95, -1, 0, 1, 35, 36, 84, 85, 100, 179, 180, 215,
                  265, 266, 400]
        return ([g[i] for i in range(-7, 8)], [g.abs2phy[i] for i in range(-7, 8)],
                [g.phy2abs[x] for x in points], g.phy2abs[points],
                [(g >= x, g <= x, g > x, g < x) for x in points])
    result = both(run)
    assert result[1][6] == ("scalar", "i", -95)       # index -1 is 85 one period down
    assert result[2][6] is None                       # -1 lies between tracks


def test_mn_of_points_and_of_objects_off_the_pitch():
    def run(lib):
        placement, routing = grids(lib)
        points = [[36, 100], [35, 50], [-95, -200], [215, 300], [-1, -1]]
        out = [[routing.mn(np.array(p)) for p in points], [routing.mn(p) for p in points],
               [routing[m, n] for m, n in [(4, 3), (-1, -1), (7, -3)]], placement.mn([171, 200])]
        for xy in ([[36, 50], [250, 350]], [[-100, -150], [-36, -1]], [[0, 0], [340, 200]]):
            rect = lib.Rect(xy=xy, layer=["met1", "drawing"])
            for mn in (placement.mn, routing.mn):
                out.append([mn(rect), mn.bbox(rect), mn.bottom_left(rect), mn.bottom_right(rect),
                            mn.top_left(rect), mn.top_right(rect), mn.width(rect),
                            mn.height(rect), mn.size(rect), mn.width_vec(rect),
                            mn.height_vec(rect), mn.center(rect)])
        return out
    result = both(run)
    assert result[0][0] == ("array", "O", [None, 1])
    assert result[4][1] == ("array", "i", [[1, 1], [1, 3]])   # lower left up, upper right down


# ROUTING
def test_route_and_pin():
    def run(lib):
        _, g = grids(lib)
        return [g.route([[1, 0], [1, 3]]), g.route([[0, 1], [4, 1]]),
                g.route([[2, 1], [2, 1]]), g.route([[2, 1], [2, 1]], direction="horizontal"),
                g.route([[4, 3], [4, 3]], direction="vertical"),
                g.route([[1, 0], [1, 2], [4, 2]]), g.route([[1, 0], [1, 2], [4, 2], [4, 5]]),
                g.route([[1, 0], [1, 2], [4, 2]], via_tag=[True, False, True]),
                g.route([[0, 0], [5, 2]]), g.route([[-2, -1], [-2, 1]]),
                g.pin("A", [[1, 0], [1, 3]]), g.pin("B", [[0, 1], [4, 1]], netname="b"),
                g.pin("C", [[2, 1], [2, 1]]), g.pin("D", [[2, 1], [2, 1]], direction="horizontal"),
                g.pin("E", lib.Rect(xy=[[35, 0], [36, 310]], layer=["met2", "drawing"]))]
    result = both(run)
    assert result[0]["vextension"] == ("scalar", "i", 15) and result[0]["hextension"] == 20
    assert [item["kind"] for item in result[5]] == ["Rect", "Rect", "Instance"]


def test_vias_and_route_via_track():
    def run(lib):
        _, g = grids(lib)
        return [g.via([4, 3]), g.via(np.array([7, -1])), g.via([[4, 3], [5, 2]]),
                g.via(np.array([[0, 0], [1, 1]])),
                g.route_via_track([[1, 0], [4, 3]], track=[None, 2]),
                g.route_via_track([[3, 1], [3, 1]], track=[None, 1]),
                g.route_via_track([[1, 0], [2, 3]], track=[5, None]),
                g.route_via_track([[4, 0], [1, 3]], track=[None, 0], via_tag=[True, True])]
    result = both(run)
    assert result[0]["cellname"] == "via12" and result[0]["xy"][2] == [215, 300]
    assert result[5][-1] is None                       # a zero-length track


# INSTANCES AND DESIGNS
@pytest.mark.parametrize("transform", ["R0", "MY", "MX", "R90", "R180", "R270", "MXY"])
def test_instance_pins_follow_placement(transform):
    def run(lib):
        placement, _ = grids(lib)
        inst = cell_template(lib).generate(name="M0", transform=transform, netmap={"S": "VSS"})
        placement.place(inst, [2, 1])
        return inst
    result = both(run)
    assert result["pins"]["S"]["netname"] == "VSS"


def test_design_place_rows_with_gaps():
    def run(lib):
        placement, _ = grids(lib)
        narrow, wide = cell_template(lib, "narrow", 200), cell_template(lib, "wide", 340)
        row = lib.Design("row", libname="cells")
        a, b = narrow.generate(name="A"), wide.generate(name="B", transform="MY")
        row.place([a, 2, b], placement, mn=[1, 0])
        stack = lib.Design("stack", libname="cells")
        rows = [[narrow.generate(), narrow.generate(), 1, wide.generate()],
                [None, wide.generate(), narrow.generate(), None]]
        stack.place(rows, placement, mn=[0, 0])
        return [row.instances, row.bbox, stack.instances, stack.bbox, list(stack.elements)]
    result = both(run)
    assert result[0]["B"]["xy"][2] == [4 * 170 + 2 * 170, 0]   # MY: the origin is on the right

    # a gap above a row's first filled column
    for lib in (LAYGO2, OWN):
        unit = cell_template(lib)
        with pytest.raises(TypeError):
            lib.Design("broken").place([[unit.generate(), 1, unit.generate()],
                                        [None, unit.generate(), None]], grids(lib)[0])


def test_export_to_template_and_generate():
    def run(lib):
        placement, routing = grids(lib)
        top = lib.Design("top", libname="cells")
        top.place(cell_template(lib).generate(name="M0"), placement, [1, 1])
        top.place(cell_template(lib).generate(name="M1", transform="MX"), placement, [4, 5])
        top.route(routing, [[1, 1], [1, 3]])
        top.via(routing, [1, 3])
        top.route_via_track(routing, [[1, 0], [4, 3]], track=[None, 2])
        top.pin("OUT", routing, [[1, 1], [1, 3]])
        top.pin(None, routing, [[2, 1], [4, 1]], netname="IN")
        template = top.export_to_template()
        inst = template.generate(name="X0", transform="R180", netmap={"IN": "VIN"})
        return [list(top.elements), top.rects, template.bbox(), template.pins(),
                template.size(), inst]
    result = both(run)
    assert sorted(pin["netname"] for pin in result[5]["pins"].values()) == ["OUT", "VIN"]


def user_template(lib):
    def pins(params):
        return {"G": lib.Pin(xy=[[0, 100], [100 * params["fingers"], 120]],
                             layer=["poly", "pin"], netname="G")}

    def bbox(params):
        return np.array([[0, 0], [100 * params["fingers"], 120]])

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        fingers = params["fingers"]
        native = {f"poly{i}": lib.Rect(xy=[[100 * i + 40, 0], [100 * i + 60, 120]],
                                       layer=["poly", "drawing"]) for i in range(fingers)}
        return lib.VirtualInstance(xy=[0, 0], libname="cells", cellname=f"gate{fingers}",
                                   native_elements=native, shape=shape, pitch=pitch,
                                   transform=transform, unit_size=[100 * fingers, 120],
                                   pins=pins(params), name=name, params=params)

    return lib.UserDefinedTemplate(bbox, pins, generate, name="gate")


def test_user_defined_template_gives_a_virtual_instance():
    def run(lib):
        placement, _ = grids(lib)
        template = user_template(lib)
        inst = template.generate(name="G0", transform="MY", netmap={"G": "VG"},
                                 params={"fingers": 3})
        design = lib.Design("gates")
        design.place(inst, placement, [3, 2])
        return [template.size({"fingers": 3}), inst, design.virtual_instances, design.bbox]
    result = both(run)
    assert result[1]["kind"] == "VirtualInstance"


# NAMES AND REFUSALS
def test_names_libraries_and_refusals():
    for lib in (LAYGO2, OWN):
        design = lib.Design("named")
        design.append(lib.Rect(xy=[[0, 0], [10, 10]], layer=["met1", "drawing"], name="NoName_1"))
        names = [design.append(lib.Rect(xy=[[0, 0], [5, 5]], layer=["met1", "drawing"]))[0]
                 for _ in range(2)]
        assert names == ["NoName_0", "NoName_2"]
        with pytest.raises(KeyError):
            design.append(lib.Text(xy=[0, 0], layer=["met1", "label"], text="x", name="NoName_0"))
        library = lib.TemplateLibrary("cells")
        library.append(cell_template(lib))
        assert "unit" in library and list(library.keys()) == ["unit"]
        assert library["unit"].libname == "cells"
        grid_library = lib.GridLibrary("sky130")
        grid_library.append(grids(lib)[1])
        assert list(grid_library.items())[0][0] == "routing" and "routing" in grid_library
        with pytest.raises(KeyError, match="missing"):
            library["missing"]
    with pytest.raises(KeyError, match="cells"):          # ours also names the library
        library["missing"]

    # foreign objects, arrays and unknown transforms
    design = fallback.Design("mixed")
    with pytest.raises(TypeError, match="Rect"):
        design.append(laygo2_physical.Rect(xy=[[0, 0], [10, 10]], layer=["met1", "drawing"]))
    assert not design.elements
    with pytest.raises(NotImplementedError, match="arrays"):
        cell_template(OWN).generate(shape=[2, 1])
    with pytest.raises(KeyError, match="R45"):
        cell_template(OWN).generate(transform="R45")
