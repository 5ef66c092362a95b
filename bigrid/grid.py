"""Layout database: laygo2's objects, or bigrid's own classes with the same methods."""

import os

import numpy as np


# OWN DATABASE (same constructor arguments and attributes as laygo2's)
class OneDimGrid:
    def __init__(self, name, scope, elements):
        self.name = name
        self.range = np.asarray(scope, dtype=int)
        self.elements = np.asarray(elements, dtype=int)

    @property
    def width(self):
        return int(self.range[1] - self.range[0])

    def __getitem__(self, index):
        period, position = divmod(int(index), len(self.elements))
        return np.array([self.range[0] + period * self.width + self.elements[position]])

    def phy2abs(self, value):
        period, rest = divmod(int(value) - int(self.range[0]), self.width)
        hits = np.nonzero(self.elements == rest)[0]
        if len(hits) == 0:
            return None
        return int(period * len(self.elements) + hits[0])


class PlacementGrid:
    def __init__(self, name, vgrid, hgrid):
        self.name = name
        self.vgrid = vgrid
        self.hgrid = hgrid

    def __getitem__(self, index):
        m, n = index
        return np.array([_scalar(self.vgrid[m]), _scalar(self.hgrid[n])])

    def mn(self, xy):
        return np.array([self.vgrid.phy2abs(xy[0]), self.hgrid.phy2abs(xy[1])])


class _Object:
    def __init__(self, xy, name=None, params=None):
        self.xy = np.asarray(xy, dtype=int)
        self.name = name
        self.params = params


class Rect(_Object):
    def __init__(self, xy, layer, name=None, netname=None, params=None):
        super().__init__(xy, name, params)
        self.layer = list(layer)
        self.netname = netname


class Pin(_Object):
    def __init__(self, xy, layer, name=None, netname=None, params=None):
        super().__init__(xy, name, params)
        self.layer = list(layer)
        self.netname = netname if netname is not None else name


class Text(_Object):
    def __init__(self, xy, layer, text, name=None, params=None):
        super().__init__(xy, name, params)
        self.layer = list(layer)
        self.text = text


class Instance(_Object):
    def __init__(self, xy, libname, cellname, viewname="layout", shape=None, pitch=None,
                 transform="R0", unit_size=None, pins=None, name=None, params=None):
        super().__init__(xy, name, params)
        self.libname = libname
        self.cellname = cellname
        self.transform = transform


class Design:
    def __init__(self, name, params=None, elements=None, libname=None):
        self.name = name
        self.libname = libname
        self.params = params
        self.elements = {}
        self.rects, self.pins, self.texts, self.instances = {}, {}, {}, {}

    @property
    def cellname(self):
        return self.name

    def append(self, item):
        kinds = {Rect: self.rects, Pin: self.pins, Text: self.texts, Instance: self.instances}
        name = item.name if item.name is not None else f"NoName_{len(self.elements)}"
        self.elements[name] = item
        kinds[type(item)][name] = item
        return name, item


def _scalar(value):
    return int(np.asarray(value).reshape(-1)[0])


# BACKENDS
class Backend:
    def __init__(self, name, module):
        self.name = name
        for kind in ("Design", "Rect", "Pin", "Text", "Instance", "OneDimGrid", "PlacementGrid"):
            setattr(self, kind, getattr(module, kind))


class _OwnModule:
    Design, Rect, Pin, Text, Instance = Design, Rect, Pin, Text, Instance
    OneDimGrid, PlacementGrid = OneDimGrid, PlacementGrid


def laygo2_backend():
    """laygo2's own classes; raises when laygo2 or one of its imports is missing."""
    import laygo2.object.database as database
    import laygo2.object.grid as grid
    import laygo2.object.physical as physical

    class Module:
        Design = database.Design
        Rect, Pin, Text, Instance = physical.Rect, physical.Pin, physical.Text, physical.Instance
        OneDimGrid, PlacementGrid = grid.OneDimGrid, grid.PlacementGrid

    return Backend("laygo2", Module)


def own_backend():
    return Backend("klayout", _OwnModule)


def probe():
    """Build a one-rectangle cell through the whole laygo2 path and read the GDS back.

    Returns None when that works, otherwise the reason it did not.
    """
    import tempfile

    import klayout.db as kdb

    from bigrid import draw

    try:
        backend = laygo2_backend()
        cell = Layout("bigrid_probe", backend)
        cell.rect("met1", (0, 0, 300, 200))
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "probe.gds")
            draw.write_gds(cell, path)
            layout = kdb.Layout()
            layout.read(path)
            top = layout.top_cell()
            boxes = [shape.bbox() for shape in top.shapes(layout.layer(68, 20)).each()]
    except Exception as error:          # any failure of the laygo2 path selects the fallback
        return f"{type(error).__name__}: {error}"
    if len(boxes) != 1 or boxes[0] != kdb.Box(0, 0, 300, 200):
        return f"probe cell read back as {boxes}"
    return None


def select_backend(name=None):
    """The backend named (laygo2 or klayout), else BIGRID_BACKEND, else the probe's choice."""
    name = name or os.environ.get("BIGRID_BACKEND", "")
    if name == "klayout":
        return own_backend(), "forced by BIGRID_BACKEND=klayout"
    if name == "laygo2":
        return laygo2_backend(), "asked for"
    if name:
        raise ValueError(f"unknown backend {name!r}: use laygo2 or klayout")
    reason = probe()
    if reason is None:
        return laygo2_backend(), "probe passed"
    return own_backend(), f"probe failed ({reason})"


# LAYOUT CELL
WIRE_LAYERS = ("li1", "met1", "met2", "met3")


class Layout:
    """One cell: its database object, the grids it was drawn on and its sidecar record."""

    def __init__(self, name, backend):
        self.name = name
        self.backend = backend
        self.design = backend.Design(name=name, libname="bigrid")
        self.children = {}
        self.record = {"cell": name, "backend": backend.name, "units": [], "dummies": [],
                       "rings": [], "wires": [], "instances": []}

    def rect(self, layer, box, net=None):
        x0, y0, x1, y1 = (int(v) for v in box)
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"{self.name}: empty {layer} rectangle {box}")
        self.design.append(self.backend.Rect(xy=[[x0, y0], [x1, y1]], layer=_layer(layer),
                                             netname=net))
        if net is not None and layer in WIRE_LAYERS:
            self.record["wires"].append({"layer": layer, "box": [x0, y0, x1, y1], "net": net})

    def pin(self, layer, box, net):
        x0, y0, x1, y1 = (int(v) for v in box)
        self.rect(layer, box, net)
        self.design.append(self.backend.Pin(xy=[[x0, y0], [x1, y1]], layer=_layer(layer + ".pin"),
                                            netname=net, name=f"{net}_{len(self.design.pins)}"))
        centre = [(x0 + x1) // 2, (y0 + y1) // 2]
        self.design.append(self.backend.Text(xy=[centre, centre], layer=_layer(layer + ".label"),
                                             text=net))

    def place(self, child, grid, mn):
        xy = [int(v) for v in grid[mn[0], mn[1]]]
        self.children[child.name] = child
        self.design.append(self.backend.Instance(xy=xy, libname="bigrid", cellname=child.name,
                                                 name=f"I{len(self.design.instances)}"))
        self.record["instances"].append({"cell": child.name, "xy": xy, "grid": grid.name})
        return xy


def _layer(key):
    name, _, purpose = key.partition(".")
    return [name, purpose or "drawing"]


def placement_grid(backend, pitch):
    x = backend.OneDimGrid(name="placement_x", scope=[0, pitch[0]], elements=[0])
    y = backend.OneDimGrid(name="placement_y", scope=[0, pitch[1]], elements=[0])
    return backend.PlacementGrid(name="placement", vgrid=x, hgrid=y)
