import glob
import json
import os
import re
import shutil
import tomllib

import klayout.db as kdb
import pytest

from bigrid import checks
from bigrid.tech import sky130 as tech
from bigrid.tech import units as templates
from bigrid.tech.sky130 import LAYERS, rule

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
LINE = re.compile(r"^[\w.]+: (grid|centroid|dummies|ring|pins): "
                  r"(cannot run, .+|.+, at \(-?\d+\.\d{3}, -?\d+\.\d{3}\))$")


def cases():
    for path in sorted(glob.glob(os.path.join(CASES, "geometry_*.toml"))):
        with open(path, "rb") as handle:
            table = tomllib.load(handle)
        for case in table["case"]:
            merged = dict(table.get("synthetic", {}), **case)
            # a listed miss states what should fail and stays in as a strict xfail, so that it
            # neither fails CI nor passes unnoticed once a check catches it
            marks = [pytest.mark.xfail(strict=True, reason=case["miss"])] if "miss" in case else []
            yield pytest.param(merged, id=f"{os.path.basename(path)[9:-5]}-{case['name']}", marks=marks)


# EDITED COPIES OF BUILT CELLS
class Copy:
    """A built cell's GDS and sidecar copied to a scratch folder, edited there with klayout.db."""

    def __init__(self, folder, name, scratch):
        for path in glob.glob(os.path.join(folder, "gds", "*.json")):
            shutil.copy(path, scratch)
        self.gds = shutil.copy(os.path.join(folder, "gds", f"{name}.gds"), scratch)
        self.sidecar = os.path.join(scratch, f"{name}.json")
        with open(self.sidecar) as handle:
            self.record = json.load(handle)
        self.layout = kdb.Layout()
        self.layout.read(self.gds)
        self.top = self.layout.top_cell()

    def shapes(self, key):
        return self.top.shapes(self.layout.layer(*LAYERS[key]))

    def erase(self, key, keep):
        doomed = [shape for shape in self.shapes(key).each() if not keep(shape.bbox())]
        for shape in doomed:
            self.shapes(key).erase(shape)
        return len(doomed)

    def insert(self, key, box):
        self.shapes(key).insert(kdb.Box(*box))

    def save(self):
        self.layout.write(self.gds)
        with open(self.sidecar, "w") as handle:
            json.dump(self.record, handle)

    def wire_box(self, wire):
        grid = self.record["grids"][wire["grid"]]
        (px, py), (ox, oy) = grid["pitch"], grid["offset"]
        axis = 0 if wire["direction"] == "vertical" else 1
        half, ext = grid["widths"][axis] // 2, grid["extensions"][axis]
        if axis == 0:
            x = ox + wire["track"] * px
            return (x - half, oy + wire["span"][0] * py - ext, x + half, oy + wire["span"][1] * py + ext)
        y = oy + wire["track"] * py
        return (ox + wire["span"][0] * px - ext, y - half, ox + wire["span"][1] * px + ext, y + half)

    def ring(self):
        ring = self.record["rings"][0]
        hole, = ring["holes"]
        return kdb.Box(*ring["outer"]), kdb.Box(*hole)


def licon(x, y):
    half = rule("licon") // 2
    return (x - half, y - half, x + half, y + half)


def centre(box):
    return ((box.left + box.right) // 2, (box.bottom + box.top) // 2)


def shift_instance(copy, case):
    entry = next(e for e in copy.record["instances"] if e.get("role") == case["role"])
    entry["xy"][0] += case["dx"]


def shift_wire(copy, case):
    wire = next(w for w in copy.record["wires"]
                if w["layer"] == case["layer"] and w["direction"] == case["direction"])
    old = copy.wire_box(wire)
    assert copy.erase(case["layer"], lambda b: (b.left, b.bottom, b.right, b.top) != old) == 1
    dx, dy = case.get("dx", 0), case.get("dy", 0)
    copy.insert(case["layer"], (old[0] + dx, old[1] + dy, old[2] + dx, old[3] + dy))


def swap_drains(copy, case):
    """Exchange the drain tracks of the outermost unit of one letter and the farthest of the other."""
    first, second = case["letters"]
    unit_list = copy.record["units"]

    def span(u):
        return min(g[0] for g in u["gates"]), max(g[2] for g in u["gates"])

    low = min(span(u)[0] for u in unit_list)
    high = max(span(u)[1] for u in unit_list)
    outer = min((u for u in unit_list if u["letter"] == first),
                key=lambda u: min(span(u)[0] - low, high - span(u)[1]))
    far = max((u for u in unit_list if u["letter"] == second),
              key=lambda u: abs(sum(span(u)) - sum(span(outer))))

    def drain_vias(u):
        inner = (min(g[2] for g in u["gates"]), max(g[0] for g in u["gates"]))
        return [v for v in copy.record["vias"] if v["net"] == u["d"] and inner[0] < v["xy"][0] < inner[1]]

    moves = [(drain_vias(outer), far), (drain_vias(far), outer)]
    lines = {id(u): drain_vias(u)[0]["xy"][1] for u in (outer, far)}
    for vias, other in moves:
        assert vias
        for via in vias:
            grid = copy.record["grids"][via["grid"]]
            cut, (x0, y0, x1, y1) = templates.STACKS[via["cell"]]().rects[0]
            x, y = via["xy"]
            new = lines[id(other)]
            copy.erase(cut, lambda b: (b.left, b.bottom, b.right, b.top) != (x + x0, y + y0, x + x1, y + y1))
            copy.insert(cut, (x + x0, new + y0, x + x1, new + y1))
            line = via["mn"][1] + (new - y) // grid["pitch"][1]
            strap = next(w for w in copy.record["wires"] if w["grid"] == via["grid"] and w["net"] == via["net"]
                         and w["direction"] == "vertical" and w["track"] == via["mn"][0])
            old = copy.wire_box(strap)
            copy.erase(strap["layer"], lambda b: (b.left, b.bottom, b.right, b.top) != old)
            strap["span"] = [min(strap["span"][0], line), max(strap["span"][1], line)]
            strap["net"] = other["d"]
            copy.insert(strap["layer"], copy.wire_box(strap))
            via.update({"xy": [x, new], "mn": [via["mn"][0], line], "net": other["d"]})


def delete_dummy(copy, case):
    ends = [d for d in copy.record["dummies"] if d["end"] == case["end"]]
    pick = min if case["end"] == "left" else max
    dummy = pick(ends, key=lambda d: d["gates"][0][0])
    gates = [kdb.Box(*g) for g in dummy["gates"]]
    assert copy.erase("poly", lambda b: not any(g.overlaps(b) for g in gates)) >= len(gates)


SIDES = {   # centre line across the side, corner point it starts from, axis along the side
    "bottom": lambda o, h: ((o.bottom + h.bottom) // 2, (o.left + h.left) // 2, 0),
    "left": lambda o, h: ((o.left + h.left) // 2, (o.bottom + h.bottom) // 2, 1),
}


def licon_gap(copy, case):
    outer, hole = copy.ring()
    across, start, axis = SIDES[case["side"]](outer, hole)
    if axis == 0:
        copy.erase("licon", lambda b: not (outer.bottom < centre(b)[1] < hole.bottom
                                           and hole.left < centre(b)[0] < hole.right))
        for offset in case["at"]:
            copy.insert("licon", licon(start + offset, across))
    else:
        copy.erase("licon", lambda b: not (outer.left < centre(b)[0] < hole.left
                                           and hole.bottom < centre(b)[1] < hole.top))
        for offset in case["at"]:
            copy.insert("licon", licon(across, start + offset))


def licon_corner(copy, case):
    outer, hole = copy.ring()
    x, y = (outer.left + hole.left) // 2, (outer.bottom + hole.bottom) // 2
    reach = max(case["along"], case["up"]) + 5
    copy.erase("licon", lambda b: not (centre(b)[0] <= x + reach and centre(b)[1] <= y + reach))
    copy.insert("licon", licon(x + case["along"], y))
    copy.insert("licon", licon(x, y + case["up"]))


def cut_tap(copy, case):
    outer, hole = copy.ring()
    middle = (hole.bottom + hole.top) // 2
    assert case["side"] == "left"
    gap = kdb.Box(outer.left, middle - case["length"] // 2, hole.left, middle + case["length"] // 2)
    tap = kdb.Region(copy.shapes("tap")) - kdb.Region(gap)
    copy.shapes("tap").clear()
    copy.shapes("tap").insert(tap)


def tap_bar(copy, case):
    outer, hole = copy.ring()
    middle, half = (hole.left + hole.right) // 2, copy.record["rings"][0]["tap_width"] // 2
    copy.insert("tap", (middle - half, hole.bottom, middle + half, hole.top))


def tap_row(copy):
    ring = copy.record["rings"][0]
    (x0, y0, x1, y1), = ring["tap_rows"]
    return kdb.Box(x0, y0, x1, y1), ring["tap_width"]


def cut_tap_row_tie(copy, case):
    """Cut the tap row's li1 and met1 where it meets the ring's sides, at one end or both."""
    row, width = tap_row(copy)
    slots = [kdb.Box(row.left + width, row.bottom, row.left + width + 110, row.top),
             kdb.Box(row.right - width - 110, row.bottom, row.right - width, row.top)][:case["ends"]]
    for key in ("li1", "met1"):
        cut = [shape for shape in copy.shapes(key).each() if any(shape.bbox().overlaps(s) for s in slots)]
        for shape in cut:
            kept = kdb.Region(shape.bbox()) - kdb.Region(slots)
            copy.shapes(key).erase(shape)
            copy.shapes(key).insert(kept)


def delete_tap_row(copy, case):
    row, width = tap_row(copy)
    kept = kdb.Region(copy.shapes("tap")) - kdb.Region(row.enlarged(-width, 0))
    copy.shapes("tap").clear()
    copy.shapes("tap").insert(kept)


def tap_row_licon_gap(copy, case):
    """Contacts along the tap row: one where it meets the left side, then at the offsets given."""
    row, width = tap_row(copy)
    start, across = row.left + width // 2, (row.bottom + row.top) // 2
    copy.erase("licon", lambda b: not (row.bottom < centre(b)[1] < row.top
                                       and centre(b)[0] <= start + case["at"][-1]))
    for offset in [0] + case["at"]:
        copy.insert("licon", licon(start + offset, across))


def delete_layer(copy, case):
    copy.shapes(case["layer"]).clear()


def delete_ring_vias(copy, case):
    net = copy.record["rings"][0]["net"]
    places = sorted({tuple(v["xy"]) for v in copy.record["vias"] if v["net"] == net})
    assert len(places) >= case["count"]
    for x, y in places[:case["count"]]:
        assert copy.erase("via", lambda b: centre(b) != (x, y)) == 1
    copy.record["vias"] = [v for v in copy.record["vias"] if tuple(v["xy"]) not in places[:case["count"]]]


def untie_dummy(copy, case):
    """The contacts that tie a break dummy's gate bar to its own strips are deleted."""
    ring = copy.record["rings"][0]["net"]
    dummy = next(d for d in copy.record["dummies"] if d["end"] == "break" and d["g"] == d["d"] != ring)
    (x0, y0, x1, y1), = dummy["gates"]
    half = copy.record["pitch_nm"] // 2
    if dummy["gate_side"] == "top":
        on_bar = lambda b: b.bottom >= y1 and b.top <= y1 + 1000
    else:
        on_bar = lambda b: b.top <= y0 and b.bottom >= y0 - 1000
    assert copy.erase("mcon", lambda b: not (x0 - half <= b.left and b.right <= x1 + half and on_bar(b))) == 2


def edit_grid_record(copy, case):
    copy.record["grids"][case["grid"]][case["key"]][case["index"]] += case["delta"]


def set_grid_record(copy, case):
    """A grid's recorded key set to the case's value, or taken out when it gives none."""
    recorded = copy.record["grids"][case["grid"]]
    if "value" in case:
        recorded[case["key"]] = case["value"]
    else:
        del recorded[case["key"]]


def rename_grids(copy, case):
    """The row grids renamed, and their offset changed, everywhere in the sidecar."""
    renamed = {}
    for name, recorded in copy.record["grids"].items():
        if name.endswith(case["old"]):
            name = name[:-len(case["old"])] + case["new"]
            recorded["offset"][0] = case["offset"]
        renamed[name] = recorded
    assert len(renamed) == len(copy.record["grids"]) and renamed.keys() != copy.record["grids"].keys()
    copy.record["grids"] = renamed
    for key in ("instances", "wires", "vias"):
        for entry in copy.record[key]:
            if entry.get("grid", "").endswith(case["old"]):
                entry["grid"] = entry["grid"][:-len(case["old"])] + case["new"]


def drop_key(copy, case):
    del copy.record[case["key"]]


def pin_of(copy, case):
    """The pin shape and the label of the case's net, on the case's metal (met2 unless it says)."""
    key = case.get("layer", "met2")
    label = next(shape for shape in copy.shapes(f"{key}.label").each()
                 if shape.is_text() and shape.text.string == case["net"])
    pin = next(shape for shape in copy.shapes(f"{key}.pin").each()
               if shape.bbox().contains(label.text.position()))
    return key, pin, label


def move_pin(copy, case):
    key, pin, label = pin_of(copy, case)
    box, text = pin.bbox().moved(case["dx"], case["dy"]), label.text.moved(case["dx"], case["dy"])
    copy.shapes(f"{key}.pin").erase(pin)
    copy.shapes(f"{key}.label").erase(label)
    copy.shapes(f"{key}.pin").insert(box)
    copy.shapes(f"{key}.label").insert(text)


def stretch_pin(copy, case):
    """The pin's right edge put PAST nm beyond the end of the metal under it."""
    key, pin, _ = pin_of(copy, case)
    box = pin.bbox()
    band = kdb.Region(kdb.Box(box.left, box.bottom, copy.top.bbox().right, box.top))
    line = (kdb.Region(copy.top.begin_shapes_rec(copy.layout.layer(*LAYERS[key]))).merged() & band).merged()
    end = next(piece for piece in line.each() if piece.bbox().contains(box.center())).bbox().right
    copy.shapes(f"{key}.pin").erase(pin)
    copy.shapes(f"{key}.pin").insert(kdb.Box(box.left, box.bottom, end + case["past"], box.top))


def delete_pin(copy, case):
    key, pin, _ = pin_of(copy, case)
    copy.shapes(f"{key}.pin").erase(pin)


def delete_label(copy, case):
    key, _, label = pin_of(copy, case)
    copy.shapes(f"{key}.label").erase(label)


def flatten_pin(copy, case):
    """The pin narrowed to no width at its label."""
    key, pin, label = pin_of(copy, case)
    box, x = pin.bbox(), label.text.position().x
    copy.shapes(f"{key}.pin").erase(pin)
    copy.shapes(f"{key}.pin").insert(kdb.Box(x, box.bottom, x, box.top))


EDITS = {f.__name__: f for f in (shift_instance, shift_wire, swap_drains, delete_dummy, licon_gap,
                                 licon_corner, cut_tap, tap_bar, cut_tap_row_tie, delete_tap_row,
                                 tap_row_licon_gap, delete_layer, delete_ring_vias, edit_grid_record,
                                 set_grid_record, rename_grids, drop_key, untie_dummy, move_pin, stretch_pin,
                                 delete_pin, delete_label, flatten_pin)}


def prepare(built, scratch, case):
    """The GDS path of the case's edited cell."""
    if case["edit"] == "synthetic":
        return synthetic(scratch, case)
    folder, names = built["laygo2"]
    assert case["cell"] in names
    copy = Copy(folder, case["cell"], scratch)
    if case["edit"] in EDITS:
        EDITS[case["edit"]](copy, case)
        copy.save()
    elif case["edit"] == "remove_gds":
        os.remove(copy.gds)
    elif case["edit"] == "garble_gds":
        with open(copy.gds, "wb") as handle:
            handle.write(b"this is not a GDS stream\n")
    elif case["edit"] == "remove_sidecar":
        os.remove(copy.sidecar)
    elif case["edit"] == "garble_sidecar":
        with open(copy.sidecar) as handle:
            text = handle.read()
        with open(copy.sidecar, "w") as handle:
            handle.write(text[:len(text) // 2])
    elif case["edit"] == "remove_child_sidecar":
        os.remove(os.path.join(scratch, f"{case['child']}.json"))
    else:
        raise KeyError(case["edit"])
    return copy.gds


def synthetic(scratch, case):
    """One-finger units, each on its own diffusion with its nets labelled on li1."""
    name = f"synthetic_{case['name']}"
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)

    def draw(key, box):
        top.shapes(layout.layer(*LAYERS[key])).insert(kdb.Box(*box))

    def label(text, box):
        x, y = (box[0] + box[2]) // 2, (box[1] + box[3]) // 2
        top.shapes(layout.layer(*LAYERS["li1.label"])).insert(kdb.Text(text, x, y))

    half_l, half_w = case["l_nm"] // 2, case["w_nm"] // 2
    heights = sorted({y for _, _, y in case["units"]}, reverse=True)
    rows = [sorted((x, letter) for letter, x, y in case["units"] if y == height) for height in heights]
    pattern = case.get("pattern", "/".join("".join(letter for _, letter in row) for row in rows))
    # the rows from the top: drains down in the upper half, up in the lower, unless the case says
    facing = case.get("drains_up", [len(heights) - 1 - k < len(heights) / 2 for k in range(len(heights))])
    entries = []
    for position, (letter, x, y) in enumerate(case["units"]):
        up = facing[heights.index(y)]
        for key, x0, x1, goes_up in (("d", x + 130, x + 300, up), ("s", x - 300, x - 130, not up)):
            draw("mcon", (x0, y - 85, x1, y + 85))
            draw("met1", (x0, y - 115, x1, y + 600) if goes_up else (x0, y - 600, x1, y + 115))
        draw("diff", (x - half_l - 320, y - half_w, x + half_l + 320, y + half_w))
        draw("poly", (x - half_l, y - half_w - 130, x + half_l, y + half_w + 300))
        pad = (x - 150, y + half_w + 300, x + 150, y + half_w + 600)
        draw("poly", pad)
        nets = {"g": f"G{letter}", "s": "S", "d": f"D{letter}"}
        for key, box in (("g", licon(x, y + half_w + 450)), ("s", (x - 300, y - 85, x - 130, y + 85)),
                         ("d", (x + 130, y - 85, x + 300, y + 85))):
            draw("licon", box)
            draw("li1", box)
            label(nets[key], box)
        entries.append(dict(nets, letter=letter, position=position, fingers=1, instance=f"U{position}{letter}",
                            gates=[[x - half_l, y - half_w, x + half_l, y + half_w]], b="VSS"))
    gds = os.path.join(scratch, f"{name}.gds")
    layout.write(gds)
    pitch = tech.finger_pitch(tech.device(case["device"]), case["l_nm"])
    record = {"cell": name, "kind": "row", "backend": "klayout", "device": case["device"],
              "l_nm": case["l_nm"], "w_nm": case["w_nm"], "pitch_nm": pitch, "units": entries, "pattern": pattern,
              "dummies": [], "rings": [], "grids": {}, "instances": [], "wires": [], "vias": []}
    with open(os.path.join(scratch, f"{name}.json"), "w") as handle:
        json.dump(record, handle)
    return gds


# TESTS
@pytest.mark.parametrize("backend", ["laygo2", "klayout"])
def test_every_built_cell_passes(built, backend):
    folder, names = built[backend]
    assert names
    failures = []
    for name in names:
        failures += checks.run(os.path.join(folder, "gds", f"{name}.gds"))
    assert failures == []


@pytest.mark.parametrize("case", list(cases()))
def test_case(built, tmp_path, case):
    gds = prepare(built, str(tmp_path), case)
    failures = checks.run(gds, checks=case.get("checks"))
    shown = "\n".join(failures)
    for line in failures:
        assert LINE.match(line), line
    assert {line.split(": ")[1] for line in failures} == set(case["fails"]), shown
    for text in case.get("says", []):
        assert any(text in line for line in failures), f"{text!r} not in\n{shown}"


def test_command_summary_and_status(built, tmp_path):
    folder, names = built["laygo2"]
    lines = []
    clean = [os.path.join(folder, "gds", f"{name}.gds") for name in names[:2]]
    assert checks.main(clean, out=lines.append) == 0
    assert lines == ["bigrid check: 2 cells, 0 failures"]
    lines.clear()
    assert checks.main(clean + [str(tmp_path / "absent.gds")], out=lines.append) == 1
    count = len(checks.CHECKS)
    assert len(lines) == count + 1 and lines[-1] == f"bigrid check: 3 cells, {count} failures in absent"
    lines.clear()
    assert checks.main([], out=lines.append) == 1
