"""Cells drawn on the technology layer: the probe that picks a backend, and the Design with the
sidecar that the geometry checks read back."""

import os
import tempfile

import klayout.db as kdb
import numpy as np

from bigrid import draw, tech
from bigrid.tech.sky130 import LAYERS
from bigrid.tech.units import STACKS
from bigrid.backend import backend_of, laygo2_backend, named, own_backend
from bigrid.backend import resolve as resolve_given


def resolve(where=None):
    """A Backend from a Backend, a Design of either kind, a backend name or nothing (the probe)."""
    if where is None or isinstance(where, str):
        return select_backend(where)[0]
    return resolve_given(where)


def probe():
    """Draw a routed, templated cell through the whole laygo2 path and read its GDS back.

    Returns None when that works, otherwise the reason it did not.
    """
    try:
        backend = laygo2_backend()
        templates = tech.templates(backend)
        grids = tech.row_grids(backend, "nfet_01v8", 150)
        design = backend.Design(name="bigrid_probe", libname="bigrid")
        unit = templates["mos_nfet_01v8"].generate(
            name="unit", params={"w": 420, "l": 150, "nf": 2, "roles": "sds", "gate": "top"})
        design.place(unit, grids.placement, [1, 1])
        route = grids.metal
        start = route.mn.top_right(unit.pins["D1"])
        design.route(route, [start, start + [0, 2]], via_tag=[False, True])
        design.pin(name="D", grid=route, mn=[start + [-1, 2], start + [1, 2]], netname="D")
        design.route(route, [start + [-1, 2], start + [1, 2]])
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "probe.gds")
            draw.write_gds(design, path)
            layout = kdb.Layout()
            layout.read(path)
            top = layout.top_cell()
            vias = [shape.bbox() for shape in top.shapes(layout.layer(*LAYERS["via"])).each()]
            labels = [shape.text.string for shape in top.shapes(layout.layer(*LAYERS["met2.label"])).each()]
    except Exception as error:          # any failure of the laygo2 path selects the fallback
        return f"{type(error).__name__}: {error}"
    x, y = (int(v) for v in route[start + [0, 2]])
    if len(vias) != 1 or vias[0].center() != kdb.Point(x, y) or labels != ["D"]:
        return f"probe cell read back with vias {vias} and labels {labels}"
    return None


def select_backend(name=None):
    """The backend named (laygo2 or klayout), else BIGRID_BACKEND, else the probe's choice."""
    source = "asked for"
    if not name:
        name = os.environ.get("BIGRID_BACKEND", "")
        source = f"forced by BIGRID_BACKEND={name}"
    if name:
        return named(name), source
    reason = probe()
    if reason is None:
        return laygo2_backend(), "probe passed"
    return own_backend(), f"probe failed ({reason})"


# CELL WITH ITS SIDECAR
class Cell:
    """A Design drawn by a bigrid primitive, with the record that the geometry checks read back.

    Every placement and wire goes through here by mn, so the sidecar holds each instance's
    grid and mn and each wire's grid and track indices.
    """

    def __init__(self, name, backend):
        self.name = name
        self.backend = backend
        self.design = backend.Design(name=name, libname="bigrid")
        self.record = {"cell": name, "backend": backend.name, "instances": [], "wires": [],
                       "vias": [], "units": [], "dummies": [], "rings": []}

    def place(self, inst, grid, mn, role=None):
        mn = whole(mn, f"{self.name}: placement of {inst.name}")
        self.design.place(inst, grid, mn)
        entry = {"name": inst.name, "cell": inst.cellname, "grid": grid.name, "mn": mn,
                 "xy": [int(v) for v in np.asarray(inst.xy).reshape(-1)[:2]]}
        if role:
            entry["role"] = role
        self.record["instances"].append(entry)
        return inst

    def route(self, grid, mn, net, via_tag=None):
        points = [whole(point, f"{self.name}: route of {net}") for point in mn]
        made = self.design.route(grid, [np.array(p) for p in points], via_tag=via_tag)
        made = made if isinstance(made, list) else [made]
        for first, second in zip(points, points[1:]):
            vertical = first[0] == second[0] and first[1] != second[1]
            layer = (grid.vlayer[first[0]] if vertical else grid.hlayer[first[1]])[0]
            self.record["wires"].append({
                "grid": grid.name, "layer": str(layer), "net": net,
                "direction": "vertical" if vertical else "horizontal",
                "track": first[0] if vertical else first[1],
                "span": sorted([first[1], second[1]] if vertical else [first[0], second[0]])})
        for item in made:
            if isinstance(item, (self.backend.Instance, self.backend.VirtualInstance)):
                self._via_record(grid, item, net)
        return made

    def via(self, grid, mn, net):
        mn = whole(mn, f"{self.name}: via of {net}")
        made = self.design.via(grid, np.array(mn))
        self._via_record(grid, made, net)
        return made

    def _via_record(self, grid, via, net):
        xy = [int(v) for v in np.asarray(via.xy).reshape(-1)[:2]]
        self.record["vias"].append({"grid": grid.name, "cell": via.cellname, "net": net,
                                    "mn": [int(v) for v in grid.mn(np.array(xy))], "xy": xy})

    def pin(self, name, grid, mn):
        mn = [whole(point, f"{self.name}: pin {name}") for point in mn]
        return self.design.pin(name=name, grid=grid, mn=np.array(mn), netname=name)

    def mn_of(self, grid, pin, corner):
        """The mn of a pin's corner on a grid that carries the pin's layer."""
        return mn_of(grid, pin, corner, self.name)


def whole(mn, what):
    values = list(np.asarray(mn, dtype=object).reshape(-1))
    if len(values) != 2 or any(v is None or not float(v).is_integer() for v in values):
        shown = ", ".join("None" if v is None else f"{float(v):g}" for v in values)
        raise ValueError(f"{what}: mn [{shown}] is off the grid; give two whole indices")
    return [int(v) for v in values]


def mn_of(grid, pin, corner, where="bigrid"):
    layers = {str(layer[0]) for layer in list(grid.vlayer) + list(grid.hlayer)} | {
        str(layer[0]) for layer in list(grid.pin_vlayer) + list(grid.pin_hlayer)}
    layer = str(np.asarray(pin.layer).reshape(-1)[0])
    if layer not in layers:
        raise ValueError(f"{where}: pin {pin.name} is on {layer}, which grid {grid.name} lacks "
                         f"(it has {', '.join(sorted(layers))})")
    helper = {"bottom_left": grid.mn.bottom_left, "top_right": grid.mn.top_right}[corner]
    point = helper(pin)
    bbox = grid.mn.bbox(pin)
    if bbox[0][0] > bbox[1][0] or bbox[0][1] > bbox[1][1]:
        raise ValueError(f"{where}: pin {pin.name} spans no track of grid {grid.name}")
    return np.array([int(v) for v in point])


def grid_record(grid):
    x, y = grid.vgrid, grid.hgrid
    entry = {"pitch": [int(x.range[1] - x.range[0]), int(y.range[1] - y.range[0])],
             "offset": [int(x.elements[0]), int(y.elements[0])]}
    if hasattr(grid, "vlayer"):
        entry["layers"] = [str(grid.vlayer[0][0]), str(grid.hlayer[0][0])]
        entry["widths"] = [int(grid.vwidth[0]), int(grid.hwidth[0])]
        entry["extensions"] = [int(grid.vextension[0]), int(grid.hextension[0])]
    return entry


def describe(design, placement, routing):
    """The sidecar of a design that a generator script drew: each instance's mn on the placement
    grid and each wire's track on the routing grid of its layer (None where it is off the grid)."""
    record = {"cell": str(design.name), "backend": backend_of(design).name, "instances": [],
              "wires": [], "vias": [], "grids": {g.name: grid_record(g) for g in [placement] + list(routing)}}
    for name, inst in list(design.instances.items()) + list(design.virtual_instances.items()):
        xy = [int(v) for v in np.asarray(inst.xy).reshape(-1)[:2]]
        if inst.cellname in STACKS:
            grid = next((g for g in routing if any(
                t.name == inst.cellname for t in np.asarray(g.viamap.elements).reshape(-1))), None)
            if grid is None:
                raise ValueError(f"{design.name}: via {inst.cellname} at {xy} is on none of the "
                                 f"routing grids {[g.name for g in routing]}")
            mn = grid.mn(np.array(xy))
            record["vias"].append({"cell": str(inst.cellname), "xy": xy, "grid": grid.name,
                                   "mn": [None if v is None else int(v) for v in mn]})
            continue
        mn = placement.mn(np.array(xy))
        record["instances"].append({"name": str(name), "cell": str(inst.cellname), "xy": xy,
                                    "grid": placement.name,
                                    "mn": [None if v is None else int(v) for v in mn]})
    for rect in design.rects.values():
        layer = str(np.asarray(rect.layer).reshape(-1)[0])
        (x0, y0), (x1, y1) = (np.asarray(rect.xy, dtype=int)).tolist()
        vertical = x0 == x1 and y0 != y1
        entry = {"grid": None, "layer": layer, "xy": [[x0, y0], [x1, y1]],
                 "net": None if rect.netname is None else str(rect.netname),
                 "direction": "vertical" if vertical else "horizontal", "track": None, "span": None}
        for grid in routing:
            layers = grid.vlayer if vertical else grid.hlayer
            if str(layers[0][0]) != layer:
                continue
            start, end = grid.mn(np.array([x0, y0])), grid.mn(np.array([x1, y1]))
            track = start[0] if vertical else start[1]
            entry.update({"grid": grid.name, "track": None if track is None else int(track),
                          "span": _span((start[1], end[1]) if vertical else (start[0], end[0]))})
            break
        # a rectangle on no routing grid's layer stays in the record, with no grid, for the check
        record["wires"].append(entry)
    record["instances"].sort(key=lambda entry: entry["name"])
    record["vias"].sort(key=lambda entry: entry["xy"])
    return record


def _span(ends):
    if any(v is None for v in ends):
        return [None if v is None else int(v) for v in ends]
    return sorted(int(v) for v in ends)
