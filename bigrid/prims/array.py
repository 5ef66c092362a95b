"""MOS array: rows of units of one or more devices, with end dummies, inside one guard ring."""

from fractions import Fraction

from bigrid import tech
from bigrid.design import Cell, grid_record
from bigrid.prims import pattern as patterns
from bigrid.prims.ring import record_ring
from bigrid.tech import tracks, units


def _ordered(nets):
    order = []
    for net in nets:
        if net not in order:
            order.append(net)
    return order


class _Row:
    """One row of units: its pieces, the side of each gate net's bar and the nets of its tracks.

    Rows in the lower half send their drains up and their sources down; rows in the upper half
    are flipped, so that the outer rows' sources face the ring. The first gate net of a row
    (by unit letter) has its bar on the drain side, a second on the source side. A dummy's bar
    lies on the side away from its unit's. A dummy beside a diffusion break takes pads there,
    strapped to a bulk track, where its strips leave that side; where they cross its bar, it
    takes a contact under each strip instead, and its gate is on its strips' net.
    """

    def __init__(self, layout, shift, level, count, nets, bulk):
        self.text = layout.text
        self.layout = layout
        self.shift = shift
        self.level = level
        self.up = "d" if level < count / 2 else "s"
        self.terminals = layout.terminals
        letters = sorted(set(self.text) - {patterns.DUMMY})
        gate_nets = _ordered(nets[letter]["g"] for letter in letters)
        if len(gate_nets) > 2:
            raise ValueError(f"row {self.text!r}: gate nets {gate_nets}; a row holds at most two, one "
                             "bar above the diffusion and one below")
        drain_side = "top" if self.up == "d" else "bottom"
        source_side = "bottom" if drain_side == "top" else "top"
        self.side = dict(zip(gate_nets, (drain_side, source_side)))
        unit_side = {p.position: self.side[nets[p.letter]["g"]] for p in layout.pieces if p.kind == "unit"}
        placed = sorted(unit_side)
        self.piece_side = []
        going = {"top": [], "bottom": []}
        pads = []
        for index, piece in enumerate(layout.pieces):
            if piece.kind == "unit":
                side = unit_side[piece.position]
            elif piece.kind == "dummy":
                if piece.end == "break":
                    neighbour = piece.beside
                elif piece.end == "left":
                    neighbour = placed[0]
                else:
                    neighbour = placed[-1]
                side = "bottom" if unit_side[neighbour] == "top" else "top"
                # a tied dummy's strips cross its bar: the gate joins them, off at V_GS = 0
                if piece.end == "break" and index not in layout.tied:
                    pads.append(side)
            else:
                side = None
            self.piece_side.append(side)
        if layout.bare:
            place = layout.bare[0]
            raise ValueError(f"row {count - 1 - level} of the pattern ({self.text}): the gate bar of the "
                             f"unit at place {place} ({self.text[place]}, counted from 0 with the end "
                             "dummies) and of its neighbours on the same gate has no strip that leaves "
                             "its side for a pad, because a series stack's middle strip is drawn as a "
                             "drain; give the stack one gate net or an even finger count")
        for net, role in (strip for strip in self.terminals if strip):
            going["top" if role == self.up else "bottom"].append(net)
        for side in pads:
            going[side].append(bulk)
        self.group = {side: _ordered([g for g, s in self.side.items() if s == side] + going[side])
                      for side in ("bottom", "top")}


def array(backend, name, device, w, l, fingers, rows, nets, bulk, ports, source_to_bulk=None):
    """Rows of units (listed top to bottom, as in a pattern string) in one ring.

    nets maps each unit letter to {"d", "g", "s"} nets. Each row has its own tracks above and
    below, a net on tracks of several rows is joined by a met3 line, and every position is an
    mn on the array's grids. The cell carries .devices, .ports, .size and .keepout.
    """
    dev = tech.device(device)
    layouts, shifts = patterns.arrange(rows, nets, fingers, units.break_columns(device, l))
    breaks = sum(len(layout.breaks) for layout in layouts)
    patterns.check_centroid(rows, fingers, name, [layout.places(shift) for layout, shift in zip(layouts, shifts)],
                            breaks)
    pattern = list(rows)
    library = tech.templates(backend)
    grids = tech.row_grids(backend, device, l)
    block = tracks.block_routing(backend)
    placement = tracks.placement(backend)
    metal, li1 = grids.metal, grids.li1
    cell = Cell(name, backend)
    plans = [_Row(layout, shift, level, len(rows), nets, bulk)
             for level, (layout, shift) in enumerate(zip(reversed(layouts), reversed(shifts)))]

    # UNIT TEMPLATES
    made = []
    for plan in plans:
        line = []
        for index, (piece, side) in enumerate(zip(plan.layout.pieces, plan.piece_side)):
            label = f"U{plan.level}_" if len(plans) > 1 else "U"
            if piece.kind == "gap":
                template = library[f"gap_{device}"]
                params = {"w": w, "l": l, "columns": piece.fingers}
                label += f"G{index}"
            elif piece.kind == "dummy":
                template = library[f"dummy_{device}"]
                params = {"w": w, "l": l, "nf": piece.fingers, "role": piece.roles[0], "gate": side,
                          "up": plan.up}
                if piece.end == "break":
                    params["tie" if index in plan.layout.tied else "pads"] = True
                    label += f"K{index}"
                else:
                    label += f"{piece.position}D"
            else:
                template = library[f"mos_{device}"]
                params = {"w": w, "l": l, "nf": piece.fingers, "roles": plan.layout.drawn_roles(piece),
                          "gate": side, "up": plan.up}
                label += f"{piece.position}{piece.letter}"
            line.append((piece, template.generate(name=label, params=params)))
        made.append(line)
    height = int(metal.mn.height(next(unit for piece, unit in made[0] if piece.kind != "gap")))

    # COLUMNS AND LINES
    # the strips take the row's offset grid; the ring and the dummies' ties sit on the 10 nm
    # placement step, each at the rules' reach rather than a whole finger pitch away
    step = tech.PLACEMENT_PITCH[0]
    left_x = units.ring_x(device)
    ring_line = units.ring_lines(dev.polarity, tech.PLACEMENT_PITCH, dev.thick_oxide)[1]
    start, _ = units.row_origin(device, l)
    reach = units.strip_reach(device)
    width = max(plan.shift + len(plan.terminals) for plan in plans)
    to_ring = _to_ring(plans, source_to_bulk)
    spanning = _spanning(_stack(plans, height, ring_line, frozenset())[1], to_ring, bulk, ring_line)
    added = _widening(block, metal, start, width, len(spanning))
    first_column = start + added
    last_column = first_column + width - 1
    ends = (first_column - added, last_column + added)     # of the tracks, the bulk straps and met3
    right_x = units.up_to_step(int(metal[ends[1], 0][0]) + reach)

    # TAP ROWS, the fewest that bring every diffusion within the latch-up reach and keep every
    # device's centroid on the centre; with one in every gap the rows are evenly spaced again
    strips = (int(metal[first_column, 0][0]), int(metal[last_column, 0][0]))
    for taps in _tap_choices(len(plans)):
        unit_lines, track, top_line, tap_lines = _stack(plans, height, ring_line, taps)
        far = units.tap_distances(w, strips, [line * units.TRACK for line in unit_lines], (left_x, right_x),
                                  [line * units.TRACK for line in [ring_line, top_line] + tap_lines])
        if max(far) <= units.LATCHUP_REACH and _centred(pattern, unit_lines):
            break
    else:
        worst = max(range(len(far)), key=lambda k: far[k])
        every = " even with a tap row in every gap" if len(plans) > 1 else ""
        raise ValueError(f"{name}: row {len(plans) - 1 - worst} of the pattern lies {far[worst] / 1000:g} um "
                         f"from the nearest tap{every}, past the latch-up "
                         f"reach of {units.LATCHUP_REACH / 1000:g} um (LU.2, LU.3); tap strips along a "
                         "row are not drawn, so use narrower fingers or fewer fingers a row")
    span = ((right_x - left_x) // step, top_line - ring_line)

    # PLACEMENT
    ring = library["ring"].generate(name="RING", params={
        "polarity": dev.polarity, "net": bulk, "pitch": list(tech.PLACEMENT_PITCH),
        "span": list(span), "thick_oxide": dev.thick_oxide, "tap_rows": tap_lines})
    cell.place(ring, placement, [0, 0], role="ring")
    for plan, line_units, unit_line in zip(plans, made, unit_lines):
        for piece, unit in line_units:
            cell.place(unit, grids.placement, [first_column + plan.shift + piece.column, unit_line],
                       role="unit")

    # S/D STRAPS
    landed, landed_top = set(), set()     # columns whose source strap has a via on a ring side
    for plan, line_units in zip(plans, made):
        strip_pins = {}
        for piece, unit in line_units:
            for j, role in enumerate(plan.layout.drawn_roles(piece)):
                strip_pins[piece.column + j] = unit.pins[f"{role.upper()}{j}"]
        for k, (net, role) in ((k, strip) for k, strip in enumerate(plan.terminals) if strip):
            pin = strip_pins[k]
            side = "top" if role == plan.up else "bottom"
            start = cell.mn_of(metal, pin, "top_right" if side == "top" else "bottom_left")
            path = [start, [start[0], track[(plan.level, side, net)]]]
            if (plan.level, side, net) in to_ring:
                path.append([start[0], ring_line if side == "bottom" else top_line])
                (landed if side == "bottom" else landed_top).add(int(start[0]))
            _strap(cell, metal, path, net)

    # GATE PADS
    for plan, line_units in zip(plans, made):
        pads = {}
        for (piece, unit), side in zip(line_units, plan.piece_side):
            if piece.kind == "gap":
                continue
            for key, pin in unit.pins.items():
                if key.startswith("G") and key != "G":
                    start = cell.mn_of(metal, pin, "top_right" if side == "top" else "bottom_left")
                    if piece.kind == "dummy":
                        gate = bulk
                    else:
                        gate = next(net for net, s in plan.side.items() if s == side)
                    pads[(int(start[0]), side)] = (start, gate, side)
        for start, gate, side in pads.values():
            _strap(cell, metal, [start, [start[0], track[(plan.level, side, gate)]]], gate)

    # TRACKS AND THE BULK STRAP
    for (_, _, net), line in track.items():
        cell.route(metal, [[ends[0], line], [ends[1], line]], net)
    cell.route(metal, [[ends[0], ring_line], [ends[1], ring_line]], bulk,
               via_tag=[ends[0] not in landed, ends[1] not in landed])
    if (len(plans) - 1, "top", bulk) in to_ring:
        # the top row's source straps land on the upper side: a strap there keeps their via pads
        # on one met2 wire rather than a finger pitch apart
        cell.route(metal, [[ends[0], top_line], [ends[1], top_line]], bulk,
                   via_tag=[ends[0] not in landed_top, ends[1] not in landed_top])

    # NETS ON SEVERAL ROWS, JOINED ON MET3
    joined = _spanning(track, to_ring, bulk, ring_line)
    if joined:
        _join(cell, block, metal, ends, joined, name)

    # DUMMY GATES TO THE RING
    for plan, line_units in zip(plans, made):
        ties = []
        left, right = line_units[0], line_units[-1]
        if left[0].kind == "dummy":
            ties.append((left_x, first_column + plan.shift, left[1]))
        if right[0].kind == "dummy":
            ties.append((right_x, first_column + plan.shift + len(plan.terminals) - 1, right[1]))
        for ring_side, column, unit in ties:
            line = int(cell.mn_of(li1, unit.pins["G"], "bottom_left")[1])
            length = int(metal[column, 0][0]) - ring_side
            tie = library["tie_li1"].generate(name=f"T{plan.level}_{column}", params={"length": length})
            cell.place(tie, placement, [ring_side // step, line], role="tie")

    # PINS
    for net in ports:
        if net == bulk:
            line = ring_line
        else:
            found = [line for (_, _, each), line in track.items() if each == net]
            if not found:
                raise ValueError(f"{name}: port {net} is on no track")
            line = min(found)
        cell.pin(net, metal, [[first_column, line], [last_column, line]])

    # SIDECAR AND DEVICE LIST
    devices = []
    counts = {}
    cell.record["breaks"] = []
    for plan, line_units in zip(plans, made):
        _record_units(cell, line_units, plan, nets, bulk, len(plans))
        devices += _device_list(plan, nets, bulk, dev, w, l, counts)
    for plan in reversed(plans):
        cell.record["breaks"] += [{"row": len(plans) - 1 - plan.level, "after": after,
                                   "pitches": 2 + units.break_columns(device, l)}
                                  for after in plan.layout.breaks]
    record_ring(cell, ring, library)
    used = [placement, grids.placement, metal] + ([block] if joined else [])
    cell.record["latchup"] = {"reach_nm": units.LATCHUP_REACH, "farthest_nm": max(far),
                              "tap_rows_above_rows": sorted(g + 1 for g in taps)}
    cell.record["met3"] = {"nets": sorted(joined), "columns_added_each_side": added}
    cell.record.update({"device": device, "w_nm": w, "l_nm": l, "pitch_nm": grids.pitch,
                        "pattern": "/".join(rows), "rows": len(rows),
                        "grids": {g.name: grid_record(g) for g in used}})
    cell.ports = list(ports)
    cell.devices = devices
    cell.size = [int(v) for v in ring.bbox[1]]
    cell.keepout = units.keepout(dev.polarity, dev.thick_oxide)
    return cell


def _tap_choices(count):
    """Sets of gaps (gap g lies above row g, counted from the bottom) for tap rows, fewest first.

    k tap rows cut the rows into k + 1 bands as equal as they can be, placed symmetrically about
    the array centre; a k that allows no symmetric cut is passed over.
    """
    seen = set()
    for k in range(count):
        if k % 2 and count % 2:
            continue
        lower = [int(j * count / (k + 1) + 0.5) for j in range(1, k // 2 + 1)]
        middle = [count // 2] if k % 2 else []
        cuts = lower + middle + [count - cut for cut in reversed(lower)]
        if any(b <= a for a, b in zip(cuts, cuts[1:])) or any(not 0 < cut < count for cut in cuts):
            continue
        gaps = frozenset(cut - 1 for cut in cuts)
        if gaps not in seen:
            seen.add(gaps)
            yield gaps


def _stack(plans, height, ring_line, taps):
    """The line of each row's units, of each track and of the ring's top side and tap rows.

    Every gap between two rows takes the lines of the widest, so that the rows sit one pitch
    apart and a pattern symmetric in rows stays symmetric in y. A gap with a tap row takes the
    tap's line in its middle and the ring's clearance on each side, and every such gap is equal.
    """
    pairs = list(zip(plans, plans[1:]))
    between = max([len(lower.group["top"]) + 1 + len(upper.group["bottom"]) for lower, upper in pairs], default=0)
    widest = max([max(len(lower.group["top"]), len(upper.group["bottom"]))
                  for g, (lower, upper) in enumerate(pairs) if g in taps], default=0)
    with_tap = 2 * (widest + units.RING_TO_TRACK) - 1
    unit_lines, track, tap_lines = [], {}, []
    line = ring_line + units.RING_TO_TRACK + len(plans[0].group["bottom"])
    for plan in plans:
        unit_line = line
        if plan.level:
            start = unit_lines[-1] + height
            if plan.level - 1 in taps:
                tap_lines.append(start + (with_tap - 1) // 2)
                unit_line = start + with_tap
            else:
                unit_line = start + between
        unit_lines.append(unit_line)
        track.update({(plan.level, "bottom", net): unit_line - 1 - k
                      for k, net in enumerate(plan.group["bottom"])})
        track.update({(plan.level, "top", net): unit_line + height + k
                      for k, net in enumerate(plan.group["top"])})
        line = unit_line + height + len(plan.group["top"])
    return unit_lines, track, line - 1 + units.RING_TO_TRACK, tap_lines


def _centred(pattern, unit_lines):
    """Whether every device of a pattern (rows top to bottom) keeps its centroid on the array
    centre in y with its rows on these lines."""
    places = {}
    for text, line in zip(reversed(pattern), unit_lines):
        for letter in text:
            if letter != patterns.DUMMY:
                places.setdefault(letter, []).append(line)
    every = [line for found in places.values() for line in found]
    centre = Fraction(min(every) + max(every), 2)
    return all(Fraction(sum(found), len(found)) == centre for found in places.values())


def _to_ring(plans, net):
    """The tracks (level, side, net) of the outer rows' source straps on net, which run on to
    the ring's side rather than end on a track."""
    outer = ((0, "bottom"), (len(plans) - 1, "top"))
    found = set()
    for plan in plans:
        for strip, role in (strip for strip in plan.terminals if strip):
            side = "top" if role == plan.up else "bottom"
            if strip == net and (plan.level, side) in outer:
                found.add((plan.level, side, strip))
    return found


def _spanning(track, to_ring, bulk, ring_line):
    """The lines of each net on tracks of more than one line, which a met3 line joins."""
    lines = {}
    for key, line in track.items():
        if key not in to_ring:
            lines.setdefault(key[2], []).append(line)
    if bulk in lines:
        # the bulk strap on the ring's lower side joins the ring's own bulk to the rows' tracks
        lines[bulk].append(ring_line)
    return {net: sorted(set(found)) for net, found in lines.items() if len(set(found)) > 1}


def _met3_lines(block, metal, columns):
    """The block grid's met3 lines from the first to the last of these columns."""
    lowest = int((block.xy >= metal[columns[0], 0])[0])
    highest = int((block.xy <= metal[columns[1], 0])[0])
    return list(range(lowest, highest + 1))


def _widening(block, metal, start, width, needed):
    """Columns added on each side of the strips, the fewest that give every net spanning rows
    its own met3 line between the ends of the tracks."""
    added = 0
    while len(_met3_lines(block, metal, (start, start + width - 1 + 2 * added))) < needed:
        added += 1
    return added


def _join(cell, block, metal, columns, joined, name):
    """One met3 line for each net, on its own column of the block grid, with a via2 on each of
    the net's tracks."""
    free = _met3_lines(block, metal, columns)
    if len(free) < len(joined):
        raise ValueError(f"{name}: {len(joined)} nets span rows ({', '.join(sorted(joined))}) and "
                         f"each needs its own met3 line, but the array, widened for them, holds "
                         f"{len(free)}")
    spacing = len(free) // len(joined)
    for index, net in enumerate(sorted(joined)):
        column = free[index * spacing + spacing // 2]
        found = joined[net]
        cell.route(block, [[column, found[0]], [column, found[-1]]], net, via_tag=[True, True])
        for line in found[1:-1]:
            cell.via(block, [column, line], net)


def _strap(cell, grid, path, net):
    """A met1 strap from a strip or pad down or up to its track, with a via on each track."""
    if path[0][1] == path[1][1]:
        cell.via(grid, path[0], net)
        path = path[1:]
    if len(path) > 1:
        cell.route(grid, path, net, via_tag=[False] + [True] * (len(path) - 1))


def _record_units(cell, line_units, plan, nets, bulk, count):
    for index, ((piece, unit), side) in enumerate(zip(line_units, plan.piece_side)):
        if piece.kind == "gap":
            continue
        ox, oy = (int(v) for v in unit.xy)
        gates = [[x0 + ox, y0 + oy, x1 + ox, y1 + oy] for x0, y0, x1, y1 in _gates(unit)]
        entry = {"position": piece.position, "letter": piece.letter, "fingers": piece.fingers,
                 "gates": gates, "instance": unit.name, "row": count - 1 - plan.level, "gate_side": side}
        if piece.kind == "dummy":
            outer = piece.strips[0][0]
            entry.update({"end": piece.end, "g": outer if index in plan.layout.tied else bulk, "s": outer, "d": outer})
            if piece.end == "break":
                entry.update({"position": None, "beside": piece.beside})
            cell.record["dummies"].append(entry)
        else:
            entry.update({k: nets[piece.letter][k] for k in ("d", "g", "s")})
            entry["b"] = bulk
            cell.record["units"].append(entry)


def _gates(unit):
    kind, _, device = unit.cellname.partition("_")
    planner = units.dummy_planner if kind == "dummy" else units.mos_planner
    return planner(device)(unit.params).info["gates"]


def _device_list(plan, nets, bulk, dev, w, l, counts):
    """One entry a finger: name, d, g, s, b, model, w and l in nm."""
    devices = []
    for index, piece in enumerate(plan.layout.pieces):
        if piece.kind == "gap":
            continue
        for finger in range(piece.fingers):
            (left, left_role), (right, _) = piece.strips[finger], piece.strips[finger + 1]
            if piece.kind == "dummy":
                d, g, s = left, left if index in plan.layout.tied else bulk, right
            else:
                d, s = (left, right) if left_role == "d" else (right, left)
                g = nets[piece.letter]["g"]
            number = counts.get(piece.letter, 0)
            counts[piece.letter] = number + 1
            devices.append({"name": f"M{piece.letter}{number}", "d": d, "g": g, "s": s, "b": bulk,
                            "model": dev.model, "w": w, "l": l, "dummy": piece.kind == "dummy"})
    return devices
