"""The primitive cells that bigrid ships, from a parameter file."""

import tomllib

from bigrid.grid import Layout, placement_grid
from bigrid.prims import mos, pattern as patterns
from bigrid.prims.ring import M1_WIDTH, TAP_WIDTH, ring
from bigrid.tech import sky130 as tech
from bigrid.tech.sky130 import rule

KEYS = {
    "row": {"name", "device", "w", "l", "fingers", "units", "dummies"},
    "ring": {"name", "polarity", "hole"},
    "mirror": {"name", "device", "w", "l", "fingers", "ratio", "pattern", "dummies"},
}


def read_params(path):
    """Cell parameter sets from a TOML file, each checked for its keys."""
    try:
        with open(path, "rb") as handle:
            data = tomllib.load(handle)
    except FileNotFoundError:
        raise ValueError(f"{path}: parameter file not found") from None
    except tomllib.TOMLDecodeError as error:
        raise ValueError(f"{path}: not TOML ({error})") from None
    unknown = set(data) - set(KEYS)
    if unknown:
        raise ValueError(f"{path}: unknown table {sorted(unknown)}; use {sorted(KEYS)}")
    cells = []
    for kind, entries in data.items():
        if not isinstance(entries, list):
            raise ValueError(f"{path}: {kind} must be an array of tables ([[{kind}]])")
        for entry in entries:
            missing = KEYS[kind] - set(entry)
            extra = set(entry) - KEYS[kind]
            label = entry.get("name", "?")
            if missing:
                raise ValueError(f"{path}: {kind} {label}: missing {sorted(missing)}")
            if extra:
                raise ValueError(f"{path}: {kind} {label}: unknown {sorted(extra)}")
            cells.append((kind, dict(entry)))
    names = [entry["name"] for _, entry in cells]
    doubles = sorted({n for n in names if names.count(n) > 1})
    if doubles:
        raise ValueError(f"{path}: cell names used twice: {doubles}")
    return cells


def nm(value, what, name):
    if not isinstance(value, (int, float)) or isinstance(value, bool):
        raise ValueError(f"{name}: {what} = {value!r} is not a number of um")
    return int(round(value * 1000))


def count(value, what, name, least=1):
    if not isinstance(value, int) or isinstance(value, bool) or value < least:
        raise ValueError(f"{name}: {what} = {value!r}, a whole number from {least} is needed")
    return value


# CELL BUILDERS
def build(backend, kind, params):
    return {"row": build_row, "ring": build_ring, "mirror": build_mirror}[kind](backend, params)


def build_row(backend, p):
    name = p["name"]
    units = count(p["units"], "units", name)
    dummies = count(p["dummies"], "dummies", name, 0)
    rows, _ = patterns.parse("A" * units, {"A": units}, dummies)
    nets = {"A": {"d": "D", "g": "G", "s": "S"}}
    inner = mos.row(backend, f"{name}_row", p["device"], nm(p["w"], "w", name),
                    nm(p["l"], "l", name), count(p["fingers"], "fingers", name), rows[0],
                    nets, "B")
    return guarded(backend, name, inner, "B", ["D", "G", "S", "B"])


def build_mirror(backend, p):
    name = p["name"]
    ratio = p["ratio"]
    if (not isinstance(ratio, list) or len(ratio) != 2
            or not all(isinstance(v, int) and v > 0 for v in ratio)):
        raise ValueError(f"{name}: ratio = {ratio!r}, give two unit counts such as [1, 4]")
    units = {"A": ratio[0], "B": ratio[1]}
    text = p["pattern"]
    if text == "interdigitated":
        text = patterns.interdigitated(units)
    dummies = count(p["dummies"], "dummies", name, 0)
    rows, _ = patterns.parse(text, units, dummies)
    if len(rows) != 1:
        raise ValueError(f"{name}: a mirror is one row, the pattern has {len(rows)}")
    dev = tech.device(p["device"])
    rail = "VSS" if dev.polarity == "n" else "VDD"
    nets = {"A": {"d": "IN", "g": "IN", "s": rail}, "B": {"d": "OUT", "g": "IN", "s": rail}}
    inner = mos.row(backend, f"{name}_row", p["device"], nm(p["w"], "w", name),
                    nm(p["l"], "l", name), count(p["fingers"], "fingers", name), rows[0],
                    nets, rail)
    return guarded(backend, name, inner, rail, ["IN", "OUT", rail], source_to_bulk=rail)


def build_ring(backend, p):
    name = p["name"]
    hole = p["hole"]
    if not isinstance(hole, list) or len(hole) != 2:
        raise ValueError(f"{name}: hole = {hole!r}, give [width, height] in um")
    polarity = p["polarity"]
    net = "VSS" if polarity == "n" else "VDD"
    top = Layout(name, backend)
    grid = placement_grid(backend, tech.PLACEMENT_PITCH)
    child = ring(backend, f"{name}_tap", _snap(nm(hole[0], "hole", name)),
                 _snap(nm(hole[1], "hole", name)), polarity, net)
    grow = _snap(rule("nwell_enc_ntap") if polarity == "p" else rule("implant_enc"))
    pitch_x, pitch_y = tech.PLACEMENT_PITCH
    origin = top.place(child, grid, (grow // pitch_x, grow // pitch_y))
    _ring_pin(top, child, origin, net)
    for entry in child.record["rings"]:
        entry = dict(entry)
        for key in ("outer", "hole"):
            bx = entry[key]
            entry[key] = [bx[0] + origin[0], bx[1] + origin[1], bx[2] + origin[0], bx[3] + origin[1]]
        top.record["rings"].append(entry)
    top.ports = [net]
    top.devices = []
    width, height = child.size
    top.bbox = (0, 0, width + 2 * grow, height + 2 * grow)
    return top


def guarded(backend, name, inner, bulk, ports, source_to_bulk=None):
    """The row inside its guard ring, with pins in the top cell.

    The top cell's origin is the lower-left corner of its outermost layer, rounded
    out to the placement grid, so that the LEF and the GDS share coordinates.
    """
    top = Layout(name, backend)
    grid = placement_grid(backend, tech.PLACEMENT_PITCH)
    pitch_x, pitch_y = tech.PLACEMENT_PITCH
    dev = inner.dev
    x0, y0, x1, y1 = inner.bbox
    margin = dev.ring_margin
    rx = (x0 - margin - TAP_WIDTH) // pitch_x * pitch_x
    ry = (y0 - margin - TAP_WIDTH) // pitch_y * pitch_y
    hole_w = _snap(x1 + margin - (rx + TAP_WIDTH))
    hole_h = _snap(y1 + margin - (ry + TAP_WIDTH))
    guard = ring(backend, f"{name}_ring", hole_w, hole_h, dev.polarity, bulk)
    grow = _snap(_outer_grow(dev))
    sx, sy = grow - rx, grow - ry          # row origin in the top cell

    def moved(box):
        return (box[0] + sx, box[1] + sy, box[2] + sx, box[3] + sy)

    top.place(inner, grid, (sx // pitch_x, sy // pitch_y))
    ox, oy = top.place(guard, grid, (grow // pitch_x, grow // pitch_y))
    width, height = guard.size
    li_inset = guard.metal["li1"]
    m1_centre = guard.metal["met1"] + M1_WIDTH // 2

    # DUMMY GATES TO THE RING
    middle = (x0 + x1) // 2 + sx
    for bar in inner.dummy_bars:
        bx0, by0, bx1, by1 = moved(bar)
        if bx1 < middle:
            top.rect("li1", (ox + li_inset, by0, bx0 + rule("li_width"), by1), bulk)
        else:
            top.rect("li1", (bx1 - rule("li_width"), by0, ox + width - li_inset, by1), bulk)

    # SOURCE TRACK TO THE RING
    if source_to_bulk:
        tx0, ty0, tx1, ty1 = moved(inner.tracks[source_to_bulk])
        ty = (ty0 + ty1) // 2
        reach = rule("via") // 2 + rule("m2_enc_via_end")
        half = rule("via") // 2
        for side_x in (ox + m1_centre, ox + width - m1_centre):
            top.rect("met2", (min(side_x - reach, tx0), ty0, max(side_x + reach, tx1), ty1), bulk)
            top.rect("via", (side_x - half, ty - half, side_x + half, ty + half))

    # THICK OXIDE
    if dev.thick_oxide:
        enc = rule("hvi_enc_diff")
        top.rect("hvi", (ox - enc, oy - enc, ox + width + enc, oy + height + enc))

    # PINS
    tracks = {net: moved(box) for net, box in inner.tracks.items()}
    for net in ports:
        if net != bulk:
            top.pin("met2", tracks[net], net)
    _ring_pin(top, guard, (ox, oy), bulk)

    # SIDECAR (top-cell coordinates)
    for key in ("units", "dummies"):
        top.record[key] = []
        for entry in inner.record[key]:
            entry = dict(entry)
            entry["gates"] = [list(moved(g)) for g in entry["gates"]]
            top.record[key].append(entry)
    for entry in guard.record["rings"]:
        entry = dict(entry)
        for key in ("outer", "hole"):
            bx = entry[key]
            entry[key] = [bx[0] + ox, bx[1] + oy, bx[2] + ox, bx[3] + oy]
        top.record["rings"].append(entry)
    for key in ("device", "w_nm", "l_nm", "pitch_nm", "pattern"):
        top.record[key] = inner.record[key]
    top.record["track_grids"] = {layer: dict(grid, origin=[sx, sy])
                                 for layer, grid in inner.record["track_grids"].items()}
    top.record["strips"] = [[x + sx, net] for x, net in inner.record["strips"]]
    top.record["tracks"] = {net: list(box) for net, box in tracks.items()}
    top.ports = ports
    top.devices = inner.devices
    top.bbox = (0, 0, ox + width + grow, oy + height + grow)
    return top


def _outer_grow(dev):
    """How far the outermost layer reaches past the ring's tap."""
    grow = rule("implant_enc")
    if dev.polarity == "p":
        grow = max(grow, rule("nwell_enc_ntap"))
    if dev.thick_oxide:
        grow = max(grow, rule("hvi_enc_diff"))
    return grow


def _ring_pin(top, guard, origin, net):
    ox, oy = origin
    width, _ = guard.size
    inset = guard.metal["met1"]
    top.pin("met1", (ox + inset, oy + inset, ox + width - inset, oy + inset + M1_WIDTH), net)


def _snap(value, pitch=10):
    return -(-value // pitch) * pitch
