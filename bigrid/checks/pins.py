"""pins: every pin shape labelled once and wholly on drawn metal of its layer, that metal on the
label's net alone, every label on a pin and every port of the sidecar pinned."""

import klayout.db as kdb

from bigrid.checks.layout import METALS, CheckError, Failures, need, um

NAME = "pins"


def check(cell):
    failures = Failures(cell.name, NAME)
    ports = need(cell.record, "ports", cell.sidecar_path)
    if not isinstance(ports, list) or not all(isinstance(port, str) for port in ports):
        raise CheckError(f"sidecar {cell.sidecar_path}: ports is {ports!r}, not a list of net names")
    trace = cell.metal
    pinned = {}         # net -> {traced net: first place}
    for key in METALS:
        metal = cell.merged(key)
        labels = cell.texts(f"{key}.label")
        used = set()
        for pin in sorted(cell.region(f"{key}.pin").each(), key=lambda p: _key(p.bbox())):
            b = pin.bbox()
            inside = [k for k, (_, point) in enumerate(labels) if pin.inside(point)]
            used.update(inside)
            names = sorted({labels[k][0] for k in inside})
            if not names:
                failures.add(f"{key} pin {_text(b)} carries no label", b.left, b.bottom)
                continue
            if len(names) > 1:
                failures.add(f"{key} pin {_text(b)} carries {len(names)} labels, {', '.join(names)}",
                             b.left, b.bottom)
                continue
            net = names[0]
            if pin.area() == 0:
                failures.add(f"{key} pin of {net} {_text(b)} has no area", b.left, b.bottom)
                continue

            # WHOLLY ON METAL
            off = kdb.Region(pin) - metal
            if not off.is_empty():
                o = off.bbox()
                failures.add(f"{key} pin of {net} {_text(b)} runs off its {key}: {_text(o)}, "
                             f"{um(o.width())} by {um(o.height())}, has no {key} under it", o.left, o.bottom)

            # ON THE LABEL'S NET
            found = {}
            for piece in (kdb.Region(pin) & metal).each():
                point = _point_inside(piece)
                found.setdefault(trace.net_at(key, point), point)
            for traced, point in sorted(found.items(), key=lambda item: (item[1].x, item[1].y)):
                if trace.labels.get(traced, set()) != {net}:
                    failures.add(f"{key} pin of {net} lies on {key} of net {trace.describe(traced)}",
                                 point.x, point.y)
                pinned.setdefault(net, {}).setdefault(traced, point)

        # LABELS WITHOUT A PIN
        for k, (text, point) in enumerate(labels):
            if k not in used:
                failures.add(f"label {text} on {key} lies on no {key} pin", point.x, point.y)

    # ONE PORT, ONE TRACED NET
    for net, found in sorted(pinned.items()):
        if len(found) > 1:
            point = min(found.values(), key=lambda p: (p.x, p.y))
            failures.add(f"pins of {net} lie on {len(found)} separate traced nets, which an abstract "
                         "gives as one port", point.x, point.y)
    origin = cell.top.bbox()
    for port in ports:
        if port not in pinned:
            failures.add(f"port {port} of the sidecar has no labelled pin on metal", origin.left, origin.bottom)
    for net, found in sorted(pinned.items()):
        if net not in ports:
            point = min(found.values(), key=lambda p: (p.x, p.y))
            failures.add(f"pin {net} is not a port of the sidecar ({', '.join(ports)})", point.x, point.y)
    return failures


def _point_inside(polygon):
    """A point inside a polygon: the mean of the corners of its first convex piece."""
    piece = next(kdb.Region(polygon).decompose_convex_to_region().each())
    corners = list(piece.each_point_hull())
    count = len(corners)
    return kdb.Point(round(sum(p.x for p in corners) / count), round(sum(p.y for p in corners) / count))


def _key(b):
    return (b.left, b.bottom, b.right, b.top)


def _text(b):
    return f"({um(b.left)}, {um(b.bottom)})-({um(b.right)}, {um(b.top)})".replace(" um", "")
