"""grid: instance origins on their placement grid, routed wires and via centres on their tracks."""

import functools
import re

import klayout.db as kdb
import numpy as np

from bigrid.checks.layout import CheckError, Failures, um
from bigrid.tech import tracks, units

NAME = "grid"
ROW_GRID = re.compile(r"(placement|routing_li1|routing_12)_p(\d+)_o(\d+)")


# TECHNOLOGY GRIDS
class Axis:
    """One axis of a laygo2 grid: a coordinate for every index, repeating each pitch."""

    def __init__(self, one_dim):
        start, stop = (int(v) for v in np.asarray(one_dim.range).reshape(-1)[:2])
        self.pitch = stop - start
        self.elements = [int(v) for v in np.asarray(one_dim.elements).reshape(-1)]
        if self.pitch <= 0 or not self.elements:
            raise CheckError(f"grid axis {one_dim.name} has pitch {self.pitch} and elements {self.elements}")

    def coord(self, index):
        count = len(self.elements)
        return self.elements[index % count] + (index // count) * self.pitch

    def index(self, value):
        """The index whose coordinate is value, or None when value lies between tracks."""
        for k, element in enumerate(self.elements):
            if (value - element) % self.pitch == 0:
                return (value - element) // self.pitch * len(self.elements) + k
        return None

    def nearest(self, value):
        base = (value - self.elements[0]) // self.pitch
        candidates = [(base + turn) * len(self.elements) + k
                      for turn in (-1, 0, 1) for k in range(len(self.elements))]
        return min(candidates, key=lambda i: abs(self.coord(i) - value))


class Spec:
    """A grid of the technology module, as the checks read it."""

    def __init__(self, grid):
        self.name = str(grid.name)
        self.x, self.y = Axis(grid.vgrid), Axis(grid.hgrid)
        self.routing = hasattr(grid, "vlayer")
        if self.routing:
            self.layers = [str(grid.vlayer[0][0]), str(grid.hlayer[0][0])]
            self.widths = [int(grid.vwidth[0]), int(grid.hwidth[0])]
            self.extensions = [int(grid.vextension[0]), int(grid.hextension[0])]
            self.vias = {str(t.name) for t in np.asarray(grid.viamap.elements).reshape(-1)}

    def record(self):
        entry = {"pitch": [self.x.pitch, self.y.pitch], "offset": [self.x.elements[0], self.y.elements[0]]}
        if self.routing:
            entry.update({"layers": self.layers, "widths": self.widths, "extensions": self.extensions})
        return entry


@functools.lru_cache(maxsize=None)
def backend(name):
    from bigrid.design import select_backend
    return select_backend(name)[0]


@functools.lru_cache(maxsize=None)
def _fixed(backend_name):
    made = backend(backend_name)
    return {grid.name: Spec(grid) for grid in (tracks.placement(made), tracks.block_routing(made),
                                               tracks.cell_routing(made))}


@functools.lru_cache(maxsize=None)
def _rows(backend_name, device, length):
    made = tracks.row_grids(backend(backend_name), device, length)
    return {grid.name: Spec(grid) for grid in (made.placement, made.li1, made.metal)}


def spec(part, name):
    """The technology's grid of this name, for the backend and device the part was built with."""
    backend_name = part.need("backend")
    if backend_name not in ("laygo2", "klayout"):
        raise CheckError(f"sidecar {part.source}: backend {backend_name!r} is neither laygo2 nor klayout")
    fixed = _fixed(backend_name)
    if name in fixed:
        return fixed[name]
    if not isinstance(name, str) or not ROW_GRID.fullmatch(name):
        raise CheckError(f"sidecar {part.source}: grid {name!r} is no grid of the technology module")
    device, length = part.need("device"), part.need("l_nm")
    try:
        made = _rows(backend_name, str(device), int(length))
    except (ValueError, TypeError) as error:
        raise CheckError(f"sidecar {part.source}: no row grids for {device} at L = {length} nm ({error})") from None
    if name not in made:
        raise CheckError(f"sidecar {part.source}: grid {name} does not follow the finger pitch and "
                         f"offset of {device} at L = {length} nm (the technology gives "
                         f"{', '.join(sorted(made))})")
    return made[name]


def whole(values, count):
    """values as count whole numbers, or None."""
    if not isinstance(values, (list, tuple)) or len(values) != count:
        return None
    if any(isinstance(v, bool) or not isinstance(v, int) for v in values):
        return None
    return [int(v) for v in values]


# CHECK
def check(cell):
    failures = Failures(cell.name, NAME)
    for part in cell.parts:
        _part(cell, part, failures)
    return failures


def _part(cell, part, failures):
    grids = part.need("grids")
    if not isinstance(grids, dict):
        raise CheckError(f"sidecar {part.source}: grids is not an object")
    ox, oy = part.dx, part.dy
    label = part.label

    # RECORDED GRIDS AGAINST THE TECHNOLOGY
    specs = {}
    for name, recorded in sorted(grids.items()):
        made = spec(part, name)
        specs[name] = made
        expected = made.record()
        for key, value in expected.items():
            given = recorded.get(key) if isinstance(recorded, dict) else None
            if given != value:
                failures.add(f"grid {name} is recorded with {key} {given}, the technology gives "
                             f"{value}", ox, oy)

    def grid_of(name, what, routing):
        if name not in specs:
            failures.add(f"{what} is on grid {name!r}, which the sidecar's grids do not hold", ox, oy)
            return None
        made = specs[name]
        if made.routing != routing:
            kind = "routing" if routing else "placement"
            failures.add(f"{what} is on {name}, which is not a {kind} grid", ox, oy)
            return None
        return made

    # INSTANCE ORIGINS
    instances = part.need("instances")
    for entry in instances:
        name = label(entry.get("name"))
        what = f"instance {name}"
        made = grid_of(entry.get("grid"), what, routing=False)
        mn, xy = whole(entry.get("mn"), 2), whole(entry.get("xy"), 2)
        if made is None:
            continue
        if xy is None:
            failures.add(f"{what} has origin {entry.get('xy')!r}, not two whole nm", ox, oy)
            continue
        x, y = xy
        on = [made.x.index(x), made.y.index(y)]
        if None in on:
            nx, ny = made.x.nearest(x), made.y.nearest(y)
            off = [x - made.x.coord(nx), y - made.y.coord(ny)]
            failures.add(f"{what} origin is off {made.name} by {off[0]} nm in x and {off[1]} nm in y "
                         f"(nearest mn [{nx}, {ny}])", ox + x, oy + y)
        elif mn is None or on != mn:
            failures.add(f"{what} origin lies at mn {on} of {made.name}, the sidecar gives mn "
                         f"{entry.get('mn')}", ox + x, oy + y)

    # ROUTED WIRES
    carried = []
    for entry in part.need("wires"):
        found = _wire(cell, part, entry, grid_of, failures)
        if found:
            carried.append(found)
    _nets(cell, part, carried, failures)

    # VIAS
    for entry in part.need("vias"):
        _via(cell, part, entry, grid_of, failures)


def _wire(cell, part, entry, grid_of, failures):
    ox, oy = part.dx, part.dy
    layer, net = entry.get("layer"), entry.get("net")
    vertical = entry.get("direction") == "vertical"
    what = f"{layer} wire{'' if net is None else ' of ' + part.label(net)}"
    ends = entry.get("xy")
    first = whole(ends[0], 2) if isinstance(ends, list) and ends else None
    place = (ox + first[0], oy + first[1]) if first else (ox, oy)
    if entry.get("grid") is None:
        failures.add(f"{what} lies on no routing grid of its layer", *place)
        return
    made = grid_of(entry["grid"], what, routing=True)
    if made is None:
        return
    if entry.get("direction") not in ("vertical", "horizontal"):
        failures.add(f"{what} on {made.name} has direction {entry.get('direction')!r}", *place)
        return
    axis = 0 if vertical else 1
    if layer != made.layers[axis]:
        failures.add(f"{what} runs {entry['direction']} on {made.name}, whose {entry['direction']} "
                     f"tracks are {made.layers[axis]}", *place)
        return
    track, span = entry.get("track"), whole(entry.get("span"), 2)
    if isinstance(track, bool) or not isinstance(track, int) or span is None:
        failures.add(f"{what} on {made.name} is off its tracks (track {track!r}, span "
                     f"{entry.get('span')!r})", *place)
        return
    across, along = (made.x, made.y) if vertical else (made.y, made.x)
    centre = across.coord(track)
    start, stop = along.coord(min(span)), along.coord(max(span))
    half, ext = made.widths[axis] // 2, made.extensions[axis]
    if vertical:
        rect = (centre - half, start - ext, centre + half, stop + ext)
        place = (ox + centre, oy + start)
    else:
        rect = (start - ext, centre - half, stop + ext, centre + half)
        place = (ox + start, oy + centre)
    on_track = f"track {track} of {made.name} ({'x' if vertical else 'y'} {um(centre)})"

    # a generator script's record also gives the centre line
    if ends is not None:
        points = [whole(p, 2) for p in ends] if isinstance(ends, list) and len(ends) == 2 else [None]
        if None in points:
            failures.add(f"{what} has centre line {ends!r}", *place)
            return
        line = sorted(tuple(p) for p in points)
        expected = sorted([(centre, start), (centre, stop)] if vertical else [(start, centre), (stop, centre)])
        if line != expected:
            failures.add(f"{what} is recorded from {line[0]} to {line[1]} nm, off {on_track}",
                         ox + line[0][0], oy + line[0][1])

    moved = (rect[0] + ox, rect[1] + oy, rect[2] + ox, rect[3] + oy)
    drawn = cell.boxes(layer)
    if moved in drawn:
        if net is None:
            return None
        centre_point = kdb.Point((moved[0] + moved[2]) // 2, (moved[1] + moved[3]) // 2)
        return str(net), cell.metal.net_at(layer, centre_point), centre_point
    width, height = moved[2] - moved[0], moved[3] - moved[1]
    near = [b for b in drawn if b[2] - b[0] == width and b[3] - b[1] == height
            and abs(b[0] - moved[0]) < width + height and abs(b[1] - moved[1]) < width + height]
    if near:
        b = min(near, key=lambda b: abs(b[0] - moved[0]) + abs(b[1] - moved[1]))
        shift = (b[0] - moved[0], b[1] - moved[1])
        failures.add(f"{what} is drawn {shift[0]} nm in x and {shift[1]} nm in y off {on_track}",
                     (b[0] + b[2]) // 2, (b[1] + b[3]) // 2)
    else:
        failures.add(f"{what} on {on_track}, span {span}, is not drawn in the GDS", *place)


def _nets(cell, part, carried, failures):
    """Each recorded net on one traced net, and no traced net under two recorded names.

    A wire recorded on its neighbour's track of the same extent is drawn, on the grid, and still
    wrong: the metal under it carries the other net. Only li1, metal and vias conduct here.
    """
    traced, claimed = {}, {}
    for net, found, point in carried:
        traced.setdefault(net, {}).setdefault(found, point)
        claimed.setdefault(found, {}).setdefault(net, point)
    for found, names in sorted(claimed.items(), key=lambda item: str(item[0])):
        if found is None:
            for net, point in names.items():
                failures.add(f"wire of {part.label(net)} lies on no traced metal", point.x, point.y)
            continue
        labels = cell.metal.labels.get(found, set()) if not part.scope else set()
        if len(names) > 1 or (labels and not set(names) & labels):
            point = min(names.values(), key=lambda p: (p.x, p.y))
            failures.add(f"wires recorded as {', '.join(part.label(n) for n in sorted(names))} are "
                         f"drawn on one net, {cell.metal.describe(found)}", point.x, point.y)
    for net, found in sorted(traced.items()):
        pieces = [key for key in found if key is not None]
        if len(pieces) > 1:
            point = min(found.values(), key=lambda p: (p.x, p.y))
            failures.add(f"wires recorded as {part.label(net)} are drawn on {len(pieces)} separate "
                         "nets", point.x, point.y)


def _via(cell, part, entry, grid_of, failures):
    ox, oy = part.dx, part.dy
    kind, net = entry.get("cell"), entry.get("net")
    what = f"via {kind}{'' if net is None else ' of ' + part.label(net)}"
    xy = whole(entry.get("xy"), 2)
    place = (ox, oy) if xy is None else (ox + xy[0], oy + xy[1])
    made = grid_of(entry.get("grid"), what, routing=True)
    if made is None:
        return
    if kind not in made.vias:
        failures.add(f"{what} is not a via of {made.name} ({', '.join(sorted(made.vias))})", *place)
        return
    mn = whole(entry.get("mn"), 2)
    if xy is None or mn is None:
        failures.add(f"{what} on {made.name} is off its tracks (mn {entry.get('mn')!r}, xy "
                     f"{entry.get('xy')!r})", *place)
        return
    x, y = xy
    on = [made.x.index(x), made.y.index(y)]
    if None in on:
        nx, ny = made.x.nearest(x), made.y.nearest(y)
        failures.add(f"{what} centre is off the tracks of {made.name} by {x - made.x.coord(nx)} nm "
                     f"in x and {y - made.y.coord(ny)} nm in y", *place)
        return
    if on != mn:
        failures.add(f"{what} centre lies at mn {on} of {made.name}, the sidecar gives mn {mn}", *place)
    plan = units.STACKS.get(kind)
    if plan is None:
        raise CheckError(f"via {kind} is no contact or via stack of the technology module")
    cut, (x0, y0, x1, y1) = plan().rects[0]
    target = (place[0] + x0, place[1] + y0, place[0] + x1, place[1] + y1)
    drawn = cell.boxes(cut)
    if target in drawn:
        return
    size = (x1 - x0, y1 - y0)
    near = [b for b in drawn if (b[2] - b[0], b[3] - b[1]) == size
            and abs(b[0] - target[0]) < 2 * size[0] and abs(b[1] - target[1]) < 2 * size[1]]
    if near:
        b = min(near, key=lambda b: abs(b[0] - target[0]) + abs(b[1] - target[1]))
        failures.add(f"{what} cut is drawn {b[0] - target[0]} nm in x and {b[1] - target[1]} nm in y "
                     f"off its track crossing on {made.name}", (b[0] + b[2]) // 2, (b[1] + b[3]) // 2)
    else:
        failures.add(f"{what} at mn {mn} of {made.name} has no {cut} cut in the GDS", *place)
