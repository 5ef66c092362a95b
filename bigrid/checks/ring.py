"""ring: each guard ring one closed tap, with one hole for each band between its tap rows, around
every gate, contacts at most 2 um apart on all four sides of every hole, the implant of its well,
the tap type that its device takes, and every tap contact inside it on its named supply by metal
alone."""

import klayout.db as kdb

from bigrid.checks.layout import CheckError, Failures, um, where
from bigrid.tech.sky130 import DEVICES, rule

NAME = "ring"
GAP_MAX = 2000      # nm, contact centre to contact centre along the ring
SIDES = ("bottom", "right", "top", "left")


def check(cell):
    failures = Failures(cell.name, NAME)
    taps = cell.merged("tap")
    holes = kdb.Region()
    count = 0
    for part in cell.parts:
        for k, ring in enumerate(part.rings()):
            count += 1
            traced = _ring(cell, part, k, ring, taps, failures)
            if traced is not None:
                holes.insert(traced)

    # GUARDED DEVICES
    gates = cell.merged("poly") & cell.merged("diff")
    outside = gates.dup().not_inside(holes) if count else gates
    polygons = list(outside.each())
    if polygons:
        first = min((p.bbox().center() for p in polygons), key=lambda c: (c.x, c.y))
        failures.add(f"{len(polygons)} transistor gates lie in no guard ring's hole", first.x, first.y)
    return failures


def _ring(cell, part, index, ring, taps, failures):
    """Judge one ring; return its traced holes as a region, or None when it has none."""
    if not isinstance(ring, dict):
        raise CheckError(f"sidecar {part.source}: ring entry {ring!r} is not an object")
    for key in ("outer", "holes", "tap_width", "implant", "well", "net"):
        if key not in ring:
            raise CheckError(f"sidecar {part.source}: ring {index} has no key {key!r}")
    name = part.label(f"ring {index} ({ring['net']})")
    wanted = expected_type(part)
    outer = part.shift(ring["outer"], f"sidecar {part.source}: ring {index} outer")
    listed, grow = ring["holes"], ring["tap_width"]
    if not isinstance(listed, list) or not listed:
        raise CheckError(f"sidecar {part.source}: ring {index} holes is {listed!r}, not a list of boxes")
    if isinstance(grow, bool) or not isinstance(grow, int) or grow <= 0:
        raise CheckError(f"sidecar {part.source}: ring {index} tap_width is {grow!r}, not a width in nm")
    holes = [part.shift(box, f"sidecar {part.source}: ring {index} hole {k}") for k, box in enumerate(listed)]
    frame = kdb.Region(outer) - kdb.Region(holes)

    # ONE TAP WITH ONE HOLE A BAND
    tap = taps.dup().interacting(frame)
    pieces = list(tap.each())
    traced = None
    if not pieces:
        failures.add(f"{name} has no tap drawn on its sidecar outline", outer.left, outer.bottom)
        return None
    if len(pieces) > 1:
        failures.add(f"{name} tap is {len(pieces)} separate polygons, not one closed ring",
                     outer.left, outer.bottom)
    for piece in pieces:
        if piece.holes() != len(holes):
            what = ("no hole, so the ring is open" if piece.holes() == 0 else
                    f"{piece.holes()} hole{'s' if piece.holes() > 1 else ''}")
            given = f", the sidecar gives {len(holes)}" if piece.holes() else ""
            failures.add(f"{name} tap has {what}{given}", piece.bbox().left, piece.bbox().bottom)
    if len(pieces) == 1 and pieces[0].holes() == len(holes):
        piece = pieces[0]
        found = [kdb.Polygon(list(piece.each_point_hole(k))) for k in range(piece.holes())]
        traced = kdb.Region(found)
        drawn = sorted(_key(h.bbox()) for h in found)
        if piece.bbox() != outer or drawn != sorted(_key(h) for h in holes):
            failures.add(f"{name} tap spans {_text(piece.bbox())} around holes "
                         f"{', '.join(_text(h.bbox()) for h in found)}, the sidecar gives "
                         f"{_text(outer)} around {', '.join(_text(h) for h in holes)}", outer.left, outer.bottom)

    # IMPLANT AND WELL
    _implant(cell, name, ring, tap, failures)
    _type(cell, name, part, wanted, tap, failures)

    # CONTACTS ALONG THE FOUR SIDES OF EVERY HOLE
    licons = cell.region("licon")
    for k, hole in enumerate(holes):
        around = hole.enlarged(grow, grow)
        near = licons.dup().interacting(tap & (kdb.Region(around) - kdb.Region(hole)))
        label = name if len(holes) == 1 else f"{name} hole {k}"
        _gaps(label, around, hole, [c.bbox().center() for c in near.each()], failures)

    # EVERY TAP CONTACT INSIDE THE RING TO THE NAMED SUPPLY BY METAL ALONE
    contacts = list(licons.dup().interacting(taps & kdb.Region(outer)).each())
    trace = cell.metal
    supply = trace.named(str(ring["net"]))
    if not supply:
        failures.add(f"{name}: no label {ring['net']} on li1 or metal in the cell, so its contacts reach "
                     f"no supply pin", outer.left, outer.bottom)
    elif contacts:
        stray = {}
        for contact in contacts:
            centre = contact.bbox().center()
            net = trace.net_at("licon", centre)
            if net not in supply:
                stray.setdefault(net, []).append(centre)
        for net, points in sorted(stray.items(), key=lambda item: (item[1][0].x, item[1][0].y)):
            first = min(points, key=lambda c: (c.x, c.y))
            carried = trace.describe(net)
            failures.add(f"{name}: {len(points)} of {len(contacts)} contacts reach no {ring['net']} pin "
                         f"through li1 and metal (their net is {carried})", first.x, first.y)
    return traced


def _key(b):
    return (b.left, b.bottom, b.right, b.top)


def _text(b):
    return f"({um(b.left)}, {um(b.bottom)})-({um(b.right)}, {um(b.top)})".replace(" um", "")


# TAP TYPE OF THE DEVICE
def expected_type(part):
    """(well, implant) of the ring tap that the part's device takes, or None for a ring cell.

    The type comes from the device and not from the ring's own sidecar entry, which the same call
    that draws the ring writes. A poly resistor sits over the substrate and takes a p+ tap; a MOS
    device takes the tap of its body. A ring cell holds no device, so its entry stands.
    """
    record = part.record
    if "resistor" in record and "device" in record:
        raise CheckError(f"sidecar {part.source} records both a resistor and a device "
                         f"{record['device']!r}, so the ring type cannot be told")
    if "resistor" in record:
        return "substrate", "psdm"
    if "device" in record:
        device = record["device"]
        if not isinstance(device, str) or device not in DEVICES:
            raise CheckError(f"sidecar {part.source}: device {device!r} is not a sky130 device of the "
                             f"technology module, so the ring type cannot be told")
        if DEVICES[device].polarity == "n":
            return "substrate", "psdm"
        return "nwell", "nsdm"
    if record.get("kind") == "ring":
        return None
    raise CheckError(f"sidecar {part.source} records neither a device nor a resistor and is not a "
                     f"ring cell (kind {record.get('kind')!r}), so the ring type cannot be told")


def _owner(part):
    """The device that sets a ring's type, as a failure line names it."""
    if "resistor" in part.record:
        return "a poly resistor"
    device = part.record["device"]
    return f"{'an NMOS' if DEVICES[device].polarity == 'n' else 'a PMOS'} device ({device})"


def _type(cell, name, part, wanted, tap, failures):
    """The drawn tap against the type that the part's device takes."""
    if wanted is None or tap.is_empty():
        return
    nwell = cell.merged("nwell")
    wells = [well for well, piece in (("substrate", tap - nwell), ("nwell", tap & nwell)) if not piece.is_empty()]
    implants = [key for key in ("psdm", "nsdm") if not (tap & cell.merged(key)).is_empty()]
    if wells == [wanted[0]] and implants == [wanted[1]]:
        return
    b = tap.bbox()
    kind = "a p+ tap (psdm) in the substrate" if wanted[0] == "substrate" else "an n+ tap (nsdm) in an nwell"
    failures.add(f"{name} tap is {' and '.join(implants) or 'without implant'} in the {' and '.join(wells)}, "
                 f"but {_owner(part)} takes {kind}", b.left, b.bottom)


def _implant(cell, name, ring, tap, failures):
    nwell, psdm, nsdm = cell.merged("nwell"), cell.merged("psdm"), cell.merged("nsdm")
    inside = tap & nwell
    outside = tap - nwell
    if not inside.is_empty() and not outside.is_empty():
        b = outside.bbox()
        failures.add(f"{name} tap lies partly in nwell and partly outside", b.left, b.bottom)
        return
    in_well = not inside.is_empty()
    well, implant, other = ("nwell", "nsdm", psdm) if in_well else ("substrate", "psdm", nsdm)
    cover = nsdm if in_well else psdm
    if ring["well"] != well or ring["implant"] != implant:
        b = tap.bbox()
        failures.add(f"{name} tap is in the {well} and wants {implant}, the sidecar gives well "
                     f"{ring['well']} and implant {ring['implant']}", b.left, b.bottom)
    bare = tap - cover
    if not bare.is_empty():
        b = bare.bbox()
        failures.add(f"{name} tap in the {well} is not covered by {implant}", b.left, b.bottom)
    crossed = tap & other
    if not crossed.is_empty():
        b = crossed.bbox()
        failures.add(f"{name} tap in the {well} is overlapped by the wrong implant", b.left, b.bottom)
    if in_well:
        short = tap.sized(rule("nwell_enc_ntap")) - nwell
        if not short.is_empty():
            b = short.bbox()
            failures.add(f"{name} tap is enclosed by nwell by less than {um(rule('nwell_enc_ntap'))}",
                         b.left, b.bottom)


def _gaps(name, outer, hole, centres, failures):
    """Contact gaps, centre to centre along the ring's centre line (the middle of the tap).

    A gap that turns a corner is measured along that line through the corner point, so a corner
    needs no contact of its own while the two legs together stay within 2 um. A contact in a
    corner square counts for both sides that meet there, and each side needs at least one.
    """
    left, right = (outer.left + hole.left) / 2, (outer.right + hole.right) / 2
    bottom, top = (outer.bottom + hole.bottom) / 2, (outer.top + hole.top) / 2
    width, height = right - left, top - bottom
    loop = 2 * (width + height)
    strips = {"bottom": kdb.Box(outer.left, outer.bottom, outer.right, hole.bottom),
              "right": kdb.Box(hole.right, outer.bottom, outer.right, outer.top),
              "top": kdb.Box(outer.left, hole.top, outer.right, outer.top),
              "left": kdb.Box(outer.left, outer.bottom, hole.left, outer.top)}

    def along(c):
        """Distance along the loop, counter-clockwise from the lower-left corner point."""
        side = min(SIDES, key=lambda s: abs({"bottom": c.y - bottom, "right": c.x - right,
                                              "top": c.y - top, "left": c.x - left}[s]))
        if side == "bottom":
            return min(max(c.x - left, 0), width)
        if side == "right":
            return width + min(max(c.y - bottom, 0), height)
        if side == "top":
            return width + height + min(max(right - c.x, 0), width)
        return 2 * width + height + min(max(top - c.y, 0), height)

    def point(s):
        s %= loop
        if s <= width:
            return left + s, bottom
        if s <= width + height:
            return right, bottom + s - width
        if s <= 2 * width + height:
            return right - (s - width - height), top
        return left, top - (s - 2 * width - height)

    for side in SIDES:
        if not any(strips[side].contains(c) for c in centres):
            b = strips[side]
            failures.add(f"{name} has no contact on its {side} side", b.left, b.bottom)
    if not centres:
        return
    marks = sorted(along(c) for c in centres)
    gaps = [(b - a, a) for a, b in zip(marks, marks[1:])] + [(marks[0] + loop - marks[-1], marks[-1])]
    wide = [gap for gap in gaps if gap[0] > GAP_MAX]
    if wide:
        gap, start = max(wide, key=lambda g: (g[0], -g[1]))
        x, y = point(start)
        x1, y1 = point(start + gap)
        more = f" ({len(wide)} gaps over the limit)" if len(wide) > 1 else ""
        failures.add(f"{name} contacts are {um(gap)} apart along the ring, from here to "
                     f"{where(round(x1), round(y1))}, more than {um(GAP_MAX)}{more}", round(x), round(y))
