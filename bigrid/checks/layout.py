"""Reading a built cell for the geometry checks: its GDS, its sidecar and the nets traced from the GDS."""

import functools
import json
import os
from fractions import Fraction

import klayout.db as kdb

from bigrid.tech import sky130 as tech

METALS = ("li1", "met1", "met2", "met3")
TEMPLATE_ROLES = ("unit", "ring", "tie")    # instances drawn from unit templates, not from other cells


class CheckError(Exception):
    """A check cannot run: a missing or garbled input, or a layout it cannot read."""


def where(x, y):
    """A place in nm, written in um."""
    return f"({x / 1000:.3f}, {y / 1000:.3f})"


def um(value):
    return f"{value / 1000:.3f} um"


class Failures(list):
    """Failure lines of one check on one cell."""

    def __init__(self, cell, check):
        super().__init__()
        self.cell, self.check = cell, check

    def add(self, what, x, y):
        self.append(f"{self.cell}: {self.check}: {what}, at {where(x, y)}")


def box(values, what):
    """[x0, y0, x1, y1] in nm as a klayout Box, refusing anything else."""
    try:
        x0, y0, x1, y1 = (int(v) for v in values)
        if [x0, y0, x1, y1] != list(values):
            raise ValueError
    except (TypeError, ValueError):
        raise CheckError(f"{what} is {values!r}, not four whole nm") from None
    if x1 <= x0 or y1 <= y0:
        raise CheckError(f"{what} {values!r} is empty")
    return kdb.Box(x0, y0, x1, y1)


def need(record, key, source):
    if key not in record:
        raise CheckError(f"sidecar {source} has no key {key!r}")
    return record[key]


# SIDECAR PARTS
class Part:
    """The sidecar of the cell itself, or of a child cell placed in it, shifted to the cell's origin.

    scope is "" for the cell itself and the instance path (such as "MN") for a child.
    """

    def __init__(self, scope, record, source, dx=0, dy=0):
        self.scope, self.record, self.source = scope, record, source
        self.dx, self.dy = dx, dy

    def need(self, key):
        return need(self.record, key, self.source)

    def shift(self, values, what):
        found = box(values, what)
        return found.moved(self.dx, self.dy)

    def label(self, name):
        return f"{self.scope}/{name}" if self.scope else str(name)

    def units(self, key):
        """units[] or dummies[], or nothing for a block whose children carry them."""
        if key not in self.record and self.places_children:
            return []
        entries = self.need(key)
        if not isinstance(entries, list):
            raise CheckError(f"sidecar {self.source}: {key} is not a list")
        return entries

    def rings(self):
        return self.units("rings")

    @property
    def places_children(self):
        return any(not entry.get("role") for entry in self.record.get("instances", [])
                   if isinstance(entry, dict))


def read_sidecar(path):
    if not os.path.isfile(path):
        raise CheckError(f"sidecar {path} is missing")
    try:
        with open(path) as handle:
            record = json.load(handle)
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise CheckError(f"sidecar {path} cannot be read ({error})") from None
    if not isinstance(record, dict):
        raise CheckError(f"sidecar {path} holds no JSON object")
    return record


def child_parts(record, source, folder, dx=0, dy=0, scope="", depth=0):
    """Parts of every child cell placed in a record, each from the sidecar beside the GDS."""
    parts = []
    instances = need(record, "instances", source)
    if not isinstance(instances, list):
        raise CheckError(f"sidecar {source}: instances is not a list")
    for entry in instances:
        if not isinstance(entry, dict):
            raise CheckError(f"sidecar {source}: instance entry {entry!r} is not an object")
        if entry.get("role") in TEMPLATE_ROLES:
            continue
        name, cellname = need(entry, "name", source), need(entry, "cell", source)
        if entry.get("transform", "R0") != "R0":
            raise CheckError(f"sidecar {source}: instance {name} is placed with transform "
                             f"{entry['transform']}, which the checks do not unfold")
        if depth > 8:
            raise CheckError(f"sidecar {source}: instance {name} nests deeper than 8 cells")
        xy = need(entry, "xy", source)
        try:
            ox, oy = (int(v) for v in xy)
        except (TypeError, ValueError):
            raise CheckError(f"sidecar {source}: instance {name} has origin {xy!r}") from None
        path = os.path.join(folder, f"{cellname}.json")
        child = read_sidecar(path)
        # a primitive template holds its cell inside a keep-out margin
        keepout = need(child, "template_keepout", path)
        try:
            kx, ky = (int(v) for v in keepout)
        except (TypeError, ValueError):
            raise CheckError(f"sidecar {path}: template_keepout is {keepout!r}") from None
        inner = f"{scope}/{name}" if scope else str(name)
        x, y = dx + ox + kx, dy + oy + ky
        parts.append(Part(inner, child, path, x, y))
        parts += child_parts(child, path, folder, x, y, inner, depth + 1)
    return parts


# CELL
class Cell:
    """A built cell: the flat GDS, its sidecar parts and lazily traced nets."""

    def __init__(self, gds_path, sidecar_path=None):
        self.gds_path = gds_path
        self.name = os.path.splitext(os.path.basename(gds_path))[0]
        if sidecar_path is None:
            sidecar_path = os.path.splitext(gds_path)[0] + ".json"
        self.sidecar_path = sidecar_path
        if not os.path.isfile(gds_path):
            raise CheckError(f"GDS {gds_path} is missing")
        self.record = read_sidecar(sidecar_path)
        self.layout = kdb.Layout()
        try:
            self.layout.read(gds_path)
        except RuntimeError as error:
            raise CheckError(f"GDS {gds_path} cannot be read ({error})") from None
        tops = self.layout.top_cells()
        if len(tops) != 1:
            raise CheckError(f"GDS {gds_path} has {len(tops)} top cells, not one")
        self.top = tops[0]
        if abs(self.layout.dbu - 0.001) > 1e-12:
            raise CheckError(f"GDS {gds_path} has a database unit of {self.layout.dbu} um, not 1 nm")
        named = need(self.record, "cell", sidecar_path)
        if named != self.top.name:
            raise CheckError(f"sidecar {sidecar_path} describes cell {named!r} but the GDS holds "
                             f"{self.top.name!r}")
        self.name = self.top.name
        folder = os.path.dirname(os.path.abspath(sidecar_path))
        self.parts = [Part("", self.record, sidecar_path)] + child_parts(
            self.record, sidecar_path, folder)

    # SHAPES
    def layer(self, key):
        if key not in tech.LAYERS:
            raise CheckError(f"layer {key!r} is not in the technology's layer table")
        return self.layout.layer(*tech.LAYERS[key])

    @functools.lru_cache(maxsize=None)
    def region(self, key):
        """Every polygon on a drawing layer, unmerged."""
        region = kdb.Region(kdb.RecursiveShapeIterator(self.layout, self.top, self.layer(key)))
        region.merged_semantics = False
        return region

    @functools.lru_cache(maxsize=None)
    def merged(self, key):
        region = self.region(key).dup()
        region.merged_semantics = True
        return region.merged()

    @functools.lru_cache(maxsize=None)
    def boxes(self, key):
        """The set of rectangles drawn on a layer, as (left, bottom, right, top)."""
        found = set()
        for polygon in self.region(key).each():
            if polygon.is_box():
                b = polygon.bbox()
                found.add((b.left, b.bottom, b.right, b.top))
        return found

    def texts(self, key):
        shapes = kdb.RecursiveShapeIterator(self.layout, self.top, self.layer(key))
        found = []
        while not shapes.at_end():
            shape = shapes.shape()
            if shape.is_text():
                point = shapes.trans() * shape.text.position()
                found.append((shape.text.string, point))
            shapes.next()
        return found

    @functools.cached_property
    def devices(self):
        return Trace(self, with_devices=True)

    @functools.cached_property
    def metal(self):
        return Trace(self, with_devices=False)


# NET TRACING
class Transistor:
    """One finger: its gate polygon, the diffusion it sits on and its traced nets."""

    def __init__(self, gate, diffusion, g, s, d):
        self.gate, self.diffusion = gate, diffusion
        self.box = gate.bbox()
        self.area = gate.area()
        self.g, self.s, self.d = g, s, d
        self.centroid = polygon_centroid(gate)

    @property
    def x(self):
        return self.box.center().x

    @property
    def y(self):
        return self.box.center().y


def polygon_centroid(polygon):
    """Area centroid of a polygon without holes, exact, in nm."""
    points = [(p.x, p.y) for p in polygon.each_point_hull()]
    twice_area = 0
    cx = cy = 0
    for (x0, y0), (x1, y1) in zip(points, points[1:] + points[:1]):
        cross = x0 * y1 - x1 * y0
        twice_area += cross
        cx += (x0 + x1) * cross
        cy += (y0 + y1) * cross
    if twice_area == 0:
        b = polygon.bbox()
        return Fraction(b.left + b.right, 2), Fraction(b.bottom + b.top, 2)
    return Fraction(cx, 3 * twice_area), Fraction(cy, 3 * twice_area)


class Trace:
    """Nets of the flat GDS, from klayout's LayoutToNetlist.

    With devices, poly and diffusion join the nets through licon and every gate (poly & diff) is
    its own transistor. Without, only licon, li1, mcon, met1, via, met2, via2 and met3 conduct:
    tap, diffusion, poly, well and substrate join nothing, so two ring contacts share a net only
    through li1 and metal.
    """

    def __init__(self, cell, with_devices):
        self.cell = cell
        layout, top = cell.layout, cell.top
        l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.l2n = l2n
        made = {key: l2n.make_polygon_layer(cell.layer(key), key)
                for key in ("licon", "li1", "mcon", "met1", "via", "met2", "via2", "met3")}
        labels = {key: l2n.make_text_layer(cell.layer(f"{key}.label"), f"{key}_label") for key in METALS}
        chain = [("licon", "li1"), ("li1", "mcon"), ("mcon", "met1"), ("met1", "via"),
                 ("via", "met2"), ("met2", "via2"), ("via2", "met3")]
        if with_devices:
            poly = l2n.make_polygon_layer(cell.layer("poly"), "poly")
            diff = l2n.make_polygon_layer(cell.layer("diff"), "diff")
            gate = poly & diff
            sd = diff - poly
            # no device combining: every finger stays its own device
            l2n.extract_devices(kdb.DeviceExtractorMOS3Transistor("MOS"), {"SD": sd, "G": gate, "P": poly})
            l2n.register(sd, "sd")
            made["poly"], made["sd"] = poly, sd
            chain += [("poly", "licon"), ("sd", "licon")]
        for key, layer in made.items():
            l2n.connect(layer)
        for a, b in chain:
            l2n.connect(made[a], made[b])
        for key, text in labels.items():
            l2n.connect(made[key], text)
        l2n.extract_netlist()
        self.layers = made
        self.circuit = l2n.netlist().circuit_by_name(top.name)
        if self.circuit is None:
            raise CheckError(f"the trace of {top.name} holds no circuit")

        # LABELS ON THEIR METAL
        self.labels = {}
        for key in METALS:
            for name, point in cell.texts(f"{key}.label"):
                net = l2n.probe_net(made[key], point)
                if net is not None:
                    self.labels.setdefault(net.cluster_id, set()).add(name)

        self.transistors = self._transistors(cell) if with_devices else []

    def _transistors(self, cell):
        polygons = list((cell.merged("poly") & cell.merged("diff")).each())
        diffusions = list(cell.merged("diff").each())
        found = []
        for device in self.circuit.each_device():
            disp = device.trans.disp
            point = kdb.Point(round(disp.x * 1000), round(disp.y * 1000))
            gate = next((p for p in polygons if p.inside(point) or p.bbox().contains(point)), None)
            if gate is None:
                raise CheckError(f"transistor {device.id()} at {where(point.x, point.y)} has no gate polygon")
            diffusion = next((k for k, p in enumerate(diffusions) if p.bbox().overlaps(gate.bbox())
                              and not (kdb.Region(p) & kdb.Region(gate)).is_empty()), None)
            nets = [device.net_for_terminal(t) for t in ("G", "S", "D")]
            g, s, d = (None if n is None else n.cluster_id for n in nets)
            found.append(Transistor(gate, diffusion, g, s, d))
        self.diffusions = diffusions
        return found

    def net_at(self, key, point):
        net = self.l2n.probe_net(self.layers[key], point)
        return None if net is None else net.cluster_id

    def named(self, name):
        """Clusters that carry a label of this name."""
        return {net for net, names in self.labels.items() if name in names}

    def describe(self, net):
        if net is None:
            return "no net"
        names = sorted(self.labels.get(net, ()))
        return "/".join(names) if names else f"unlabelled net {net}"

    def gate_at(self, gate_box):
        """The transistor whose gate polygon is exactly this box, or None."""
        if not hasattr(self, "_by_box"):
            self._by_box = {t.box: t for t in self.transistors if t.gate.is_box()}
        return self._by_box.get(gate_box)


def load(gds_path, sidecar_path=None):
    return Cell(gds_path, sidecar_path)
