"""GDS writer for a laygo2 Design of either backend, with klayout.db."""

import klayout.db as kdb
import numpy as np

from bigrid.tech.sky130 import LAYERS

# x and y signs of the transforms an instance may carry
TRANSFORMS = {"R0": (1, 1), "MX": (1, -1), "MY": (-1, 1), "R180": (-1, -1)}


def _key(layer):
    name, purpose = (str(v) for v in np.asarray(layer).reshape(-1)[:2])
    key = name if purpose == "drawing" else f"{name}.{purpose}"
    if key not in LAYERS:
        raise ValueError(f"layer {name}/{purpose} has no GDS number in the technology module")
    return key


def _kind(item, backend):
    """The laygo2 class of an object, which must come from the design's own backend."""
    for kind in ("VirtualInstance", "Instance", "Pin", "Rect", "Text"):
        if type(item) is getattr(backend, kind):
            return kind
    raise TypeError(f"{type(item).__module__}.{type(item).__name__} is not an object of the "
                    f"{backend.name} backend that drew the design; build templates with "
                    "bigrid.templates(design)")


def _place(xy, offset, transform):
    if transform not in TRANSFORMS:
        raise ValueError(f"transform {transform} is not drawn (use R0, MX, MY or R180)")
    sx, sy = TRANSFORMS[transform]
    return np.array([offset[0] + sx * xy[0], offset[1] + sy * xy[1]])


def _box(rect, offset, transform):
    """The drawn box of a Rect: its corners, or its centreline plus the extensions."""
    xy = np.asarray(rect.xy, dtype=int)
    lo, hi = np.minimum(xy[0], xy[1]), np.maximum(xy[0], xy[1])
    hext, vext = int(getattr(rect, "hextension", 0) or 0), int(getattr(rect, "vextension", 0) or 0)
    lo, hi = lo - [hext, vext], hi + [hext, vext]
    a, b = _place(lo, offset, transform), _place(hi, offset, transform)
    x0, x1 = sorted((int(a[0]), int(b[0])))
    y0, y1 = sorted((int(a[1]), int(b[1])))
    return kdb.Box(x0, y0, x1, y1)


def shapes(design):
    """Every shape of a design as (layer key, box or text), virtual instances flattened."""
    from bigrid.backend import backend_of

    backend = backend_of(design)
    found = []

    def walk(elements, offset, transform, top):
        for name in sorted(elements, key=_natural):
            item = elements[name]
            kind = _kind(item, backend)
            if kind == "Rect":
                found.append((_key(item.layer), _box(item, offset, transform)))
            elif kind == "Pin":
                if top:
                    box = _box(item, offset, transform)
                    found.append((_key(item.layer), box))
                    layer = _key(item.layer).replace(".pin", ".label")
                    found.append((layer, kdb.Text(str(item.netname), kdb.Trans(box.center()))))
            elif kind == "Text":
                x, y = (int(v) for v in np.asarray(item.xy).reshape(-1, 2)[0])
                found.append((_key(item.layer), kdb.Text(str(item.text), kdb.Trans(x, y))))
            elif kind == "VirtualInstance":
                inner = str(item.transform)
                if transform != "R0" and inner != "R0":
                    raise ValueError(f"{item.name}: a transformed instance inside a transformed one")
                origin = _place(np.asarray(item.xy).reshape(-1)[:2], offset, transform)
                walk(item.native_elements, origin, inner if transform == "R0" else transform, False)
            else:
                raise ValueError(f"{item.name}: instance of {item.libname}/{item.cellname} has no drawing; "
                                 "place bigrid templates, which are virtual instances")

    walk(design.elements, np.array([0, 0]), "R0", True)
    return found


def _natural(name):
    head = str(name).rstrip("0123456789")
    tail = str(name)[len(head):]
    return (head, int(tail) if tail else -1)


def build_layout(design):
    """klayout.db Layout of a design as one flat cell (database unit 1 nm)."""
    layout = kdb.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(str(design.name))
    for key, shape in shapes(design):
        cell.shapes(layout.layer(*LAYERS[key])).insert(shape)
    return layout


def write_gds(design, path):
    layout = build_layout(design)
    options = kdb.SaveLayoutOptions()
    options.format = "GDS2"
    options.gds2_write_timestamps = False
    layout.write(path, options)
    return path
