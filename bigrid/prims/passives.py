"""Passive devices: the xhigh_po poly resistor, drawn as straight segments joined in metal, and the
MOS capacitor, drawn as an array of one-finger units."""

from bigrid import tech
from bigrid.design import Cell, grid_record
from bigrid.prims import pattern as patterns
from bigrid.prims.array import array
from bigrid.prims.ring import record_ring
from bigrid.tech import sky130, tracks, units

RESISTOR_MODEL = "sky130_fd_pr__res_xhigh_po_0p35"
TOLERANCE = 0.01        # a resistance is met when a whole number of squares gives it within 1 %
# columns the P and N ports reach out from the end heads: two span a column of the block grid's
# 0.7 um met3 pitch, where a block lands its route
PORT_REACH = 2


# RESISTOR VALUE
def split(squares, segments):
    """Squares of each segment, as even as whole squares allow, the longer ones in the middle."""
    squares = _whole(squares, "squares")
    segments = _whole(segments, "segments")
    if squares < units.RES_SEGMENT_MIN * segments:
        raise ValueError(f"{squares} squares in {segments} segment{'s' if segments > 1 else ''}; each "
                         f"segment needs at least {units.RES_SEGMENT_MIN} squares (Magic's poly.1a on a "
                         f"shorter body)")
    base, extra = divmod(squares, segments)
    start = (segments - extra) // 2
    return [base + (start <= index < start + extra) for index in range(segments)]


def model_length(squares):
    """The kit model's L (um) of one segment of this many squares, as Magic extracts it."""
    return units.res_model_length(squares) / 1000


def resistance(squares, segments=1):
    """The drawn value (ohm) of squares in segments at tt, heads included."""
    width = units.RES_WIDTH / 1000
    return sum(sky130.xhigh_po_resistance(model_length(count), width) for count in split(squares, segments))


def squares_for(ohms, segments=1):
    """The whole number of squares in segments whose drawn value lies nearest ohms, within 1 %."""
    if isinstance(ohms, bool) or not isinstance(ohms, (int, float)) or not ohms > 0:
        raise ValueError(f"resistance {ohms!r} is not a positive number of ohm")
    segments = _whole(segments, "segments")
    fewest = units.RES_SEGMENT_MIN * segments
    least = resistance(fewest, segments)
    if ohms < least * (1 - TOLERANCE):
        what = f"{segments} segment{'s' if segments > 1 else ''} of {units.RES_SEGMENT_MIN} squares"
        raise ValueError(f"{ohms:g} ohm is below {what} ({least:.1f} ohm) by more than "
                         f"{TOLERANCE:.0%}")
    step = resistance(fewest + 1, segments) - least
    squares = max(fewest, fewest + round((ohms - least) / step))
    drawn = resistance(squares, segments)
    if abs(drawn - ohms) > TOLERANCE * ohms:
        raise ValueError(f"no whole number of squares in {segments} segments gives {ohms:g} ohm within "
                         f"{TOLERANCE:.0%}: the nearest is {squares} squares, {drawn:.1f} ohm")
    return squares


def _whole(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise ValueError(f"{what} = {value!r}, a whole number from 1 is needed")
    return value


# RESISTOR CELL
def resistor(backend, name, squares, segments, ports=("P", "N", "B")):
    """squares of the 0.35 um xhigh_po body in segments side by side, joined end to end in met2
    into one path from P to N, inside a p+ tap ring on the bulk net B.

    The cell carries .devices (one entry a segment, with the L that Magic extracts), .ports,
    .size and .keepout.
    """
    counts = split(squares, segments)
    p, n, bulk = ports
    library = tech.templates(backend)
    placement = tracks.placement(backend)
    metal = tracks.cell_routing(backend)
    cell = Cell(name, backend)

    # SEGMENT TEMPLATES
    made = [library["res_xhigh_po_0p35"].generate(name=f"R{index}", params={"squares": count})
            for index, count in enumerate(counts)]
    height = max(int(unit.bbox[1][1]) for unit in made)
    first, line, span = units.res_frame(segments, height)
    step = units.RES_PITCH // units.TRACK

    # PLACEMENT
    ring = library["ring"].generate(name="RING", params={
        "polarity": "n", "net": bulk, "pitch": list(tech.PLACEMENT_PITCH), "span": list(span)})
    cell.place(ring, placement, [0, 0], role="ring")
    columns = [first + index * step for index in range(segments)]
    for unit, column in zip(made, columns):
        cell.place(unit, placement, [placement.mn(metal[column, 0])[0], line], role="unit")

    # JOINS, ALTERNATELY ABOVE AND BELOW
    nets = [p] + [f"J{index}" for index in range(1, segments)] + [n]
    for index in range(segments - 1):
        pin = "R1" if index % 2 == 0 else "R0"
        track = _common_line(cell, metal, [made[index].pins[pin], made[index + 1].pins[pin]])
        cell.route(metal, [[columns[index], track], [columns[index + 1], track]], nets[index + 1],
                   via_tag=[True, True])

    # PORTS, ON MET2 OUTSIDE THE ENDS
    last = "R0" if segments % 2 == 0 else "R1"
    for net, unit, pin, column, out in ((p, made[0], "R0", columns[0], -1),
                                        (n, made[-1], last, columns[-1], 1)):
        track = _common_line(cell, metal, [unit.pins[pin]])
        ends = sorted([column, column + PORT_REACH * out])
        cell.route(metal, [[ends[0], track], [ends[1], track]], net,
                   via_tag=[ends[0] == column, ends[1] == column])
        cell.pin(net, metal, [[ends[0], track], [ends[1], track]])

    # BULK STRAP ON THE RING'S LOWER SIDE
    start = cell.mn_of(metal, ring.pins["ring"], "bottom_left")
    end = cell.mn_of(metal, ring.pins["ring"], "top_right")
    cell.route(metal, [start, end], bulk, via_tag=[True, True])
    cell.pin(bulk, metal, [start, end])

    # SIDECAR AND DEVICE LIST
    record_ring(cell, ring, library)
    cell.record["resistor"] = {
        "model": RESISTOR_MODEL, "squares": squares, "segments": counts, "width_nm": units.RES_WIDTH,
        "model_l_nm": [units.res_model_length(count) for count in counts],
        "drawn_ohm": round(resistance(squares, segments), 1)}
    cell.record["grids"] = {g.name: grid_record(g) for g in (placement, metal)}
    cell.ports = [p, n, bulk]
    cell.devices = [{"name": f"R{index}", "p": nets[index], "n": nets[index + 1], "b": bulk,
                     "model": RESISTOR_MODEL, "l": units.res_model_length(count),
                     "kind": "resistor", "dummy": False}
                    for index, count in enumerate(counts)]
    cell.size = [int(v) for v in ring.bbox[1]]
    cell.keepout = units.keepout("n")
    return cell


def _common_line(cell, grid, pins):
    """The middle of the track lines that cross every one of these pads."""
    low = max(int(cell.mn_of(grid, pin, "bottom_left")[1]) for pin in pins)
    high = min(int(cell.mn_of(grid, pin, "top_right")[1]) for pin in pins)
    if high < low:
        raise ValueError(f"{cell.name}: the resistor heads share no track line")
    return (low + high) // 2


# MOS CAPACITOR
def finger_capacitance(device, w, l):
    """Capacitance (F) of one finger of W by L (nm), gate against the rest, at the table's bias."""
    if device not in tech.sky130.MOSCAP_AREA:
        raise ValueError(f"{device}: no capacitance per area in the technology module; the MOS "
                         f"capacitors are {', '.join(sorted(tech.sky130.MOSCAP_AREA))}")
    return tech.sky130.MOSCAP_AREA[device] * (w / 1000) * (l / 1000)


def capacitor_fingers(device, w, l, farads):
    """Whole fingers of W by L (nm) that give FARADS within 1 %."""
    units.check_size(tech.device(device), w, l)
    each = finger_capacitance(device, w, l)
    if not farads >= each:
        raise ValueError(f"{device}: {farads * 1e15:g} fF is below one finger of "
                         f"{w / 1000:g} by {l / 1000:g} um ({each * 1e15:.4g} fF)")
    count = round(farads / each)
    error = abs(count * each - farads) / farads
    if error > TOLERANCE:
        raise ValueError(f"{device}: {farads * 1e15:g} fF lies {100 * error:.2f} % from {count} fingers "
                         f"of {each * 1e15:.4g} fF; no whole number of fingers gives it within "
                         f"{100 * TOLERANCE:g} %")
    return count


def mos_capacitor(backend, name, device, w, l, fingers, rows, gate="G", rail=None):
    """FINGERS one-finger units in ROWS equal rows, gate on GATE and drain, source and bulk on RAIL
    (VSS for NMOS, VDD for PMOS in its n-well), inside the ring with the array's tap rows."""
    dev = tech.device(device)
    units.check_size(dev, w, l)
    if fingers % rows:
        raise ValueError(f"{name}: {fingers} fingers do not fill {rows} equal rows")
    rail = rail or ("VSS" if dev.polarity == "n" else "VDD")
    if gate == rail:
        raise ValueError(f"{name}: the gate and the rail are both {gate}")
    text = "/".join(["A" * (fingers // rows)] * rows)
    pattern_rows = patterns.expand(name, {"A": fingers}, text, 1)
    nets = {"A": {"d": rail, "g": gate, "s": rail}}
    cell = array(backend, name, device, w, l, 1, pattern_rows, nets, rail, [gate, rail],
                 source_to_bulk=rail)
    cell.record["capacitor"] = {"fingers": fingers, "rows": rows,
                                "farads": fingers * finger_capacitance(device, w, l)}
    return cell
