"""Unit templates drawn from the SKY130 rules: MOS units, taps, the guard ring, contacts, vias and resistor segments."""

import functools

import numpy as np

from bigrid.backend import resolve
from bigrid.tech import sky130 as tech
from bigrid.tech.sky130 import rule

TRACK = tech.TRACK_PITCH["met2"]        # y pitch of every row grid and of the block grid

# CONTACT AND VIA STACKS (nm)
STRIP_WIDTH = rule("mcon") + 2 * rule("m1_enc_mcon")
MCON_M1 = (STRIP_WIDTH, rule("mcon") + 2 * rule("m1_enc_mcon_end"))
VIA1_M1 = (rule("via") + 2 * rule("m1_enc_via"), rule("via") + 2 * rule("m1_enc_via_end"))
VIA1_M2 = (rule("via") + 2 * rule("m2_enc_via_end"), rule("via") + 2 * rule("m2_enc_via"))
VIA2_M2 = (rule("via2") + 2 * rule("m2_enc_via2_end"), rule("via2") + 2 * rule("m2_enc_via2"))
VIA2_M3 = (rule("via2") + 2 * rule("m3_enc_via2"),) * 2
M2_WIDTH = VIA1_M2[1]
M3_WIDTH = rule("m3_width")
LI_WIDTH = rule("li_width")

# GUARD RING
TAP_WIDTH = rule("licon") + 2 * rule("tap_enc_licon")
RING_LI = rule("licon") + 2 * rule("li_enc_licon")
RING_M1 = max(MCON_M1[1], VIA1_M1[1])       # the bulk strap's vias land on the ring's met1
# the implant grows into the hole from both sides and must leave a legal space between
RING_HOLE_MIN = rule("implant_space") + 2 * rule("implant_enc")

# the latch-up reach, from a tap contact's centre to any diffusion of the other type
LATCHUP_REACH = rule("latchup_reach")

# MOS UNIT
GATE_BAR_GAP = 400      # diffusion edge to the gate bar's licons: licon.14 and the npc around them
RING_TO_TRACK = 2       # track lines from a ring side to the nearest track: via pads clear the ring's met1


class TemplateError(ValueError):
    pass


# SHAPE LISTS
class Plan:
    """Rectangles and pin boxes of one template, in nm from its lower-left corner."""

    def __init__(self, size):
        self.size = tuple(int(v) for v in size)
        self.rects = []
        self.pins = {}
        self.children = []          # (plan, cellname, xy)
        self.info = {}

    def rect(self, layer, x0, y0, x1, y1):
        x0, y0, x1, y1 = (int(v) for v in (x0, y0, x1, y1))
        if x1 <= x0 or y1 <= y0:
            raise TemplateError(f"empty {layer} rectangle {(x0, y0, x1, y1)}")
        self.rects.append((layer, (x0, y0, x1, y1)))

    def pin(self, name, layer, box, net=None):
        self.pins[name] = (layer, tuple(int(v) for v in box), net or name)


def _layer(key):
    name, _, purpose = key.partition(".")
    return [name, purpose or "drawing"]


def build(backend, plan, name, cellname, params):
    """A VirtualInstance of a plan on a backend, with its pins."""
    elements = {}
    for index, (layer, (x0, y0, x1, y1)) in enumerate(plan.rects):
        key = f"R{index}"
        elements[key] = backend.Rect(xy=[[x0, y0], [x1, y1]], layer=_layer(layer), name=key)
    for index, (child, child_cell, xy) in enumerate(plan.children):
        inst = build(backend, child, f"C{index}", child_cell, None)
        inst.xy = np.array(xy)
        elements[f"C{index}"] = inst
    pins = {}
    for pin_name, (layer, (x0, y0, x1, y1), net) in plan.pins.items():
        pins[pin_name] = backend.Pin(xy=[[x0, y0], [x1, y1]], layer=_layer(layer + ".pin"),
                                     name=pin_name, netname=net)
    return backend.VirtualInstance(xy=np.array([0, 0]), libname="bigrid", cellname=cellname,
                                   native_elements=elements, unit_size=np.array(plan.size),
                                   pins=pins, name=name, params=params)


def make_template(backend, name, planner, pitch=None):
    """A laygo2 UserDefinedTemplate whose instances are drawn from planner(params).

    With a pitch, a template whose size is not a whole number of pitches is refused, since
    laygo2 rounds its corner down to the pitch and its neighbour would overlap it.
    """

    def plan_of(params):
        plan = planner(params)
        if pitch is not None:
            for value, step, axis in zip(plan.size, pitch, "xy"):
                if value % step:
                    raise TemplateError(f"template {name}: size {plan.size[0]} x {plan.size[1]} nm "
                                        f"is not a whole number of {pitch[0]} x {pitch[1]} nm "
                                        f"placement pitches ({axis})")
        return plan

    def bbox(params=None):
        return np.array([[0, 0], list(plan_of(params).size)])

    def pins(params=None):
        plan = plan_of(params)
        return {key: backend.Pin(xy=[list(box[:2]), list(box[2:])], layer=_layer(layer + ".pin"),
                                 name=key, netname=net)
                for key, (layer, box, net) in plan.pins.items()}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        if shape is not None:
            raise TemplateError(f"template {template.name}: arrays are not drawn; place each instance")
        plan = plan_of(params)
        return build(backend, plan, name, plan.info.get("cellname", template.name), params)

    template = backend.UserDefinedTemplate(bbox_func=bbox, pins_func=pins, generate_func=generate,
                                           name=name)
    template.plan = plan_of
    return template


def line_up(y):
    return -(-int(y) // TRACK) * TRACK


def line_down(y):
    return int(y) // TRACK * TRACK


def spread(span, size, space, margin):
    """Lower edges of as many cuts as fit, centred in 0..span."""
    usable = span - 2 * margin
    count = max(1, (usable - size) // (size + space) + 1)
    used = count * size + (count - 1) * space
    start = (span - used) // 2 // tech.GRID_NM * tech.GRID_NM
    return [start + k * (size + space) for k in range(count)]


# MOS UNIT
def check_size(dev, w, l):
    if w < dev.w_min:
        raise TemplateError(f"{dev.name}: W = {w / 1000:g} um per finger is below the kit's "
                            f"minimum {dev.w_min / 1000:g} um")
    if l < dev.l_min:
        raise TemplateError(f"{dev.name}: L = {l / 1000:g} um is below the minimum "
                            f"{dev.l_min / 1000:g} um for this device")
    for value, what in ((w, "W"), (l, "L")):
        if value % tech.GRID_NM:
            raise TemplateError(f"{dev.name}: {what} = {value} nm is off the {tech.GRID_NM} nm grid")


def strip_reach(device):
    """nm from a ring's tap centre line to the centre of the nearest S/D strip, rounded up to the
    placement step: half the tap, the device's margin to the ring and the strip's outermost layer."""
    dev = tech.device(device)
    overhang = rule("licon") // 2 + rule("diff_enc_licon_end") + max(
        [rule("implant_enc")] + [rule("lvtn_enc_gate") for _ in dev.markers])
    return up_to_step(TAP_WIDTH // 2 + dev.ring_margin + overhang)


def up_to_step(value, step=tech.PLACEMENT_PITCH[0]):
    return -(-int(value) // step) * step


def ring_x(device):
    """x (nm) of a row ring's left tap centre line from the template's edge."""
    dev = tech.device(device)
    return ring_lines(dev.polarity, tech.PLACEMENT_PITCH, dev.thick_oxide)[0] * tech.PLACEMENT_PITCH[0]


def row_origin(device, length):
    """The column and the x offset (nm) of a row's first S/D strip on its finger grid, whose
    columns then lie at column * pitch + offset: the strip sits at strip_reach from the ring."""
    pitch = finger_pitch(device, length)
    return divmod(ring_x(device) + strip_reach(device), pitch)


def row_offset(device, length):
    return row_origin(device, length)[1]


def finger_pitch(device, length):
    return tech.finger_pitch(tech.device(device), length)


def break_columns(device, length):
    """Finger pitches between the two strips either side of a diffusion break: the strips stay on
    their columns, and their diffusion ends must clear the diffusion spacing (difftap.3)."""
    dev = tech.device(device)
    pitch = tech.finger_pitch(dev, length)
    ends = 2 * (rule("licon") // 2 + rule("diff_enc_licon_end"))
    space = rule("diff_space_hv") if dev.thick_oxide else rule("difftap_space")
    return -(-(space + ends) // pitch)


def diffusion_bottom():
    """Diffusion edge above the unit's origin: the lower gate bar sits on the first track line."""
    return TRACK + rule("licon") // 2 + GATE_BAR_GAP


def tap_distances(w, strips, unit_ys, tap_xs, tap_ys):
    """How far the farthest point of each row's diffusion lies from the nearest tap (nm).

    A row's strips run from x strips[0] to strips[1] and its units have their origins at unit_ys;
    taps run along tap_xs and tap_ys, their contacts on the centre line. The distance is square
    (the larger of x and y), as Magic grows its tap contacts for LU.2 and LU.3.
    """
    end = rule("licon") // 2 + rule("diff_enc_licon_end")
    x0, x1 = strips[0] - end, strips[1] + end
    far_x = _farthest(x0, x1, sorted(tap_xs))
    found = []
    for unit_y in unit_ys:
        y0 = unit_y + diffusion_bottom()
        found.append(min(far_x, _farthest(y0, y0 + w, sorted(tap_ys))))
    return found


def _farthest(low, high, taps):
    """The largest distance from a point of low..high to its nearest tap position."""
    points = [low, high] + [(a + b) / 2 for a, b in zip(taps, taps[1:]) if low < (a + b) / 2 < high]
    return max(min(abs(point - tap) for tap in taps) for point in points)


@functools.lru_cache(maxsize=None)
def _mos(device, w, l, nf, roles, gate, up="d", pads=True, tie=False):
    """nf fingers; roles gives s or d for each strip, and the strips of role up take their stub
    to the track line above the unit, the others to the line below. The gate bar runs above or
    below the diffusion, with a met1 pad on each strip whose stub leaves the bar's side. With
    tie, each strip whose stub crosses the bar takes a contact onto it instead, so the gate
    joins the strips' net."""
    dev = tech.device(device)
    check_size(dev, w, l)
    if nf < 1:
        raise TemplateError(f"{device}: {nf} fingers a unit")
    if len(roles) != nf + 1 or set(roles) - {"s", "d"}:
        raise TemplateError(f"{device}: roles {roles!r} must give s or d for each of the {nf + 1} strips")
    if gate not in ("top", "bottom"):
        raise TemplateError(f"{device}: gate bar {gate!r}, use top or bottom")
    if up not in ("s", "d"):
        raise TemplateError(f"{device}: up = {up!r}, use s or d (the role whose strips go up)")
    pitch = tech.finger_pitch(dev, l)
    lic, half = rule("licon"), rule("licon") // 2
    to_gate = half + rule("licon_gate_space") + dev.pitch_extra // 2
    diff_end = half + rule("diff_enc_licon_end")
    d0 = diffusion_bottom()
    width = nf * pitch

    # BAR AND HEIGHT
    # both bars are centred on track lines, so that a dummy's bar reaches the ring on li1 by mn
    top_bar = line_up(d0 + w + GATE_BAR_GAP + half) - half
    bar = top_bar if gate == "top" else d0 - GATE_BAR_GAP - lic
    pad_top = line_up(top_bar + lic + rule("m1_enc_mcon_end"))
    height = line_up(max(top_bar + lic + rule("npc_enc_licon"), pad_top))
    plan = Plan((width, height))

    # DIFFUSION, IMPLANT, MARKERS
    plan.rect("diff", -diff_end, d0, width + diff_end, d0 + w)
    enc = rule("implant_enc")
    plan.rect(dev.implant, -diff_end - enc, d0 - enc, width + diff_end + enc, d0 + w + enc)
    for marker in dev.markers:
        grow = rule("lvtn_enc_gate")
        plan.rect(marker, -diff_end - grow, d0 - grow, width + diff_end + grow, d0 + w + grow)

    # S/D STRIPS AND THEIR STUBS TO THE TRACK LINES
    licons = [d0 + y for y in spread(w, lic, rule("licon_space"), rule("diff_enc_licon"))]
    li_y0 = licons[0] - rule("li_enc_licon")
    li_y1 = licons[-1] + lic + rule("li_enc_licon")
    mcons = [li_y0 + y for y in spread(li_y1 - li_y0, rule("mcon"), rule("mcon_space"), 0)]
    low = mcons[0] - rule("m1_enc_mcon_end")
    high = mcons[-1] + rule("mcon") + rule("m1_enc_mcon_end")
    strip = STRIP_WIDTH // 2
    for k, role in enumerate(roles):
        x = k * pitch
        for y in licons:
            plan.rect("licon", x - half, y, x + half, y + lic)
        plan.rect("li1", x - half, li_y0, x + half, li_y1)
        for y in mcons:
            plan.rect("mcon", x - half, y, x + half, y + rule("mcon"))
        box = (x - strip, low, x + strip, line_up(high)) if role == up else (x - strip, line_down(low), x + strip, high)
        plan.rect("met1", *box)
        plan.pin(f"{role.upper()}{k}", "met1", box)

    # GATES AND THEIR BAR
    gates = []
    for i in range(nf):
        x0 = i * pitch + to_gate
        if gate == "top":
            y0, y1 = d0 - rule("poly_ext"), bar
        else:
            y0, y1 = bar + lic, d0 + w + rule("poly_ext")
        plan.rect("poly", x0, y0, x0 + l, y1)
        gates.append([x0, d0, x0 + l, d0 + w])
        # centred on the gate, rounded down to the manufacturing grid for an L of an odd 5 nm
        left = x0 + (l - lic) // 2 // tech.GRID_NM * tech.GRID_NM
        plan.rect("licon", left, bar, left + lic, bar + lic)
    plan.rect("poly", 0, bar - rule("poly_enc_licon"), width, bar + lic + rule("poly_enc_licon"))
    npc = rule("npc_enc_licon")
    plan.rect("npc", 0, bar - npc, width, bar + lic + npc)
    plan.rect("li1", -half, bar, width + half, bar + lic)
    plan.pin("G", "li1", (-half, bar, width + half, bar + lic))

    # GATE PADS ON THE STRIPS THAT LEAVE THE BAR'S SIDE
    pad_role = ("s" if up == "d" else "d") if gate == "top" else up
    for k, role in enumerate(roles):
        x = k * pitch
        if role == pad_role and pads:
            plan.rect("mcon", x - half, bar, x + half, bar + lic)
            if gate == "top":
                box = (x - strip, bar - rule("m1_enc_mcon_end"), x + strip, pad_top)
            else:
                box = (x - strip, line_down(bar - rule("m1_enc_mcon_end")), x + strip,
                       bar + lic + rule("m1_enc_mcon_end"))
            plan.rect("met1", *box)
            plan.pin(f"G{k}", "met1", box)
        elif role != pad_role and tie:
            # the strip's own met1 runs on across the bar, so the contact needs no pin of its own
            plan.rect("mcon", x - half, bar, x + half, bar + lic)
            if gate == "top":
                plan.rect("met1", x - strip, low, x + strip, pad_top)
            else:
                plan.rect("met1", x - strip, line_down(bar - rule("m1_enc_mcon_end")), x + strip, high)

    plan.info = {"gates": gates, "pitch": pitch, "diffusion": [-diff_end, d0, width + diff_end, d0 + w]}
    return plan


def whole_nm(params, keys, template):
    """The named parameters as whole numbers, refusing a missing key or a fraction."""
    values = []
    for key in keys:
        if key not in params:
            raise TemplateError(f"{template}: parameter {key!r} is missing (give {', '.join(keys)})")
        value = params[key]
        if isinstance(value, bool) or not isinstance(value, (int, float, np.integer)) or value != int(value):
            raise TemplateError(f"{template}: {key} = {value!r} is not a whole number of nm")
        values.append(int(value))
    return values


def mos_planner(device):
    def planner(params):
        p = dict(params or {})
        unknown = set(p) - {"w", "l", "nf", "roles", "gate", "up"}
        if unknown:
            raise TemplateError(f"mos_{device}: unknown parameters {sorted(unknown)}")
        w, l, nf = whole_nm(p, ("w", "l", "nf"), f"mos_{device}")
        if "roles" not in p:
            raise TemplateError(f"mos_{device}: parameter 'roles' is missing (s or d for each strip)")
        return _mos(device, w, l, nf, str(p["roles"]), str(p.get("gate", "top")), str(p.get("up", "d")))
    return planner


def dummy_planner(device):
    """A dummy: every strip takes the net of the unit it touches, so one role for all, and its
    gates join on a bar below the diffusion unless asked above it. An end dummy's bar reaches the
    ring on li1 and has no pads; a dummy beside a diffusion break asks for pads, which its bar
    takes on every strip whose stub leaves the bar's side. A dummy beside a break whose strips
    cross its bar asks for tie instead, and the bar takes a contact under each of them."""
    def planner(params):
        p = dict(params or {})
        unknown = set(p) - {"w", "l", "nf", "role", "gate", "up", "pads", "tie"}
        if unknown:
            raise TemplateError(f"dummy_{device}: unknown parameters {sorted(unknown)}")
        w, l, nf = whole_nm(p, ("w", "l", "nf"), f"dummy_{device}")
        role = p.get("role")
        if role not in ("s", "d"):
            raise TemplateError(f"dummy_{device}: role {role!r}, use s or d (the outer strip's role)")
        pads, tie = p.get("pads", False), p.get("tie", False)
        for key, value in (("pads", pads), ("tie", tie)):
            if not isinstance(value, bool):
                raise TemplateError(f"dummy_{device}: {key} = {value!r}, use true or false")
        return _mos(device, w, l, nf, role * (nf + 1), str(p.get("gate", "bottom")),
                    str(p.get("up", "d")), pads=pads, tie=tie)
    return planner


def _gap(device, w, columns, pitch):
    """The implant and markers across a diffusion break of columns finger pitches, so that the
    layers of the units on either side stay one shape."""
    dev = tech.device(device)
    d0 = diffusion_bottom()
    width = columns * pitch
    plan = Plan((width, 0))
    enc = rule("implant_enc")
    plan.rect(dev.implant, 0, d0 - enc, width, d0 + w + enc)
    for marker in dev.markers:
        grow = rule("lvtn_enc_gate")
        plan.rect(marker, 0, d0 - grow, width, d0 + w + grow)
    plan.info = {"columns": columns, "pitch": pitch}
    return plan


def gap_planner(device):
    def planner(params):
        p = dict(params or {})
        unknown = set(p) - {"w", "l", "columns"}
        if unknown:
            raise TemplateError(f"gap_{device}: unknown parameters {sorted(unknown)}")
        w, l, columns = whole_nm(p, ("w", "l", "columns"), f"gap_{device}")
        check_size(tech.device(device), w, l)
        if columns < 1:
            raise TemplateError(f"gap_{device}: a break of {columns} finger pitches")
        return _gap(device, w, columns, tech.finger_pitch(tech.device(device), l))
    return planner


# TAP PIECES AND RING
@functools.lru_cache(maxsize=None)
def _tap(polarity, length, vertical, end_clear):
    """A straight tap piece along x (or y), with licons and mcons on its centre line.

    end_clear keeps the cuts that far from each end, where a crossing piece has its own.
    """
    implant = "psdm" if polarity == "n" else "nsdm"
    plan = Plan((TAP_WIDTH, length) if vertical else (length, TAP_WIDTH))

    def rect(layer, a0, b0, a1, b1):        # a along the piece, b across
        if vertical:
            plan.rect(layer, b0, a0, b1, a1)
        else:
            plan.rect(layer, a0, b0, a1, b1)

    enc = rule("implant_enc")
    rect("tap", 0, 0, length, TAP_WIDTH)
    rect(implant, -enc, -enc, length + enc, TAP_WIDTH + enc)
    li_in = (TAP_WIDTH - RING_LI) // 2
    m1_in = (TAP_WIDTH - RING_M1) // 2
    rect("li1", 0, li_in, length, TAP_WIDTH - li_in)
    rect("met1", 0, m1_in, length, TAP_WIDTH - m1_in)
    cut = rule("licon")
    first = end_clear + rule("tap_enc_licon")
    last = length - end_clear - rule("tap_enc_licon") - cut
    across = rule("tap_enc_licon")
    span = last - first
    count = -(-span // tech.RING_TAP_PITCH) + 1
    step = span / (count - 1) if count > 1 else 0
    for k in range(count):
        a = first + int(round(k * step / tech.GRID_NM)) * tech.GRID_NM
        rect("licon", a, across, a + cut, across + cut)
        rect("mcon", a, across, a + cut, across + cut)
    plan.info = {"licons": count}
    return plan


def tap_planner(polarity):
    def planner(params):
        p = dict(params or {})
        unknown = set(p) - {"length", "vertical", "end_clear"}
        if unknown:
            raise TemplateError(f"tap: unknown parameters {sorted(unknown)}")
        length, = whole_nm(p, ("length",), "tap")
        end_clear, = whole_nm({"end_clear": p.get("end_clear", 0)}, ("end_clear",), "tap")
        return _tap(polarity, length, bool(p.get("vertical", False)), end_clear)
    return planner


def ring_grow(polarity, thick_oxide=False):
    """How far the ring's outermost layer reaches past its tap."""
    grow = rule("implant_enc") if polarity == "n" else max(rule("implant_enc"), rule("nwell_enc_ntap"))
    if thick_oxide:
        grow = max(grow, rule("hvi_enc_diff"))
    return grow


def keepout(polarity, thick_oxide=False, pitch=tech.PLACEMENT_PITCH):
    """Margin a guarded cell's template keeps inside its bounding box on each side, so that
    two templates placed edge to edge leave their outer layers a legal space apart."""
    space = rule("nwell_space") if polarity == "p" else rule("implant_space")
    if thick_oxide:
        space = max(space, rule("hvi_space"))
    return tuple(-(-(space // 2) // step) * step for step in pitch)


def ring_lines(polarity, pitch, thick_oxide=False):
    """Index of the tap's centre line from the ring's origin, in x and in y pitches."""
    reach = TAP_WIDTH // 2 + ring_grow(polarity, thick_oxide)
    return tuple(-(-reach // step) for step in pitch)


def ring_span(hole, step):
    """Pitches between opposite tap centre lines for a hole of at least this size (nm)."""
    check_hole(hole)
    return -(-(int(hole) + TAP_WIDTH) // step)


def check_hole(hole):
    if hole < RING_HOLE_MIN:
        raise TemplateError(f"ring hole {hole / 1000:g} um is below the least legal hole "
                            f"{RING_HOLE_MIN / 1000:g} um (implant spacing "
                            f"{rule('implant_space') / 1000:g} um plus twice the implant enclosure "
                            f"{rule('implant_enc') / 1000:g} um)")


@functools.lru_cache(maxsize=None)
def _ring(polarity, net, pitch, span, thick_oxide, tap_rows=()):
    """A closed tap ring, with a tap row across its hole on each line of tap_rows (lines from
    the ring's origin), each joined to both sides so that the ring holds one hole a band."""
    if polarity not in ("n", "p"):
        raise TemplateError(f"ring polarity {polarity!r}, use n (guards NMOS) or p (guards PMOS)")
    px, py = pitch
    sx, sy = span
    cx, cy = ring_lines(polarity, pitch, thick_oxide)
    check_hole(sx * px - TAP_WIDTH)
    lines = [cy] + sorted(tap_rows) + [cy + sy]
    if len(set(lines)) != len(lines) or lines != sorted(lines):
        raise TemplateError(f"ring: tap rows on lines {list(tap_rows)} must lie strictly between "
                            f"the ring's sides on lines {cy} and {cy + sy}, one to a line")
    for low, high in zip(lines, lines[1:]):
        check_hole((high - low) * py - TAP_WIDTH)
    plan = Plan(((2 * cx + sx) * px, (2 * cy + sy) * py))
    half = TAP_WIDTH // 2
    x0, y0 = cx * px - half, cy * py - half
    x1, y1 = (cx + sx) * px + half, (cy + sy) * py + half
    along = _tap(polarity, x1 - x0, False, 0)
    side = _tap(polarity, y1 - y0, True, TAP_WIDTH)
    cell = "tap_p" if polarity == "n" else "tap_n"
    plan.children += [(along, cell, (x0, y0)), (along, cell, (x0, y1 - TAP_WIDTH)),
                      (side, cell, (x0, y0)), (side, cell, (x1 - TAP_WIDTH, y0))]
    # a tap row keeps its cuts clear of the sides, which carry their own
    across = _tap(polarity, x1 - x0, False, TAP_WIDTH)
    plan.children += [(across, cell, (x0, line * py - half)) for line in sorted(tap_rows)]
    bands = [(y0, y0 + TAP_WIDTH)] + [(line * py - half, line * py + half) for line in sorted(tap_rows)] + [
        (y1 - TAP_WIDTH, y1)]
    holes = [[x0 + TAP_WIDTH, below[1], x1 - TAP_WIDTH, above[0]] for below, above in zip(bands, bands[1:])]
    grow = ring_grow(polarity, thick_oxide)
    if polarity == "p":
        plan.rect("nwell", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    if thick_oxide:
        plan.rect("hvi", x0 - grow, y0 - grow, x1 + grow, y1 + grow)
    m1_in = (TAP_WIDTH - RING_M1) // 2
    plan.pin("ring", "met1", (x0, y0 + m1_in, x1, y0 + TAP_WIDTH - m1_in), net)
    plan.info = {
        "outer": [x0, y0, x1, y1],
        "interior": [x0 + TAP_WIDTH, y0 + TAP_WIDTH, x1 - TAP_WIDTH, y1 - TAP_WIDTH],
        "tap_width": TAP_WIDTH, "implant": "psdm" if polarity == "n" else "nsdm",
        "well": "nwell" if polarity == "p" else "substrate", "net": net,
        "licon_pitch_max": tech.RING_TAP_PITCH, "holes": holes,
        "tap_rows": [[x0, line * py - half, x1, line * py + half] for line in sorted(tap_rows)],
        "licons": 2 * along.info["licons"] + 2 * side.info["licons"] + len(tap_rows) * across.info["licons"]}
    return plan


def ring_planner(params):
    p = dict(params or {})
    unknown = set(p) - {"polarity", "net", "pitch", "span", "thick_oxide", "tap_rows"}
    if unknown:
        raise TemplateError(f"ring: unknown parameters {sorted(unknown)}")
    return _ring(p["polarity"], p["net"], tuple(int(v) for v in p["pitch"]),
                 tuple(int(v) for v in p["span"]), bool(p.get("thick_oxide", False)),
                 tuple(int(v) for v in p.get("tap_rows", ())))


# DUMMY GATE TIE
@functools.lru_cache(maxsize=None)
def _tie(length):
    """li1 from a ring's tap centre line (the origin) along x to an end dummy's gate bar, centred
    on the bar's track line; a negative length runs left."""
    if length == 0:
        raise TemplateError("tie_li1: a tie of no length")
    plan = Plan((abs(length), 0))
    half = LI_WIDTH // 2
    plan.rect("li1", min(0, length), -half, max(0, length), half)
    plan.info = {"length": length}
    return plan


def tie_planner(params):
    p = dict(params or {})
    unknown = set(p) - {"length"}
    if unknown:
        raise TemplateError(f"tie_li1: unknown parameters {sorted(unknown)}")
    length, = whole_nm(p, ("length",), "tie_li1")
    return _tie(length)


# CONTACTS AND VIAS
def _stack(cut, size, pads):
    plan = Plan((0, 0))
    half = size // 2
    plan.rect(cut, -half, -half, half, half)
    for layer, (wide, tall) in pads:
        plan.rect(layer, -wide // 2, -tall // 2, wide // 2, tall // 2)
    return plan


STACKS = {
    "via_m1_m2": lambda: _stack("via", rule("via"), [("met1", VIA1_M1), ("met2", VIA1_M2)]),
    "via_m2_m3": lambda: _stack("via2", rule("via2"), [("met2", VIA2_M2), ("met3", VIA2_M3)]),
    "mcon_li1_m1": lambda: _stack("mcon", rule("mcon"), [("li1", (LI_WIDTH, LI_WIDTH)), ("met1", MCON_M1)]),
}


# LIBRARY
def templates(where=None):
    """TemplateLibrary of the unit templates, on the backend of a Design or a Backend."""
    backend = resolve(where)
    library = backend.TemplateLibrary(name="bigrid_tech")
    for device in tech.DEVICES:
        library.append(make_template(backend, f"mos_{device}", mos_planner(device)))
        library.append(make_template(backend, f"dummy_{device}", dummy_planner(device)))
        library.append(make_template(backend, f"gap_{device}", gap_planner(device)))
    library.append(make_template(backend, "tap_p", tap_planner("n")))
    library.append(make_template(backend, "tap_n", tap_planner("p")))
    library.append(make_template(backend, "ring", ring_planner))
    library.append(make_template(backend, "tie_li1", tie_planner))
    for name, stack in STACKS.items():
        plan = stack()
        library.append(make_template(backend, name, lambda params, plan=plan: plan))
    library.append(make_template(backend, "res_xhigh_po_0p35", resistor_planner))
    return library


# POLY RESISTOR
RES_WIDTH = rule("res_width")
RES_HEAD = rule("res_licon_length") + rule("poly_enc_licon_end")      # poly past each end of poly.res
RES_MARGIN = max(rule("urpm_enc_res"), rule("psdm_enc_res"))          # urpm and psdm past the poly ends
RES_COVER = max(rule("urpm_width"), RES_WIDTH + 2 * RES_MARGIN)       # urpm and psdm across a segment
# segments side by side: poly.9 between bodies and licon.2c between their heads' slots, on a track
RES_PITCH = line_up(RES_WIDTH + max(rule("poly_res_space"),
                                    rule("res_licon_space") + rule("res_licon_width") - RES_WIDTH))
RES_SQUARE = RES_WIDTH          # body length of one square
# least squares a segment: Magic's body starts 0.08 um inside each end of poly.res, and a body of
# one square is then narrower than poly.1a allows
RES_SEGMENT_MIN = 2


def res_model_length(squares):
    """The model's L (nm) of a segment, as Magic extracts it from the layout.

    Magic's body ends 0.08 um inside poly.res at each end and it adds 0.16 um to the length
    (l=l+0.16 in its rsubcircuit line), so the L is the length of the poly.res marker.
    """
    return squares * RES_SQUARE


def _resistor(squares):
    """One straight segment centred on x = 0: a body of squares times its width under poly.res,
    a head at each end with one slotted licon, li1, mcons and a met1 pad (pins R0 below, R1 above)."""
    body = squares * RES_SQUARE
    half = RES_WIDTH // 2
    poly0 = RES_MARGIN
    body0 = poly0 + RES_HEAD
    body1 = body0 + body
    poly1 = body1 + RES_HEAD
    height = line_up(poly1 + RES_MARGIN)
    plan = Plan((RES_PITCH, height))

    # BODY, MARKERS AND IMPLANT
    plan.rect("poly", -half, poly0, half, poly1)
    plan.rect("poly.res", -half, body0, half, body1)
    cover = RES_COVER // 2
    plan.rect("urpm", -cover, 0, cover, height)
    plan.rect("psdm", -cover, 0, cover, height)
    npc = rule("npc_enc_res")
    plan.rect("npc", -half - npc, poly0 - npc, half + npc, poly1 + npc)

    # HEADS
    slot = rule("res_licon_width") // 2
    length = rule("res_licon_length")
    enclosure = rule("li_enc_licon")
    for pin, cut0 in (("R0", body0 - length), ("R1", body1)):
        plan.rect("licon", -slot, cut0, slot, cut0 + length)
        li0, li1 = cut0 - enclosure, cut0 + length + enclosure
        plan.rect("li1", -slot - enclosure, li0, slot + enclosure, li1)
        mcon = rule("mcon")
        cuts = [li0 + y for y in spread(li1 - li0, mcon, rule("mcon_space"), 0)]
        for y in cuts:
            plan.rect("mcon", -mcon // 2, y, mcon // 2, y + mcon)
        box = (-half, cuts[0] - rule("m1_enc_mcon_end"), half, cuts[-1] + mcon + rule("m1_enc_mcon_end"))
        plan.rect("met1", *box)
        plan.pin(pin, "met1", box)

    plan.info = {"squares": squares, "body": [-half, body0, half, body1],
                 "model_l_nm": res_model_length(squares)}
    return plan


def resistor_planner(params):
    p = dict(params or {})
    unknown = set(p) - {"squares"}
    if unknown:
        raise TemplateError(f"res_xhigh_po_0p35: unknown parameters {sorted(unknown)}")
    squares, = whole_nm(p, ("squares",), "res_xhigh_po_0p35")
    if squares < RES_SEGMENT_MIN:
        raise TemplateError(f"res_xhigh_po_0p35: {squares} square{'s' if squares != 1 else ''}; a "
                            f"segment has at least {RES_SEGMENT_MIN}, because Magic draws a shorter "
                            "body narrower than poly.1a")
    return _resistor(squares)


def res_frame(segments, height, pitch=tech.PLACEMENT_PITCH):
    """Segments inside a p+ ring placed at the origin on the placement pitch: the track (x) of
    the first segment's centre line, the line (y) of the segments' lower edge, and the ring's
    span in placement pitches for segments of this height (nm).

    Each side keeps poly.9 between the poly and the tap, and the implant spacing between the
    segments' psdm and the ring's own.
    """
    cx, cy = ring_lines("n", pitch)
    implant = TAP_WIDTH // 2 + rule("implant_enc") + rule("implant_space")
    poly = TAP_WIDTH // 2 + rule("poly_res_space")
    across = max(implant + RES_COVER // 2, poly + RES_WIDTH // 2)
    along = max(implant, poly - RES_MARGIN)
    track = -(-(cx * pitch[0] + across) // TRACK)
    line = -(-(cy * pitch[1] + along) // TRACK)
    margin_x = track * TRACK - cx * pitch[0]
    margin_y = line * TRACK - cy * pitch[1]
    span = (2 * margin_x + (segments - 1) * RES_PITCH, 2 * margin_y + height)
    if any(value % step for value, step in zip(span, pitch)):
        raise TemplateError(f"resistor ring span {span} nm is off the placement pitch {pitch}")
    return track, line, (span[0] // pitch[0], span[1] // pitch[1])
