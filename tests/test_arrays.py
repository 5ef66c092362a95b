import pytest

from bigrid import cells
from bigrid.backend import own_backend
from bigrid.prims import pattern
from bigrid.tech import sky130 as tech

from conftest import PARAMS

BACKEND = own_backend()


def array_params(**changes):
    params = {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.15, "fingers": 2,
              "units": {"A": 2, "B": 2}, "gates": "separate", "pattern": "common_centroid",
              "dummies": 1}
    params.update(changes)
    return params


def pair_params(**changes):
    params = {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 2,
              "pair": 2, "tail": 4, "pattern": "common_centroid", "dummies": 1}
    params.update(changes)
    return params


# PATTERNS
@pytest.mark.parametrize("units, expected", [
    ({"A": 2, "B": 2}, "AB/BA"),
    ({"A": 4, "B": 4}, "ABBA/BAAB"),
    ({"A": 1, "B": 4}, "BBABB"),
    ({"A": 1, "B": 8}, "BBBBABBBB"),
    ({"A": 2, "B": 6}, "BABB/BBAB"),
    ({"A": 3, "B": 2}, "ABABA"),
    ({"A": 2, "B": 2, "C": 4}, None),
])
def test_common_centroid_puts_every_device_on_the_centre(units, expected):
    text = pattern.common_centroid(units)
    if expected:
        assert text == expected
    rows, counts = pattern.parse(text, units)
    assert counts == units
    for dx, dy in pattern.centroid_offsets(rows, 4).values():
        assert (dx, dy) == (0, 0)


@pytest.mark.parametrize("units", [{"A": 1, "B": 3}, {"A": 1, "B": 1}, {"A": 3, "B": 5, "C": 2}])
def test_count_that_no_common_centroid_holds(units):
    with pytest.raises(ValueError, match="no common-centroid pattern holds more than one odd count"):
        pattern.common_centroid(units)


@pytest.mark.parametrize("changes, message", [
    ({"pattern": "DABQD"}, "unknown letter 'Q'"),
    ({"pattern": "DAbBD"}, "unknown letter 'b'"),
    ({"pattern": "DABD/DBAAD"}, "rows of unequal length 4, 5"),
    ({"units": {"A": 1, "B": 3}}, "no common-centroid pattern holds"),
    ({"units": {}}, "one or more devices"),
    ({"units": {"A": 2, "D": 2}}, "other than D"),
    ({"gates": "both"}, "use common or separate"),
    ({"pattern": "DABD/ABBA/DBAD", "units": {"A": 4, "B": 4}}, "0 dummies on the left and 0 on the right"),
    ({"units": {"A": 2, "B": 2, "C": 4}}, "3 devices with separate gates; .* write the pattern"),
    ({"units": {"A": 2, "B": 2, "C": 2}, "pattern": "DABCCBAD"}, "at most two"),
    ({"pattern": "DAABBD/DAABBD", "units": {"A": 4, "B": 4}}, "device A .* 2 finger pitches in x"),
    ({"pattern": "DABD/DABD", "fingers": 4}, "device A .* 2 finger pitches in x"),
    ({"pattern": "DABD/DABD"}, None),
    ({"pattern": "DBBAAD/DAABBD", "units": {"A": 4, "B": 4}}, None),
    ({"pattern": "DAABBD/DBBAAD", "units": {"A": 4, "B": 4}, "fingers": 1}, None),
])
def test_bad_array(changes, message):
    params = array_params(**changes)
    if message is None:
        cells.build_array(BACKEND, params)
        return
    with pytest.raises(ValueError, match=message):
        cells.build_array(BACKEND, params)


@pytest.mark.parametrize("changes, message", [
    ({"tail": 6}, "its tail takes 4 units"),
    ({"tail": 5}, "its tail takes 4 units"),
    ({"fingers": 1}, None),
    ({"fingers": 1, "pair": 4, "tail": 8}, None),
    ({"pattern": "interdigitated"}, "take common_centroid or a written pattern"),
    ({"pair": 3, "tail": 6}, "no common-centroid pattern holds"),
    ({"pattern": "DTTD/DABD/DBAD/DTTD", "tail": 4}, None),
    ({"pattern": "DTTD/DAAD/DBBD/DTTD", "tail": 4}, "device A .* rows in y"),
])
def test_bad_diffpair(changes, message):
    params = pair_params(**changes)
    if message is None:
        cells.build_diffpair(BACKEND, params)
        return
    with pytest.raises(ValueError, match=message):
        cells.build_diffpair(BACKEND, params)


# DEVICES AND DUMMIES
def _fingers(cell, prefix):
    return [d for d in cell.devices if d["name"].startswith(prefix)]


def test_diffpair_devices_and_dummies():
    cell = cells.build_diffpair(BACKEND, pair_params(pair=4, tail=8))
    assert cell.record["pattern"] == "DTTTTD/DABBAD/DBAABD/DTTTTD"
    assert cell.ports == ["INP", "INN", "OUTP", "OUTN", "VB", "VSS"]
    a, b, t = _fingers(cell, "MA"), _fingers(cell, "MB"), _fingers(cell, "MT")
    assert (len(a), len(b), len(t)) == (8, 8, 16)
    assert {(d["d"], d["g"], d["s"]) for d in a} == {("OUTN", "INP", "TAIL")}
    assert {(d["d"], d["g"], d["s"]) for d in b} == {("OUTP", "INN", "TAIL")}
    assert {(d["d"], d["g"], d["s"]) for d in t} == {("TAIL", "VB", "VSS")}

    # end dummies are off and shorted, on the outer unit's outer net
    dummies = _fingers(cell, "MD")
    assert len(dummies) == 16
    assert all(d["g"] == "VSS" and d["d"] == d["s"] for d in dummies)
    assert {d["d"] for d in dummies} == {"TAIL", "VSS"}
    for entry in cell.record["dummies"]:
        row = cell.record["pattern"].split("/")[entry["row"]]
        expected = "VSS" if row.strip("D")[0] == "T" else "TAIL"
        assert (entry["d"], entry["s"], entry["g"]) == (expected, expected, "VSS")


def test_pmos_diffpair_on_vdd():
    cell = cells.build_diffpair(BACKEND, pair_params(device="pfet_01v8"))
    assert cell.ports[-1] == "VDD"
    assert {d["b"] for d in cell.devices} == {"VDD"}
    assert {d["s"] for d in _fingers(cell, "MT")} == {"VDD"}


def test_two_gate_nets_take_opposite_bars_and_dummies_face_away():
    cell = cells.build_array(BACKEND, array_params(units={"A": 4, "B": 4}))
    sides = {}
    for unit in cell.record["units"]:
        sides.setdefault((unit["row"], unit["g"]), set()).add(unit["gate_side"])
    assert all(len(found) == 1 for found in sides.values())
    for row in (0, 1):
        assert sides[(row, "GA")] != sides[(row, "GB")]
    for dummy in cell.record["dummies"]:
        neighbours = [u for u in cell.record["units"] if u["row"] == dummy["row"]
                      and abs(u["position"] - dummy["position"]) == 1]
        assert neighbours and all(u["gate_side"] != dummy["gate_side"] for u in neighbours)


def test_pmos_mirror_ratio_in_units():
    cell = cells.build_mirror(BACKEND, {"name": "case", "device": "pfet_01v8", "w": 2.0, "l": 1.0,
                                        "fingers": 2, "ratio": [1, 8], "pattern": "interdigitated",
                                        "dummies": 1})
    assert cell.ports == ["IN", "OUT", "VDD"]
    assert len(_fingers(cell, "MB")) == 8 * len(_fingers(cell, "MA"))
    assert {(d["s"], d["b"]) for d in cell.devices if not d["dummy"]} == {("VDD", "VDD")}


# THE SHIPPED CELLS
def test_every_primitive_at_two_sizes_or_more():
    entries = cells.read_params(PARAMS)
    for kind in ("row", "mirror", "array", "diffpair", "ring"):
        found = [entry for each, entry in entries if each == kind]
        sizes = {(e.get("device"), e.get("w"), e.get("l"), str(e.get("hole"))) for e in found}
        assert len(sizes) >= 2, kind
    devices = {entry["device"] for kind, entry in entries if "device" in entry}
    assert devices == set(tech.DEVICES)


def test_mirrors_of_both_polarities_at_every_ratio():
    ratios = {}
    for kind, entry in cells.read_params(PARAMS):
        if kind == "mirror":
            polarity = tech.device(entry["device"]).polarity
            a, b = entry["ratio"]
            ratios.setdefault(polarity, set()).add(b // a)
    assert ratios == {"n": {1, 2, 4, 8}, "p": {1, 4, 8}}


def test_arrays_in_one_and_two_dimensions():
    shapes = set()
    for kind, entry in cells.read_params(PARAMS):
        if kind in ("array", "diffpair", "mirror"):
            cell = cells.build(BACKEND, kind, entry)
            shapes.add((kind, cell.record["rows"] > 1))
    assert {("array", False), ("array", True), ("diffpair", True), ("mirror", True)} <= shapes


def test_rows_sit_one_pitch_apart_whatever_their_tracks():
    # the middle row has three more nets than the outer ones, so its tracks alone would space
    # the rows unequally and leave B, C and E below the centre
    cell = cells.build_array(BACKEND, array_params(
        units={"A": 12, "B": 2, "C": 2, "E": 2}, gates="common",
        pattern="DAAAAAAD/DBCEECBD/DAAAAAAD"))
    centres = {}
    for unit in cell.record["units"] + cell.record["dummies"]:
        y0, y1 = unit["gates"][0][1], unit["gates"][0][3]
        centres.setdefault(unit["row"], set()).add(y0 + y1)
    assert all(len(found) == 1 for found in centres.values())
    top, middle, bottom = (centres[row].pop() for row in (0, 1, 2))
    assert top - middle == middle - bottom > 0


def test_two_row_mirror_at_least_length_keeps_its_top_vias_on_a_strap():
    cell = cells.build_mirror(BACKEND, {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.15,
                                        "fingers": 2, "ratio": [2, 2], "pattern": "common_centroid",
                                        "dummies": 1})
    top = max(wire["track"] for wire in cell.record["wires"]
               if wire["layer"] == "met2" and wire["net"] == "VSS")
    vias = [via for via in cell.record["vias"] if via["mn"][1] == top]
    straps = [wire for wire in cell.record["wires"] if wire["layer"] == "met2" and wire["track"] == top]
    assert len(vias) >= 4 and len(straps) == 1
    columns = sorted(via["mn"][0] for via in vias)
    assert straps[0]["net"] == "VSS" and min(straps[0]["span"]) <= columns[0] <= columns[-1] <= max(straps[0]["span"])
