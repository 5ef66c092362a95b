import json
import os

import pytest

from bigrid import cells
from bigrid.backend import own_backend
from bigrid.prims import array, pattern

from conftest import PARAMS, drawn

BACKEND = own_backend()

# the cells that bigrid_tia's devices and the two refusals of narrow arrays asked for
NEW_CELLS = [
    "array_id_a1b4_pfet_01v8_lvt_w1_l0p35_nf1_bulk_s",
    "array_id_a1b16_pfet_01v8_w5_l0p5_nf3_bulk_s",
    "array_stack_nfet_01v8_w0p5_l20_ib",
    "array_stack_nfet_01v8_w0p5_l20_gb",
    "mirror_n_1to2_nf1",
    "mirror_n_1to4_nf3",
    "diffpair_nfet_01v8_w1_l0p5_pair6_nf1",
    "diffpair_nfet_01v8_w1_l0p5_pair2_nf1",
    "array_cc_nfet_01v8_w1_l0p15_nf1",
]


def entry(name):
    return next((kind, dict(params)) for kind, params in cells.read_params(PARAMS) if params["name"] == name)


def offsets(record):
    """Each device's gate centroid from the centre of all its units' gates, in finger pitches (x)
    and nm (y), from the sidecar."""
    boxes = [(unit["letter"], box) for unit in record["units"] for box in unit["gates"]]
    left = min(box[0] for _, box in boxes)
    right = max(box[2] for _, box in boxes)
    bottom = min(box[1] for _, box in boxes)
    top = max(box[3] for _, box in boxes)
    found = {}
    for letter, box in boxes:
        found.setdefault(letter, []).append(((box[0] + box[2]) / 2, (box[1] + box[3]) / 2))
    return {letter: ((sum(x for x, _ in points) / len(points) - (left + right) / 2) / record["pitch_nm"],
                     sum(y for _, y in points) / len(points) - (bottom + top) / 2)
            for letter, points in found.items()}


def test_the_new_cells_are_listed_for_signoff():
    with open(os.path.join(os.path.dirname(PARAMS), "..", "signoff", "prims.toml")) as handle:
        text = handle.read()
    assert all(f'"{name}"' in text for name in NEW_CELLS)


@pytest.mark.parametrize("name", NEW_CELLS)
def test_every_centroid_within_one_pitch(built, name):
    folder, names = built["laygo2"]
    assert name in names
    with open(os.path.join(folder, "gds", f"{name}.json")) as handle:
        record = json.load(handle)
    for letter, (dx, dy) in offsets(record).items():
        assert abs(dx) <= 1 and dy == 0, (letter, dx, dy)


# LONE UNITS AT ODD FINGER COUNTS
@pytest.mark.parametrize("name", ["array_id_a1b4_pfet_01v8_lvt_w1_l0p35_nf1_bulk_s",
                                  "array_id_a1b16_pfet_01v8_w5_l0p5_nf3_bulk_s",
                                  "mirror_n_1to2_nf1", "mirror_n_1to4_nf3"])
def test_a_lone_unit_sits_within_a_quarter_pitch(name):
    kind, params = entry(name)
    cell = cells.build(BACKEND, kind, params)
    dx, _ = offsets(cell.record)["A"]
    assert abs(dx) <= 0.25
    # a break each side of the lone unit
    assert len(cell.record["breaks"]) == 2


def test_a_dummy_beside_a_second_gate_drain_ties_its_gate_to_it():
    # B's bar lies on the source side, so the dummy beside B's drain has its bar on the drain
    # side, which its strips cross: it takes a contact there and sits at V_GS = 0 on DB
    kind, params = entry("array_id_a1b4_pfet_01v8_lvt_w1_l0p35_nf1_bulk_s")
    cell = cells.build(BACKEND, kind, params)
    beside = [d for d in cell.record["dummies"] if d["end"] == "break"]
    assert sorted((d["g"], d["s"], d["d"]) for d in beside) == [
        ("DB", "DB", "DB"), ("S", "DA", "DA"), ("S", "S", "S"), ("S", "S", "S")]
    tied = [d for d in cell.devices if d["dummy"] and d["g"] == "DB"]
    assert len(tied) == 1 and tied[0]["d"] == tied[0]["s"] == "DB"


def test_a_break_beside_a_second_gate_drain_draws(tmp_path):
    # ABAB at one finger breaks beside B's drain however its units are turned
    params = {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 1,
              "units": {"A": 2, "B": 2}, "gates": "separate", "pattern": "ABAB", "dummies": 1}
    cell, failures = drawn(tmp_path, "array", params)
    assert failures == [] and len(cell.record["breaks"]) == 1
    assert any(d["g"] == d["d"] == "DB" for d in cell.record["dummies"] if d["end"] == "break")


@pytest.mark.parametrize("units, text", [({"A": 1, "B": 4}, "interdigitated"), ({"A": 4, "B": 4}, "DABABD/DBABAD")])
def test_every_dummy_finger_of_the_netlist_matches_the_sidecar(units, text):
    # three fingers a dummy, so a dummy's later fingers are counted past the piece's own index
    params = {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 3, "units": units,
              "gates": "separate", "pattern": text, "dummies": 1}
    cell = cells.build_array(BACKEND, params)
    recorded = [(d["g"], d["s"], d["d"]) for d in cell.record["dummies"] for _ in range(d["fingers"])]
    listed = [(d["g"], d["s"], d["d"]) for d in cell.devices if d["dummy"]]
    assert listed == recorded
    assert any(g == s != "B" for g, s, _ in recorded)


def test_a_gate_on_the_bulk_is_kept_where_the_centroid_allows():
    # every mirror dummy's strips beside a break are IN, OUT or the rail, and its gate stays on the rail
    kind, params = entry("mirror_n_1to4_nf3")
    cell = cells.build(BACKEND, kind, params)
    assert {d["g"] for d in cell.record["dummies"]} == {"VSS"}


def test_one_unit_each_at_three_fingers_is_refused():
    params = {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 3,
              "units": {"A": 1, "B": 1}, "gates": "separate", "pattern": "interdigitated", "dummies": 1}
    with pytest.raises(ValueError, match="case: device A of DABD with 3 fingers a unit has its centroid "
                                         "1.5 finger pitches in x off the array centre"):
        cells.build_array(BACKEND, params)


# SOURCE ON BULK
def test_source_on_bulk_puts_ring_and_dummies_on_s(tmp_path):
    kind, params = entry("array_id_a1b4_pfet_01v8_lvt_w1_l0p35_nf1_bulk_s")
    params["name"] = "case"
    cell, failures = drawn(tmp_path, kind, params)
    assert failures == []
    assert cell.ports == ["DA", "DB", "GA", "GB", "S"]
    assert cell.record["rings"][0]["net"] == "S"
    assert {d["b"] for d in cell.devices} == {"S"}
    assert {d["g"] for d in cell.record["dummies"] if d["end"] != "break"} == {"S"}


def test_without_source_on_bulk_the_dummy_beside_the_source_is_tied_to_s(tmp_path):
    kind, params = entry("array_id_a1b4_pfet_01v8_lvt_w1_l0p35_nf1_bulk_s")
    del params["bulk"]
    params["name"] = "case"
    cell, failures = drawn(tmp_path, kind, params)
    assert failures == []
    assert cell.ports == ["DA", "DB", "GA", "GB", "S", "B"]
    assert abs(offsets(cell.record)["A"][0]) <= 0.25
    # beside A's source the dummy's strips cross its bar, and with S not the bulk its gate is on S
    place = next(unit["position"] for unit in cell.record["units"] if unit["letter"] == "A")
    beside_a = [(d["g"], d["s"]) for d in cell.record["dummies"] if d.get("beside") == place]
    assert sorted(beside_a) == [("B", "DA"), ("S", "S")]


@pytest.mark.parametrize("bulk, message", [("", "bulk = '' is not a net name"),
                                           ("S D", "is not a net name"), (3, "is not a net name")])
def test_a_garbled_bulk_is_refused(bulk, message):
    kind, params = entry("array_id_a1b4_pfet_01v8_lvt_w1_l0p35_nf1_bulk_s")
    params["bulk"] = bulk
    with pytest.raises(ValueError, match=message):
        cells.build_array(BACKEND, params)


@pytest.mark.parametrize("bulk, where", [("GA", "gate of A"), ("DB", "drain of B")])
def test_a_bulk_on_a_gate_or_a_drain_is_refused(bulk, where):
    kind, params = entry("array_id_a1b4_pfet_01v8_lvt_w1_l0p35_nf1_bulk_s")
    params["bulk"] = bulk
    with pytest.raises(ValueError, match=f"bulk {bulk} is the {where}; the bulk takes the end dummies' gates"):
        cells.build_array(BACKEND, params)


# SERIES STACKS
def test_a_stack_joins_its_middle_net_on_two_devices_only():
    kind, params = entry("array_stack_nfet_01v8_w0p5_l20_ib")
    cell = cells.build(BACKEND, kind, params)
    on_middle = [(d["name"], key) for d in cell.devices for key in ("d", "g", "s", "b") if d[key] == "NB1"]
    assert on_middle == [("MA0", "s"), ("MB0", "d")]
    assert [(d["d"], d["g"], d["s"]) for d in cell.devices if not d["dummy"]] == [
        ("IB", "IB", "NB1"), ("NB1", "IB", "VSS")]
    # one shared strip, no break
    assert cell.record["breaks"] == []
    assert cell.ports == ["IB", "NB1", "VSS"]


def test_a_stack_draws_clean(tmp_path):
    kind, params = entry("array_stack_nfet_01v8_w0p5_l20_gb")
    _, failures = drawn(tmp_path, kind, dict(params, name="case"))
    assert failures == []


@pytest.mark.parametrize("nets, message", [
    ({"A": {"d": "IB", "s": "NB1"}, "B": {"d": "NB1", "s": "VSS"}, "C": {"d": "X", "s": "NB1"}},
     "net NB1 is the middle of a series stack .* joins s of A, d of B, s of C"),
    ({"A": {"d": "IB", "s": "NB1"}, "B": {"d": "NB1", "s": "VSS"}, "C": {"d": "NB1", "s": "VSS"}},
     "net NB1 is the middle of a series stack .* joins s of A, d of B, d of C"),
    ({"A": {"d": "IB", "s": "VSS"}, "B": {"d": "VSS", "s": "X"}}, "bulk VSS is the drain of B"),
    ({"A": {"d": "X", "s": "X"}, "B": {"d": "Y", "s": "VSS"}}, "device A has its drain and its source on X"),
])
def test_a_stack_whose_middle_net_is_shared_is_refused(nets, message):
    units = {letter: 1 for letter in nets}
    params = {"name": "case", "device": "nfet_01v8", "w": 0.5, "l": 1.0, "fingers": 1, "units": units,
              "gates": "common", "pattern": "".join(sorted(units)), "dummies": 1, "nets": nets,
              "bulk": "VSS"}
    with pytest.raises(ValueError, match=message):
        cells.build_array(BACKEND, params)


@pytest.mark.parametrize("nets, message", [
    ({"C": {"s": "X"}}, "give a table for each device .* among A, B"),
    ({"A": {"q": "X"}}, "give one or more of d, g and s"),
    ({"A": {}}, "give one or more of d, g and s"),
    ({"A": {"s": "N-1"}}, "net s of A = 'N-1' is not a net name"),
    ("A", "give a table for each device"),
])
def test_garbled_nets_are_refused(nets, message):
    params = {"name": "case", "device": "nfet_01v8", "w": 0.5, "l": 1.0, "fingers": 1,
              "units": {"A": 1, "B": 1}, "gates": "common", "pattern": "AB", "dummies": 1, "nets": nets}
    with pytest.raises(ValueError, match=message):
        cells.build_array(BACKEND, params)


def stack(fingers, gates):
    return {"name": "case", "device": "nfet_01v8", "w": 0.5, "l": 1.0, "fingers": fingers,
            "units": {"A": 1, "B": 1}, "gates": gates, "pattern": "AB", "dummies": 1,
            "nets": {"A": {"d": "IB", "s": "NB1"}, "B": {"d": "NB1", "s": "VSS"}}, "bulk": "VSS"}


def test_a_stack_with_two_gates_at_one_finger_breaks_and_is_refused():
    # shared, the middle strip is drawn as a drain and A alone on the first gate keeps no strip for
    # a pad, so the row breaks between the two, which puts A two pitches off
    with pytest.raises(ValueError, match="device A of DABD with 1 finger a unit drawn with 1 diffusion "
                                         "break has its centroid 2 finger pitches in x off"):
        cells.build_array(BACKEND, stack(1, "separate"))


def test_a_stack_with_two_gates_at_two_fingers_draws(tmp_path):
    cell, failures = drawn(tmp_path, "array", stack(2, "separate"))
    assert failures == [] and cell.record["breaks"] == []


def test_a_row_whose_gate_bar_keeps_no_pad_is_refused():
    nets = {"A": {"d": "IB", "g": "GA", "s": "NB1"}, "B": {"d": "NB1", "g": "GB", "s": "VSS"}}
    layout = pattern._layout("DABD", nets, 1, 1, ("d", "d"))
    assert not layout.padded and layout.bare == [1]
    with pytest.raises(ValueError, match=r"row 0 of the pattern \(DABD\): the gate bar of the unit at "
                                         r"place 1 \(A, .* has no strip that leaves its side for a pad"):
        array._Row(layout, 0, 0, 1, nets, "VSS")


# PAIRS OF SIX
def test_a_pair_of_six_takes_neighbour_pairs_and_no_break():
    kind, params = entry("diffpair_nfet_01v8_w1_l0p5_pair6_nf1")
    cell = cells.build(BACKEND, kind, params)
    assert cell.record["pattern"] == "DTTTTTTD/DABBAABD/DBAABBAD/DTTTTTTD"
    assert cell.record["breaks"] == []


# NARROW ARRAYS
def test_one_net_more_than_the_columns_held_widens_the_array(tmp_path):
    # five nets span the rows and the strips' columns hold four met3 lines
    params = {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.15, "fingers": 1,
              "units": {"A": 4, "B": 4}, "gates": "separate", "pattern": "DAABBD/DBBAAD", "dummies": 1}
    cell, failures = drawn(tmp_path, "array", params)
    assert failures == []
    assert cell.record["met3"] == {"nets": ["DA", "DB", "GA", "GB", "S"], "columns_added_each_side": 1}


def test_as_many_nets_as_lines_adds_no_column():
    params = {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.15, "fingers": 2,
              "units": {"A": 4, "B": 4}, "gates": "separate", "pattern": "DAABBD/DBBAAD", "dummies": 1}
    cell = cells.build_array(BACKEND, params)
    assert len(cell.record["met3"]["nets"]) == 5
    assert cell.record["met3"]["columns_added_each_side"] == 0


@pytest.mark.parametrize("name, added", [("diffpair_nfet_01v8_w1_l0p5_pair2_nf1", 1),
                                         ("array_cc_nfet_01v8_w1_l0p15_nf1", 2)])
def test_the_narrow_cells_are_widened_symmetrically(name, added):
    kind, params = entry(name)
    cell = cells.build(BACKEND, kind, params)
    assert cell.record["met3"]["columns_added_each_side"] == added
    ring, = cell.record["rings"]
    left, _, right, _ = ring["interior"]
    gates = [box for unit in cell.record["units"] + cell.record["dummies"] for box in unit["gates"]]
    assert min(box[0] for box in gates) - left == right - max(box[2] for box in gates)
