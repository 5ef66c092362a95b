"""MOS row: units of one or more devices on one diffusion, with end dummies."""

from dataclasses import dataclass

from bigrid.grid import Layout
from bigrid.prims import pattern as patterns
from bigrid.tech import sky130 as tech
from bigrid.tech.sky130 import rule

# VERTICAL PLAN of a row (nm from the diffusion edge, outwards)
BAR_LICON = 400       # poly licon of a gate bar, from the diffusion edge
TRACK_CLEAR = 1000    # least distance from the diffusion to the first met2 track
TRACK_PITCH = tech.TRACK_PITCH["met2"]
STRIP_HALF = rule("licon") // 2 + rule("m1_enc_mcon")          # met1 over an S/D strip
VIA_PAD = (rule("via") // 2 + rule("m1_enc_via"), rule("via") // 2 + rule("m1_enc_via_end"))
TRACK_HALF = rule("via") // 2 + rule("m2_enc_via")


@dataclass
class Strip:
    x: int          # centre
    net: str
    role: str       # "s" or "d"


def check_size(dev, w, l):
    if w < dev.w_min:
        raise ValueError(f"{dev.name}: W = {w / 1000:g} um per finger is below the kit's "
                         f"minimum {dev.w_min / 1000:g} um")
    if l < dev.l_min:
        raise ValueError(f"{dev.name}: L = {l / 1000:g} um is below the minimum "
                         f"{dev.l_min / 1000:g} um for this device")
    for value, what in ((w, "W"), (l, "L")):
        if value % tech.GRID_NM:
            raise ValueError(f"{dev.name}: {what} = {value} nm is off the {tech.GRID_NM} nm grid")


def strips_of(row, nets, fingers):
    """Nets of the S/D strips along a row, and the unit behind each gate."""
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
        sequence = [order[k % 2] for k in range(fingers + 1)]
        chain = [(net[t], t) for t in sequence]
        terminals.extend(chain if index == 0 else chain[1:])
        gates.extend([letter] * fingers)
    outer_left, outer_right = terminals[0], terminals[-1]
    terminals = [outer_left] * (left * fingers) + terminals + [outer_right] * (right * fingers)
    gates = [patterns.DUMMY] * (left * fingers) + gates + [patterns.DUMMY] * (right * fingers)
    return terminals, gates


def row(backend, name, device, w, l, fingers, row_pattern, nets, bulk):
    """Draw one row, its gates joined above the diffusion and its dummies' below.

    nets maps each unit letter to {"d", "g", "s"} nets. The layout returned carries
    .tracks (net -> met2 box), .dummy_bars (li1 boxes to join to the bulk) and .bbox.
    """
    dev = tech.device(device)
    check_size(dev, w, l)
    if fingers < 1:
        raise ValueError(f"{name}: {fingers} fingers a unit")
    cell = Layout(name, backend)
    pitch = tech.finger_pitch(dev, l)
    to_gate = rule("licon") // 2 + rule("licon_gate_space") + dev.pitch_extra // 2
    diff_end = rule("licon") // 2 + rule("diff_enc_licon_end")

    terminals, gates = strips_of(row_pattern, nets, fingers)
    strips = []
    x = diff_end
    for net, role in terminals:
        strips.append(Strip(x, net, role))
        x += pitch
    gate_x0 = [s.x + to_gate for s in strips[:-1]]

    # DIFFUSION AND IMPLANT
    dx0, dx1 = strips[0].x - diff_end, strips[-1].x + diff_end
    cell.rect("diff", (dx0, 0, dx1, w))
    enc = rule("implant_enc")
    cell.rect(dev.implant, (dx0 - enc, -enc, dx1 + enc, w + enc))
    for marker in dev.markers:
        grow = rule("lvtn_enc_gate")
        cell.rect(marker, (dx0 - grow, -grow, dx1 + grow, w + grow))

    # S/D CONTACTS
    half = rule("licon") // 2
    licons = _spread(w, rule("licon"), rule("licon_space"), rule("diff_enc_licon"))
    li_y0 = licons[0] - rule("li_enc_licon")
    li_y1 = licons[-1] + rule("licon") + rule("li_enc_licon")
    mcons = [li_y0 + y for y in _spread(li_y1 - li_y0, rule("mcon"), rule("mcon_space"), 0)]
    for s in strips:
        for y in licons:
            cell.rect("licon", (s.x - half, y, s.x + half, y + rule("licon")))
        cell.rect("li1", (s.x - half, li_y0, s.x + half, li_y1), s.net)
        for y in mcons:
            cell.rect("mcon", (s.x - half, y, s.x + half, y + rule("mcon")))

    # GATES
    gate_nets = sorted({nets[letter]["g"] for letter in nets})
    if len(gate_nets) > 1:
        raise ValueError(f"{name}: a row joins all its gates on one bar, got nets {gate_nets}")

    up = [s for s in strips if s.role == "d"]
    down = [s for s in strips if s.role == "s"]
    tracks_top = _track_nets(gate_nets, [s.net for s in up])
    tracks_bottom = _track_nets([], [s.net for s in down])
    # met2 tracks lie on multiples of the track pitch from the row's origin
    first_top = -(-(w + TRACK_CLEAR) // TRACK_PITCH) * TRACK_PITCH
    first_bottom = -(-TRACK_CLEAR // TRACK_PITCH) * TRACK_PITCH
    track_y = {}
    for k, net in enumerate(tracks_top):
        track_y[("top", net)] = first_top + k * TRACK_PITCH
    for k, net in enumerate(tracks_bottom):
        track_y[("bottom", net)] = -first_bottom - k * TRACK_PITCH

    ext = rule("poly_ext")
    groups = _gate_groups(gates)
    cell.dummy_bars = []
    for side, member, indices in groups:
        for i in indices:
            x0 = gate_x0[i]
            y0 = -BAR_LICON + rule("poly_enc_licon") if side == "bottom" else -ext
            y1 = w + BAR_LICON - rule("poly_enc_licon") if side == "top" else w + ext
            cell.rect("poly", (x0, y0, x0 + l, y1))
        if member == patterns.DUMMY:
            cell.dummy_bars.append(_gate_bar(cell, side, indices, gate_x0, l, w, []))
            continue
        net = nets[member]["g"]
        lo, hi = gate_x0[indices[0]] - to_gate, gate_x0[indices[-1]] + l + to_gate
        pads = [s.x for s in down if lo <= s.x <= hi]
        _gate_bar(cell, side, indices, gate_x0, l, w, pads)
        for x in pads:
            _gate_pad(cell, x, side, w, track_y[(side, net)], net)

    # S/D STRAPS TO THE TRACKS
    for s in strips:
        side = "top" if s.role == "d" else "bottom"
        ty = track_y[(side, s.net)]
        if side == "top":
            y0, y1 = mcons[0] - rule("m1_enc_mcon_end"), ty
        else:
            y0, y1 = ty, mcons[-1] + rule("mcon") + rule("m1_enc_mcon_end")
        cell.rect("met1", (s.x - STRIP_HALF, y0, s.x + STRIP_HALF, y1), s.net)
        _via(cell, s.x, ty, s.net)

    # TRACKS
    reach = VIA_PAD[1] + rule("via") // 2
    tx0, tx1 = strips[0].x - reach, strips[-1].x + reach
    cell.tracks = {}
    for (side, net), y in track_y.items():
        box = (tx0, y - TRACK_HALF, tx1, y + TRACK_HALF)
        cell.rect("met2", box, net)
        cell.tracks[net] = box

    # SIDECAR
    finger = 0
    letters = row_pattern
    for position, letter in enumerate(letters):
        boxes = [[gate_x0[finger + k], 0, gate_x0[finger + k] + l, w] for k in range(fingers)]
        finger += fingers
        entry = {"position": position, "letter": letter, "fingers": fingers, "gates": boxes}
        if letter == patterns.DUMMY:
            side = "left" if position < len(letters) // 2 else "right"
            outer = terminals[0][0] if side == "left" else terminals[-1][0]
            entry.update({"end": side, "g": bulk, "s": outer, "d": outer})
            cell.record["dummies"].append(entry)
        else:
            entry.update({k: nets[letter][k] for k in ("d", "g", "s")})
            entry["b"] = bulk
            cell.record["units"].append(entry)
    cell.record.update({"device": device, "w_nm": w, "l_nm": l, "pitch_nm": pitch,
                        "pattern": row_pattern, "strips": [[s.x, s.net] for s in strips],
                        "track_grids": tech.tracks(pitch, strips[0].x)})
    cell.strips = strips
    cell.dev = dev
    cell.devices = _device_list(row_pattern, fingers, nets, bulk, terminals, dev, w, l)
    cell.bbox = _bbox(cell)
    return cell


def _spread(span, size, space, margin):
    """Cut positions (lower edges) centred in 0..span, as many as fit."""
    usable = span - 2 * margin
    count = max(1, (usable - size) // (size + space) + 1)
    used = count * size + (count - 1) * space
    start = (span - used) // 2 // tech.GRID_NM * tech.GRID_NM
    return [start + k * (size + space) for k in range(count)]


def _track_nets(gate_nets, strap_nets):
    order = []
    for net in list(gate_nets) + list(strap_nets):
        if net not in order:
            order.append(net)
    return order


def _gate_groups(gates):
    """Gates joined by one bar: each run of dummies below the row, the devices above."""
    groups = []
    run = []
    for i, letter in enumerate(gates + [None]):
        if letter == patterns.DUMMY:
            run.append(i)
        elif run:
            groups.append(("bottom", patterns.DUMMY, run))
            run = []
    devices = [i for i, letter in enumerate(gates) if letter != patterns.DUMMY]
    groups.append(("top", gates[devices[0]], devices))
    return groups


def _gate_bar(cell, side, indices, gate_x0, l, w, pads):
    """Poly bar with licons over each gate, li1 on top reaching the pads, npc around.

    Returns the li1 box.
    """
    lic = rule("licon")
    enc_end = rule("poly_enc_licon_end")
    if side == "top":
        ly0 = w + BAR_LICON
    else:
        ly0 = -BAR_LICON - lic
    ly1 = ly0 + lic
    centres = [gate_x0[i] + l // 2 for i in indices]
    lx = [c - lic // 2 for c in centres]
    x0 = min(gate_x0[indices[0]], lx[0] - enc_end)
    x1 = max(gate_x0[indices[-1]] + l, lx[-1] + lic + enc_end)
    enc = rule("poly_enc_licon")
    cell.rect("poly", (x0, ly0 - enc, x1, ly1 + enc))
    for x in lx:
        cell.rect("licon", (x, ly0, x + lic, ly1))
    npc = rule("npc_enc_licon")
    cell.rect("npc", (lx[0] - npc, ly0 - npc, lx[-1] + lic + npc, ly1 + npc))
    half = rule("mcon") // 2
    li_x0 = min([lx[0] - rule("li_enc_licon")] + [x - half for x in pads])
    li_x1 = max([lx[-1] + lic + rule("li_enc_licon")] + [x + half for x in pads])
    box = [li_x0, ly0, li_x1, ly1]
    cell.rect("li1", box)
    return box


def _gate_pad(cell, x, side, w, track, net):
    """mcon on the bar's li1 at x, and a met1 strap to the gate track."""
    half = rule("mcon") // 2
    lic = rule("licon")
    ly0 = w + BAR_LICON if side == "top" else -BAR_LICON - lic
    cell.rect("mcon", (x - half, ly0, x + half, ly0 + rule("mcon")))
    end = rule("m1_enc_mcon_end")
    if side == "top":
        box = (x - STRIP_HALF, ly0 - end, x + STRIP_HALF, track)
    else:
        box = (x - STRIP_HALF, track, x + STRIP_HALF, ly0 + lic + end)
    cell.rect("met1", box, net)
    _via(cell, x, track, net)


def _via(cell, x, y, net):
    half = rule("via") // 2
    cell.rect("via", (x - half, y - half, x + half, y + half))
    cell.rect("met1", (x - VIA_PAD[0], y - VIA_PAD[1], x + VIA_PAD[0], y + VIA_PAD[1]), net)


def _bbox(cell):
    xs0, ys0, xs1, ys1 = [], [], [], []
    for rect in cell.design.rects.values():
        (x0, y0), (x1, y1) = rect.xy
        xs0.append(x0)
        ys0.append(y0)
        xs1.append(x1)
        ys1.append(y1)
    return (min(xs0), min(ys0), max(xs1), max(ys1))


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
