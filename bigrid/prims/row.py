"""MOS row: units of one or more devices on one diffusion, with end dummies, inside a guard ring."""

from bigrid import tech
from bigrid.backend import Cell, grid_record
from bigrid.prims import pattern as patterns
from bigrid.tech import units


def strips_of(row, nets, fingers):
    """Net and role (s or d) of each S/D strip along a row, and the unit letter behind each gate."""
    main = row.strip(patterns.DUMMY)
    left = len(row) - len(row.lstrip(patterns.DUMMY))
    right = len(row) - len(row.rstrip(patterns.DUMMY))
    if fingers % 2 and len(set(main)) > 1:
        raise ValueError(f"row {row!r}: {fingers} fingers a unit leaves drains at unit "
                         "edges; two devices share diffusion only with an even count")
    terminals = []
    gates = []
    for index, letter in enumerate(main):
        net = nets[letter]
        if index == 0:
            start = "s"
        else:
            shared = terminals[-1][0]
            if shared == net["s"]:
                start = "s"
            elif shared == net["d"]:
                start = "d"
            else:
                raise ValueError(f"row {row!r}: unit {index} ({letter}) cannot share "
                                 f"diffusion with net {shared}")
        order = [start, "d" if start == "s" else "s"]
        chain = [(net[order[k % 2]], order[k % 2]) for k in range(fingers + 1)]
        terminals.extend(chain if index == 0 else chain[1:])
        gates.extend([letter] * fingers)
    outer_left, outer_right = terminals[0], terminals[-1]
    terminals = [outer_left] * (left * fingers) + terminals + [outer_right] * (right * fingers)
    gates = [patterns.DUMMY] * (left * fingers) + gates + [patterns.DUMMY] * (right * fingers)
    return terminals, gates


def _ordered(nets):
    order = []
    for net in nets:
        if net not in order:
            order.append(net)
    return order


def row(backend, name, device, w, l, fingers, row_pattern, nets, bulk, ports, source_to_bulk=None):
    """One row of units, its gates joined above the diffusion and its dummies' below, in a ring.

    nets maps each unit letter to {"d", "g", "s"} nets. Every position is an mn on the row's
    grids; the returned cell carries .devices, .ports, .size and .keepout.
    """
    dev = tech.device(device)
    library = tech.templates(backend)
    grids = tech.row_grids(backend, device, l)
    metal, li1 = grids.metal, grids.li1
    cell = Cell(name, backend)

    terminals, _ = strips_of(row_pattern, nets, fingers)
    gate_nets = _ordered(nets[letter]["g"] for letter in nets)
    if len(gate_nets) > 1:
        raise ValueError(f"{name}: a row joins all its gates on one bar, got nets {gate_nets}")
    bottom_nets = _ordered(net for net, role in terminals if role == "s")
    top_nets = _ordered(gate_nets + [net for net, role in terminals if role == "d"])

    # UNIT TEMPLATES
    made = []
    for position, letter in enumerate(row_pattern):
        first = position * fingers
        roles = "".join(role for _, role in terminals[first:first + fingers + 1])
        if letter == patterns.DUMMY:
            template = library[f"dummy_{device}"]
            params = {"w": w, "l": l, "nf": fingers, "role": roles[0]}
        else:
            template = library[f"mos_{device}"]
            params = {"w": w, "l": l, "nf": fingers, "roles": roles, "gate": "top"}
        made.append((letter, template.generate(name=f"U{position}{letter}", params=params)))
    height = int(metal.mn.height(made[0][1]))

    # COLUMNS AND LINES
    ring_column, ring_line = units.ring_lines(dev.polarity, (grids.pitch, units.TRACK), dev.thick_oxide)
    gap = units.end_columns(device, grids.pitch)
    first_column = ring_column + gap
    last_column = first_column + len(terminals) - 1
    unit_line = ring_line + units.RING_TO_TRACK + len(bottom_nets)
    track = {("s", net): unit_line - 1 - k for k, net in enumerate(bottom_nets)}
    track.update({("d", net): unit_line + height + k for k, net in enumerate(top_nets)})
    gate_track = track[("d", gate_nets[0])]
    span = (last_column + gap - ring_column,
            unit_line + height + len(top_nets) - 1 + units.RING_TO_TRACK - ring_line)

    # PLACEMENT
    ring = library["ring"].generate(name="RING", params={
        "polarity": dev.polarity, "net": bulk, "pitch": [grids.pitch, units.TRACK],
        "span": list(span), "thick_oxide": dev.thick_oxide})
    cell.place(ring, grids.placement, [0, 0], role="ring")
    column = first_column
    for _, unit in made:
        cell.place(unit, grids.placement, [column, unit_line], role="unit")
        column += fingers

    # S/D STRAPS
    for k, (net, role) in enumerate(terminals):
        position = min(k // fingers, len(made) - 1)
        unit = made[position][1]
        pin = unit.pins[f"{role.upper()}{k - position * fingers}"]
        corner = "top_right" if role == "d" else "bottom_left"
        start = cell.mn_of(metal, pin, corner)
        path = [start, [start[0], track[(role, net)]]]
        if net == source_to_bulk:
            path.append([start[0], ring_line])
        _strap(cell, metal, path, net)

    # GATE PADS
    pads = {}
    for _, unit in made:
        for key, pin in unit.pins.items():
            if key.startswith("G") and key != "G":
                start = cell.mn_of(metal, pin, "top_right")
                pads[int(start[0])] = start
    for start in pads.values():
        _strap(cell, metal, [start, [start[0], gate_track]], gate_nets[0])

    # TRACKS AND THE BULK STRAP
    for (role, net), line in track.items():
        cell.route(metal, [[first_column, line], [last_column, line]], net)
    cell.route(metal, [[first_column, ring_line], [last_column, ring_line]], bulk, via_tag=[True, True])

    # DUMMY GATES TO THE RING
    ends = {}
    if row_pattern[0] == patterns.DUMMY:
        ends[first_column] = ring_column
    if row_pattern[-1] == patterns.DUMMY:
        ends[last_column] = ring_column + span[0]
    for start, side in ends.items():
        unit = made[0][1] if start == first_column else made[-1][1]
        line = int(cell.mn_of(li1, unit.pins["G"], "bottom_left")[1])
        cell.route(li1, [[side, line], [start, line]], bulk)

    # PINS
    for net in ports:
        line = ring_line if net == bulk else track[("s", net)] if ("s", net) in track else track[("d", net)]
        cell.pin(net, metal, [[first_column, line], [last_column, line]])

    # SIDECAR AND DEVICE LIST
    _record_units(cell, made, row_pattern, fingers, nets, bulk, terminals)
    _record_ring(cell, ring, library)
    cell.record.update({"device": device, "w_nm": w, "l_nm": l, "pitch_nm": grids.pitch,
                        "pattern": row_pattern,
                        "grids": {g.name: grid_record(g) for g in (grids.placement, li1, metal)}})
    cell.ports = list(ports)
    cell.devices = _device_list(row_pattern, fingers, nets, bulk, terminals, dev, w, l)
    cell.size = [int(v) for v in ring.bbox[1]]
    cell.keepout = units.keepout(dev.polarity, dev.thick_oxide)
    return cell


def _strap(cell, grid, path, net):
    """A met1 strap from a strip or pad down or up to its track, with a via on each track."""
    if path[0][1] == path[1][1]:
        cell.via(grid, path[0], net)
        path = path[1:]
    if len(path) > 1:
        cell.route(grid, path, net, via_tag=[False] + [True] * (len(path) - 1))


def _record_units(cell, made, row_pattern, fingers, nets, bulk, terminals):
    for position, (letter, unit) in enumerate(made):
        ox, oy = (int(v) for v in unit.xy)
        gates = [[x0 + ox, y0 + oy, x1 + ox, y1 + oy] for x0, y0, x1, y1 in _gates(unit)]
        entry = {"position": position, "letter": letter, "fingers": fingers, "gates": gates,
                 "instance": unit.name}
        if letter == patterns.DUMMY:
            side = "left" if position < len(row_pattern) // 2 else "right"
            outer = terminals[0][0] if side == "left" else terminals[-1][0]
            entry.update({"end": side, "g": bulk, "s": outer, "d": outer})
            cell.record["dummies"].append(entry)
        else:
            entry.update({k: nets[letter][k] for k in ("d", "g", "s")})
            entry["b"] = bulk
            cell.record["units"].append(entry)


def _gates(unit):
    kind, _, device = unit.cellname.partition("_")
    planner = units.dummy_planner if kind == "dummy" else units.mos_planner
    return planner(device)(unit.params).info["gates"]


def _record_ring(cell, ring, library):
    info = dict(library["ring"].plan(ring.params).info)
    ox, oy = (int(v) for v in ring.xy)
    for key in ("outer", "hole"):
        x0, y0, x1, y1 = info[key]
        info[key] = [x0 + ox, y0 + oy, x1 + ox, y1 + oy]
    cell.record["rings"].append(info)


def _device_list(row_pattern, fingers, nets, bulk, terminals, dev, w, l):
    """One entry a finger: name, d, g, s, b, model, w and l in nm."""
    devices = []
    finger = 0
    counts = {}
    for letter in row_pattern:
        for _ in range(fingers):
            left, right = terminals[finger][0], terminals[finger + 1][0]
            if letter == patterns.DUMMY:
                d, g, s = left, bulk, right
            else:
                net = nets[letter]
                d, s = (left, right) if terminals[finger][1] == "d" else (right, left)
                g = net["g"]
            index = counts.get(letter, 0)
            counts[letter] = index + 1
            devices.append({"name": f"M{letter}{index}", "d": d, "g": g, "s": s, "b": bulk,
                            "model": dev.model, "w": w, "l": l, "dummy": letter == patterns.DUMMY})
            finger += 1
    return devices
