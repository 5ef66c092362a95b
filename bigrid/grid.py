import numpy as np


# TRANSFORMS
_TRANSFORMS = {
    "R0": np.array([[1, 0], [0, 1]]),
    "R90": np.array([[0, -1], [1, 0]]),
    "R180": np.array([[-1, 0], [0, -1]]),
    "R270": np.array([[0, 1], [-1, 0]]),
    "MX": np.array([[1, 0], [0, -1]]),
    "MY": np.array([[-1, 0], [0, 1]]),
    "MXY": np.array([[0, 1], [1, 0]]),
}


def _matrix(transform):
    if transform not in _TRANSFORMS:
        raise KeyError(f"unknown transform {transform!r}: use one of {', '.join(_TRANSFORMS)}")
    return _TRANSFORMS[transform]


def _slice_indices(part, stop):
    start = 0 if part.start is None else part.start
    stop = stop if part.stop is None else part.stop
    step = 1 if part.step is None else part.step
    return list(range(start, stop, step))


def _is_index(value):
    return isinstance(value, (int, np.integer))


# CIRCULAR MAPPINGS
class CircularMapping:
    def __init__(self, elements=(0,), dtype=int):
        self.dtype = dtype
        self.elements = elements

    @property
    def elements(self):
        return self._elements

    @elements.setter
    def elements(self, value):
        self._elements = np.asarray(value, dtype=self.dtype)

    @property
    def shape(self):
        return np.array(self.elements.shape)

    def __getitem__(self, pos):
        if _is_index(pos):
            return self.elements[pos % self.shape[0]]
        if isinstance(pos, slice):
            return self[_slice_indices(pos, self.shape[0])]
        if isinstance(pos, np.ndarray):
            return np.array([self[p] for p in pos])
        if isinstance(pos, list):
            return [self[p] for p in pos]
        if pos is None:
            return None
        raise TypeError(f"{type(self).__name__} cannot be indexed with {pos!r}")

    def __iter__(self):
        return iter(self.elements)

    def append(self, element):
        if not isinstance(element, list):
            element = [element]
        self.elements = np.array(self.elements.tolist() + element)

    def copy(self):
        return type(self)(self.elements.copy(), dtype=self.dtype)


class CircularMappingArray(CircularMapping):
    def __getitem__(self, pos):
        if isinstance(pos, list):
            return [self[p] for p in pos]
        if pos is None:
            return None
        if all(_is_index(p) for p in pos):
            return self.elements[tuple(p % s for p, s in zip(pos, self.shape))]

        # slices and lists keep one axis per index, integers included
        axes = []
        for p, size in zip(pos, self.shape):
            if _is_index(p):
                axes.append([p])
            elif isinstance(p, slice):
                axes.append(_slice_indices(p, size))
            else:
                axes.append(list(p))
        picked = np.empty([len(axis) for axis in axes], dtype=self.dtype)
        for index in np.ndindex(picked.shape):
            picked[index] = self[tuple(axis[i] for axis, i in zip(axes, index))]
        return picked


# ONE-DIMENSIONAL GRID
_SEARCHES = {  # comparison that skips an element, index offset
    "<": (lambda element, rest: element < rest, 0),
    "<=": (lambda element, rest: element <= rest, 0),
    ">": (lambda element, rest: element <= rest, 1),
    ">=": (lambda element, rest: element < rest, 1),
}


def _search(grid, value, op):
    if not _is_index(value):
        return np.array([_search(grid, v, op) for v in value])
    skip, offset = _SEARCHES[op]
    count = grid.elements.shape[0]
    base = (value // grid.width) * count - 1
    rest = value % grid.width
    for i, element in enumerate(grid.elements):
        if not skip(element, rest):
            return base + i + offset
    return base + count + offset


class _IndexToCoordinate1D:
    def __init__(self, grid):
        self.grid = grid

    def __call__(self, pos):
        return self[pos]

    def __getitem__(self, pos):
        if isinstance(pos, slice):
            return self[_slice_indices(pos, self.grid.shape[0])]
        if isinstance(pos, np.ndarray):
            return self[pos.tolist()]
        if isinstance(pos, list):
            return np.array([self[p] for p in pos])
        if pos is None:
            raise TypeError(f"grid {self.grid.name}: an index cannot be None")

        # The period is range[1], not the width, as in laygo2, so on a scope
        # that does not start at 0 phy2abs cannot find a later period again.
        count = self.grid.shape[0]
        period, position = 0, int(round(pos))
        if pos >= count:
            position = int(round(pos % count))
            period = int(round((pos - position) / count))
        elif pos < 0:
            position = int(round(pos % count))
            period = int(round(pos - position) / count)
        return period * self.grid.range[1] + self.grid.elements[position]

    def __eq__(self, other):
        return self.grid.phy2abs(other)

    def __lt__(self, other):
        return _search(self.grid, other, "<")

    def __le__(self, other):
        return _search(self.grid, other, "<=")

    def __gt__(self, other):
        return _search(self.grid, other, ">")

    def __ge__(self, other):
        return _search(self.grid, other, ">=")


class _CoordinateToIndex1D:
    def __init__(self, grid):
        self.grid = grid

    def __call__(self, pos):
        return self[pos]

    def __getitem__(self, pos):
        if isinstance(pos, OneDimGrid):
            return self[pos.elements]
        if isinstance(pos, slice):
            return self[_slice_indices(pos, self.grid.shape[0])]
        if isinstance(pos, np.ndarray):
            return self[pos.tolist()]
        if isinstance(pos, list):
            return np.array([self[p] for p in pos])
        if pos is None:
            raise TypeError(f"grid {self.grid.name}: a coordinate cannot be None")

        # the first element the value lands on, in any period
        width = self.grid.width
        for i, element in enumerate(self.grid.elements):
            if (pos - element) % width == 0:
                return int(round((pos - element) / width)) * self.grid.elements.shape[0] + i
        return None


class OneDimGrid(CircularMapping):
    def __init__(self, name, scope, elements=(0,)):
        self.name = name
        self.range = np.asarray(scope)
        self.abs2phy = _IndexToCoordinate1D(self)
        self.phy2abs = _CoordinateToIndex1D(self)
        super().__init__(elements)

    @property
    def width(self):
        return abs(self.range[1] - self.range[0])

    def __getitem__(self, pos):
        return self.abs2phy([pos])

    def __eq__(self, other):
        return self.abs2phy == other

    def __lt__(self, other):
        return self.abs2phy < other

    def __le__(self, other):
        return self.abs2phy <= other

    def __gt__(self, other):
        return self.abs2phy > other

    def __ge__(self, other):
        return self.abs2phy >= other

    def copy(self):
        return OneDimGrid(self.name, self.range.copy(), self.elements.copy())


# TWO-DIMENSIONAL GRID
def _pair(first, second):
    if not isinstance(first, np.ndarray) and not isinstance(second, np.ndarray):
        return np.array([first, second])
    if not isinstance(first, np.ndarray):
        return np.array([np.array([first, s]) for s in second])
    if not isinstance(second, np.ndarray):
        return np.array([np.array([f, second]) for f in first])
    return np.array([np.array([np.array([f, s]) for s in second]) for f in first])


class _Converter2D:
    """Lists and arrays of points are converted point by point, a tuple as one point."""

    def __init__(self, grid):
        self.grid = grid

    def __call__(self, pos):
        return self[pos]

    def __getitem__(self, pos):
        if isinstance(pos, list):
            return self[pos[0], pos[1]] if _is_index(pos[0]) else [self[p] for p in pos]
        if isinstance(pos, np.ndarray):
            if _is_index(pos[0]):
                return np.array(self[pos[0], pos[1]])
            return np.array([self[p] for p in pos])
        return self._point(pos)


class _IndexToCoordinate2D(_Converter2D):
    def _point(self, pos):
        return _pair(self.grid.x[pos[0]], self.grid.y[pos[1]])

    def _compare(self, other, op):
        if not _is_index(other[0]):
            return np.array([self._compare(o, op) for o in other])
        return np.array([_search(self.grid.vgrid, other[0], op),
                         _search(self.grid.hgrid, other[1], op)])

    def __eq__(self, other):
        return self.grid.mn(other)

    def __lt__(self, other):
        return self._compare(other, "<")

    def __le__(self, other):
        return self._compare(other, "<=")

    def __gt__(self, other):
        return self._compare(other, ">")

    def __ge__(self, other):
        return self._compare(other, ">=")


class _CoordinateToIndex2D(_Converter2D):
    def _point(self, pos):
        if isinstance(pos, PhysicalObject):
            return self.bbox(pos)
        return _pair(self.grid.vgrid.phy2abs(pos[0]), self.grid.hgrid.phy2abs(pos[1]))

    # Corners round inwards: the lower left up to the next track, the upper
    # right down to the last track inside the box.
    def bbox(self, obj):
        if isinstance(obj, PhysicalObject):
            obj = obj.bbox
        return np.array([self.grid.xy >= obj[0], self.grid.xy <= obj[1]])

    def bottom_left(self, obj):
        return self.bbox(obj)[0]

    def bottom_right(self, obj):
        box = self.bbox(obj)
        return np.array([box[1, 0], box[0, 1]])

    def top_left(self, obj):
        box = self.bbox(obj)
        return np.array([box[0, 0], box[1, 1]])

    def top_right(self, obj):
        return self.bbox(obj)[1]

    def width(self, obj):
        box = self.bbox(obj)
        return abs(box[1, 0] - box[0, 0])

    def height(self, obj):
        box = self.bbox(obj)
        return abs(box[1, 1] - box[0, 1])

    def width_vec(self, obj):
        return np.array([self.width(obj), 0])

    def height_vec(self, obj):
        return np.array([0, self.height(obj)])

    def size(self, obj):
        return np.array([self.width(obj), self.height(obj)])

    def center(self, obj):
        xy = self.grid.xy
        above = xy >= obj.center
        below = xy <= obj.center
        points = [xy[above], xy[below], xy[above[0], below[1]], xy[below[0], above[1]]]

        # nearest of the four, the first on a tie
        distances = [np.linalg.norm(point - obj.center) for point in points]
        nearest = sorted(range(len(points)), key=lambda i: distances[i])[0]
        return self.grid.mn(points[nearest])


class _Grid:
    def __init__(self, name, vgrid, hgrid):
        self.name = name
        self._xy = [vgrid, hgrid]
        self.abs2phy = _IndexToCoordinate2D(self)
        self.phy2abs = _CoordinateToIndex2D(self)

    @property
    def vgrid(self):
        return self._xy[0]

    @vgrid.setter
    def vgrid(self, value):
        self._xy[0] = value

    @property
    def hgrid(self):
        return self._xy[1]

    @hgrid.setter
    def hgrid(self, value):
        self._xy[1] = value

    @property
    def elements(self):
        return [self.vgrid.elements, self.hgrid.elements]

    @property
    def xy(self):
        return self.abs2phy

    @property
    def x(self):
        return self.vgrid.abs2phy

    @property
    def y(self):
        return self.hgrid.abs2phy

    @property
    def mn(self):
        return self.phy2abs

    @property
    def shape(self):
        return np.hstack([self.vgrid.shape, self.hgrid.shape])

    @property
    def range(self):
        return np.transpose(np.vstack((self.vgrid.range, self.hgrid.range)))

    @range.setter
    def range(self, value):
        self.vgrid.range, self.hgrid.range = np.transpose(value)

    @property
    def width(self):
        return self.vgrid.width

    @property
    def height(self):
        return self.hgrid.width

    def __call__(self, other):
        return self.mn(other)

    def __getitem__(self, pos):
        return self.abs2phy[pos]


class PlacementGrid(_Grid):
    type = "placement"

    def place(self, inst, mn):
        inst.xy = self[mn]
        return inst


class RoutingGrid(_Grid):
    type = "routing"

    def __init__(self, name, vgrid, hgrid, vwidth, hwidth, vextension, hextension, vlayer, hlayer,
                 pin_vlayer, pin_hlayer, viamap, xcolor=None, ycolor=None, primary_grid="vertical",
                 vextension0=None, hextension0=None):
        self.vwidth = vwidth
        self.hwidth = hwidth
        self.vextension = vextension
        self.hextension = hextension
        self.vextension0 = vextension if vextension0 is None else vextension0
        self.hextension0 = hextension if hextension0 is None else hextension0
        self.vlayer = vlayer
        self.hlayer = hlayer
        self.pin_vlayer = pin_vlayer
        self.pin_hlayer = pin_hlayer
        self.viamap = viamap
        self.primary_grid = primary_grid
        if xcolor is None:
            xcolor = CircularMapping([None] * vwidth.shape[0], dtype=object)
        if ycolor is None:
            ycolor = CircularMapping([None] * hwidth.shape[0], dtype=object)
        self.xcolor = xcolor
        self.ycolor = ycolor
        super().__init__(name, vgrid, hgrid)

    def _vertical(self, xy0, xy1, direction):
        if np.all(xy0 == xy1):
            return direction == "vertical" or (direction is None and self.primary_grid == "vertical")
        return xy0[0] == xy1[0] or direction == "vertical"

    def _wire(self, start, end, direction):
        xy0 = self.abs2phy[start]
        xy1 = self.abs2phy[end]
        stub = np.all(xy0 == xy1)
        if self._vertical(xy0, xy1, direction):
            track = start[0]
            width = self.vwidth[track]
            hextension = int(width / 2)
            vextension = (self.vextension0 if stub else self.vextension)[track]
            layer = self.vlayer[track]
            colors = self.xcolor
        else:
            track = start[1]
            width = self.hwidth[track]
            hextension = (self.hextension0 if stub else self.hextension)[track]
            vextension = int(width / 2)
            layer = self.hlayer[track]
            colors = self.ycolor
        color = None if colors is None else colors[track % colors.shape[0]]
        return Rect(xy=np.array([[xy0[0], xy0[1]], [xy1[0], xy1[1]]]), layer=layer,
                    hextension=hextension, vextension=vextension, color=color)

    def route(self, mn, direction=None, via_tag=None):
        mn = np.asarray(mn)
        segments = [(mn[i - 1, :], mn[i, :]) for i in range(1, mn.shape[0])]
        route = []
        if via_tag is not None and via_tag[0]:
            route.append(self.via(mn=segments[0][0], params=None))
        for i, (start, end) in enumerate(segments):
            route.append(self._wire(start, end, direction))

            # without tags every inner point gets a via
            if via_tag is None:
                if 0 < i < mn.shape[0] - 1:
                    route.append(self.via(mn=start, params=None))
            elif via_tag[i + 1] == True:  # noqa: E712 (laygo2 also takes 1 and numpy booleans)
                route.append(self.via(mn=end, params=None))
        return route[0] if len(route) == 1 else route

    def via(self, mn=(0, 0), params=None):
        if isinstance(mn, list):
            if not _is_index(mn[0]):
                return [self.via(mn=point, params=params) for point in mn]
        elif isinstance(mn, np.ndarray) and not _is_index(mn[0]):
            return np.array([self.via(mn=point, params=params) for point in mn])
        mn = tuple(mn)
        via = self.viamap[mn].generate(params=params)
        via.xy = self[mn]
        return via

    def route_via_track(self, mn, track, via_tag=[False, True]):
        mn = np.array(mn)
        if track[1] is not None:  # a horizontal track at row track[1]
            along, across, pivot = 0, 1, track[1]
        else:
            along, across, pivot = 1, 0, track[0]

        # branches to the track
        route = []
        branch = np.array([[0, 0], [0, 0]])
        for point in mn:
            branch[0] = point
            branch[1][along] = point[along]
            branch[1][across] = pivot
            if np.array_equal(branch[0], branch[1]):
                route.append(self.via(mn=branch[0], params=None))
            else:
                route.append(self.route(mn=[branch[0], branch[1]], via_tag=via_tag))

        # the track itself
        ends = np.array([[0, 0], [0, 0]])
        ends[0][along], ends[0][across] = min(mn[:, along]), pivot
        ends[1][along], ends[1][across] = max(mn[:, along]), pivot
        route.append(None if np.array_equal(ends[0], ends[1]) else self.route(mn=ends))
        return route

    def pin(self, name, mn, direction=None, netname=None, params=None):
        if isinstance(mn, PhysicalObject):
            mn = self.mn.bbox(mn)
        xy0 = self.abs2phy[mn[0]]
        xy1 = self.abs2phy[mn[1]]
        if self._vertical(xy0, xy1, direction):
            hextension = int(self.vwidth[mn[0][0]] / 2)
            vextension = 0
            layer = self.pin_vlayer[mn[0][0]]
        else:
            hextension = 0
            vextension = int(self.hwidth[mn[0][1]] / 2)
            layer = self.pin_hlayer[mn[0][1]]
        xy = np.array([[xy0[0] - hextension, xy0[1] - vextension],
                       [xy1[0] + hextension, xy1[1] + vextension]])
        return Pin(name=name, xy=xy, layer=layer, netname=netname, params=params)


# PHYSICAL OBJECTS
_POINTERS = {  # weights of the lower and upper bbox corner, for x and for y
    "left": ((1, 0), (0.5, 0.5)),
    "right": ((0, 1), (0.5, 0.5)),
    "bottom": ((0.5, 0.5), (1, 0)),
    "top": ((0.5, 0.5), (0, 1)),
    "bottom_left": ((1, 0), (1, 0)),
    "bottom_right": ((0, 1), (1, 0)),
    "top_left": ((1, 0), (0, 1)),
    "top_right": ((0, 1), (0, 1)),
    "center": ((0.5, 0.5), (0.5, 0.5)),
}


class PhysicalObject:
    def __init__(self, xy, name=None, params=None):
        self.name = name
        self.params = params
        self.pointers = {}
        self._xy = np.zeros(2, dtype=int)
        self.xy = xy

    @property
    def xy(self):
        return self._xy

    @xy.setter
    def xy(self, value):
        self._move(value)

    def _move(self, value):
        self._xy = np.asarray(value, dtype=int)
        self._update_pointers()

    @property
    def bbox(self):
        if isinstance(self.xy[0], np.ndarray):
            return np.sort(np.array([self.xy[0, :], self.xy[1, :]]), axis=0)
        return np.array([self.xy, self.xy])

    # Midpoints are truncated towards zero, not floored, as laygo2 does.
    def _update_pointers(self):
        box = self.bbox
        for key, (wx, wy) in _POINTERS.items():
            x = wx[0] * box[0, 0] + wx[1] * box[1, 0]
            y = wy[0] * box[0, 1] + wy[1] * box[1, 1]
            self.pointers[key] = np.array([x, y], dtype=float).astype(int)
            setattr(self, key, self.pointers[key])


class _Box:
    @property
    def width(self):
        return abs(self.xy[0, 0] - self.xy[1, 0])

    @property
    def height(self):
        return abs(self.xy[0, 1] - self.xy[1, 1])

    @property
    def size(self):
        return np.array([self.width, self.height])

    @property
    def width_vec(self):
        return np.array([self.width, 0])

    @property
    def height_vec(self):
        return np.array([0, self.height])


class Rect(_Box, PhysicalObject):
    def __init__(self, xy, layer, color=None, hextension=0, vextension=0, name=None, netname=None,
                 params=None):
        self.layer = layer
        self.netname = name if netname is None else netname
        self.hextension = hextension
        self.vextension = vextension
        self.color = color
        super().__init__(xy, name=name, params=params)


class Pin(_Box, PhysicalObject):
    def __init__(self, xy, layer, name=None, netname=None, params=None, master=None, elements=None):
        self.layer = np.asarray(layer)
        self.netname = name if netname is None else netname
        self.master = master
        self.elements = None
        super().__init__(xy, name=name, params=params)
        if elements is not None:
            self.elements = np.asarray(elements)

    @property
    def shape(self):
        return None if self.elements is None else np.array(self.elements.shape, dtype=int)

    def _move(self, value):
        offset = value - self.xy
        if self.elements is not None:
            for _, element in np.ndenumerate(self.elements):
                if element is not None:
                    element.xy = element.xy + offset
        super()._move(value)


class Text(PhysicalObject):
    def __init__(self, xy, layer, text, name=None, params=None):
        self.layer = layer
        self.text = text
        super().__init__(xy, name=name, params=params)


class Instance(PhysicalObject):
    def __init__(self, xy, libname, cellname, viewname="layout", shape=None, pitch=None,
                 transform="R0", unit_size=(0, 0), pins=None, name=None, params=None):
        if shape is not None:
            raise NotImplementedError(
                f"instance {name} of {cellname}: the fallback has no instance arrays "
                f"(shape {list(shape)}); place single instances instead")
        xy = np.asarray(xy)
        self.libname = libname
        self.cellname = cellname
        self.viewname = viewname
        self.shape = None
        self.elements = None
        self._pitch = None if pitch is None else np.asarray(pitch)
        self.transform = transform
        self.unit_size = np.asarray(unit_size)
        self.pins = {}
        super().__init__(xy, name=name, params=params)

        # pins in the parent's coordinates
        if pins is None:
            return
        if not isinstance(pins, dict):
            raise ValueError(f"instance {name}: pins must be a dict, not {type(pins).__name__}")
        turn = _matrix(transform).T
        for key, pin in pins.items():
            copies = None
            if pin.elements is not None:
                copies = np.empty(pin.elements.shape, dtype=object)
                for index, element in np.ndenumerate(pin.elements):
                    copies[index] = Pin(xy=xy + np.dot(element.xy, turn), netname=element.netname,
                                        layer=element.layer, name=element.name, master=self)
            self.pins[key] = Pin(xy=xy + np.dot(pin.xy, turn), netname=pin.netname, layer=pin.layer,
                                 name=pin.name, master=self, elements=copies)

    def _move(self, value):
        offset = value - self.xy
        for pin in self.pins.values():
            pin.xy = pin.xy + offset
        super()._move(value)

    @property
    def p(self):
        return self.pins

    @property
    def pitch(self):
        return self.unit_size if self._pitch is None else self._pitch

    @pitch.setter
    def pitch(self, value):
        self._pitch = value

    @property
    def size(self):
        return self.unit_size

    @property
    def xy0(self):
        return self.xy

    @property
    def xy1(self):
        return self.xy + np.dot(self.size, _matrix(self.transform).T)

    @property
    def bbox(self):
        return np.sort(np.array([self.xy0, self.xy1]), axis=0)

    @property
    def width(self):
        box = self.bbox
        return abs(box[1][0] - box[0][0])

    @property
    def height(self):
        box = self.bbox
        return abs(box[1][1] - box[0][1])

    @property
    def width_vec(self):
        return np.array([self.width, 0])

    @property
    def height_vec(self):
        return np.array([0, self.height])

    def update_netname(self, netmap):
        for pin in self.pins.values():
            if pin.netname in netmap:
                pin.netname = netmap[pin.netname]


class VirtualInstance(Instance):
    def __init__(self, xy, libname, cellname, native_elements, viewname="layout", shape=None,
                 pitch=None, transform="R0", unit_size=(0, 0), pins=None, name=None,
                 params=None):
        self.native_elements = native_elements
        super().__init__(xy, libname, cellname, viewname=viewname, shape=shape, pitch=pitch,
                         transform=transform, unit_size=unit_size, pins=pins, name=name,
                         params=params)


# TEMPLATES
class _Template:
    def __init__(self, name=None):
        self.name = name

    def width(self, params=None):
        box = self.bbox(params=params)
        return abs(box[0, 0] - box[1, 0])

    def height(self, params=None):
        box = self.bbox(params=params)
        return abs(box[0, 1] - box[1, 1])

    def size(self, params=None):
        return np.array([self.width(params=params), self.height(params=params)])


class NativeInstanceTemplate(_Template):
    def __init__(self, libname, cellname, bbox=((0, 0), (0, 0)), pins=None):
        self.libname = libname
        self.cellname = cellname
        self._bbox = None if bbox is None else np.asarray(bbox)
        self._pins = pins
        super().__init__(name=cellname)

    def bbox(self, params=None):
        return self._bbox

    def pins(self, params=None):
        return self._pins

    # The instance keeps only the size, so a bbox whose lower left is not at
    # the origin is drawn shifted, exactly as laygo2 draws it.
    def generate(self, name=None, shape=None, pitch=None, transform="R0", netmap=None,
                 params=None):
        inst = Instance(xy=np.array([0, 0]), libname=self.libname, cellname=self.cellname,
                        shape=shape, pitch=pitch, transform=transform,
                        unit_size=self.size(params), pins=self.pins(params), name=name,
                        params=params)
        if netmap is not None:
            inst.update_netname(netmap)
        return inst


class UserDefinedTemplate(_Template):
    def __init__(self, bbox_func, pins_func, generate_func, name=None):
        self._bbox = bbox_func
        self._pins = pins_func
        self._generate = generate_func
        super().__init__(name=name)

    def bbox(self, params=None):
        return self._bbox(params=params)

    def pins(self, params=None):
        return self._pins(params=params)

    def generate(self, name=None, shape=None, pitch=None, transform="R0", netmap=None,
                 params=None):
        inst = self._generate(name=name, shape=shape, pitch=pitch, transform=transform,
                              params=params)
        if netmap is not None:
            inst.update_netname(netmap)
        return inst


# DATABASES
class _Database:
    def __init__(self, name, params=None, elements=None):
        self.name = name
        self.params = params
        self.elements = {}
        self.noname_index = 0
        if elements is not None:
            for key in elements:
                self.elements[key] = elements[key]

    def keys(self):
        return self.elements.keys()

    def items(self):
        return self.elements.items()

    def __iter__(self):
        return iter(self.elements)

    def __contains__(self, key):
        return key in self.elements

    def __getitem__(self, key):
        if key not in self.elements:
            raise KeyError(f"{type(self).__name__} {self.name} has no {key!r}")
        return self.elements[key]

    def append(self, item):
        if isinstance(item, (list, np.ndarray)):
            names, items = [], []
            for each in item:
                name, each = self.append(each)
                names.append(name)
                items.append(each)
            return names, items

        name = item.name
        if name is None:
            while f"NoName_{self.noname_index}" in self.elements:
                self.noname_index += 1
            name = f"NoName_{self.noname_index}"
            self.noname_index += 1
        if name in self.elements:
            raise KeyError(f"{type(self).__name__} {self.name} already holds an object named {name}")
        self.elements[name] = item
        return name, item


class _Library(_Database):
    @property
    def libname(self):
        return self.name

    def append(self, item):
        if isinstance(item, (list, np.ndarray)):
            return super().append(item)
        name, item = super().append(item)
        item.libname = self.name
        return name, item


class TemplateLibrary(_Library):
    pass


class GridLibrary(_Library):
    pass


class Design(_Database):
    def __init__(self, name, params=None, elements=None, libname=None):
        self.libname = libname
        self.rects = {}
        self.pins = {}
        self.texts = {}
        self.instances = {}
        self.virtual_instances = {}
        super().__init__(name, params=params, elements=elements)

    @property
    def cellname(self):
        return self.name

    @cellname.setter
    def cellname(self, value):
        self.name = value

    def _kinds(self):
        return {Rect: self.rects, Pin: self.pins, Text: self.texts, Instance: self.instances,
                VirtualInstance: self.virtual_instances}

    def append(self, item):
        if isinstance(item, (list, np.ndarray)):
            return [self.append(each) for each in item]
        if item is None:
            return None, None
        kind = self._kinds().get(type(item))
        # refused here, where laygo2 files it under elements only and so loses it from the GDS
        if kind is None:
            raise TypeError(f"design {self.name}: cannot append a {type(item).__module__}."
                            f"{type(item).__name__}; use bigrid.grid's own classes")
        name, item = super().append(item)
        kind[name] = item
        return name, item

    @property
    def bbox(self):
        lower = upper = None
        for inst in list(self.instances.values()) + list(self.virtual_instances.values()):
            box = inst.bbox
            if lower is None:
                lower, upper = box[0], box[1]
            else:
                lower[:] = np.minimum(lower, box[0])
                upper[:] = np.maximum(upper, box[1])
        return np.array([lower, upper])

    def place(self, inst, grid, mn=[0, 0], anchor_xy=None):
        if isinstance(inst, (Instance, VirtualInstance)):
            if anchor_xy is not None:
                mn = mn + grid.mn(anchor_xy[0] - anchor_xy[1])
            inst = grid.place(inst, mn)
            self.append(inst)
            return inst

        # rows of instances, where an integer is a gap of that many columns
        matrix = np.asarray(inst)
        if len(matrix.shape) != 2:
            matrix = [matrix]
        reference = np.array(mn)
        for index, row in enumerate(matrix):
            if index != 0:
                # A row starts on the top left of the instance below its first
                # filled column, not on the top of the tallest one.
                column = 0
                while row[column] is None:
                    column += 1
                below = index - 1
                while matrix[below][column] is None:
                    below -= 1
                reference = grid.mn.top_left(matrix[below][column])
            # The shift is taken from where an instance sits now, so an
            # instance that is not at the origin lands off by that much.
            for element in row:
                if isinstance(element, (Instance, VirtualInstance)):
                    grid.place(element, reference - grid.mn.bottom_left(element))
                    self.append(element)
                    reference = grid.mn.bottom_right(element)
                elif isinstance(element, int):
                    reference = reference + [element, 0]
        return inst

    def route(self, grid, mn, direction=None, via_tag=None):
        route = grid.route(mn=mn, direction=direction, via_tag=via_tag)
        self.append(route)
        return route

    def via(self, grid, mn, params=None):
        via = grid.via(mn=mn, params=params)
        self.append(via)
        return via

    def route_via_track(self, grid, mn, track, via_tag=[None, True]):
        route = grid.route_via_track(mn=mn, track=track, via_tag=via_tag)
        self.append(route)
        return route

    def pin(self, name, grid, mn, direction=None, netname=None, params=None):
        pin = grid.pin(name=name, mn=mn, direction=direction, netname=netname, params=params)
        self.append(pin)
        return pin

    def export_to_template(self, libname=None, cellname=None):
        return NativeInstanceTemplate(libname=self.libname if libname is None else libname,
                                      cellname=self.cellname if cellname is None else cellname,
                                      bbox=self.bbox, pins=self.pins)
