import pytest

from bigrid import cells
from bigrid.backend import own_backend
from bigrid.prims import pattern
from bigrid.tech import units

from conftest import drawn

BACKEND = own_backend()
MIRROR = {"A": {"d": "IN", "g": "IN", "s": "VSS"}, "B": {"d": "OUT", "g": "IN", "s": "VSS"}}


def mirror(name, pattern_text, ratio, fingers, l=0.5, device="nfet_01v8"):
    return {"name": name, "device": device, "w": 1.0, "l": l, "fingers": fingers, "ratio": ratio,
            "pattern": pattern_text, "dummies": 1}


def three(name, counts, fingers, l=0.5, gates="common", device="nfet_01v8"):
    return {"name": name, "device": device, "w": 1.0, "l": l, "fingers": fingers,
            "units": dict(zip("ABC", counts)), "gates": gates, "pattern": "interdigitated", "dummies": 1}


# UNIT ORIENTATION
@pytest.mark.parametrize("fingers", [1, 3])
@pytest.mark.parametrize("text, ratio, breaks", [
    ("DABBAD", [2, 2], 0),
    ("DABD/DBAD", [2, 2], 0),
    ("DABABBAD", [3, 3], 1),
])
def test_mirror_patterns_at_odd_finger_counts_draw_centred(tmp_path, fingers, text, ratio, breaks):
    cell, failures = drawn(tmp_path, "mirror", mirror(f"case_{fingers}", text, ratio, fingers))
    assert failures == []
    assert len(cell.record["breaks"]) == breaks
    assert cell.record["pattern"] == text


def test_dabbad_at_one_finger_shares_every_strip():
    cell = cells.build_mirror(BACKEND, mirror("case", "DABBAD", [2, 2], 1))
    strips = [(d["d"], d["s"]) for d in cell.devices if not d["dummy"]]
    assert strips == [("IN", "VSS"), ("OUT", "VSS"), ("OUT", "VSS"), ("IN", "VSS")]
    assert cell.record["breaks"] == []


def test_dabd_at_one_finger_is_half_a_pitch_off():
    rows = ["DABD"]
    layouts, shifts = pattern.arrange(rows, MIRROR, 1, 1)
    assert layouts[0].breaks == []
    offsets = pattern.placed_offsets([layouts[0].places(shifts[0])])
    assert offsets == {"A": (-0.5, 0.0), "B": (0.5, 0.0)}


def test_dababbad_takes_a_second_break_when_the_break_is_two_pitches():
    # at L = 0.5 um a break spans 1 pitch and one break keeps B exactly one pitch off; at 0.15 um,
    # 2 pitches, one break leaves B 1.17 pitches off and a second keeps both within 0.83
    cell = cells.build_mirror(BACKEND, mirror("case", "DABABBAD", [3, 3], 3, l=0.5))
    assert len(cell.record["breaks"]) == 1
    cell = cells.build_mirror(BACKEND, mirror("case", "DABABBAD", [3, 3], 3, l=0.15))
    assert len(cell.record["breaks"]) == 2


@pytest.mark.parametrize("text, fingers, gap, breaks", [("DABABBAD", 3, 2, 2), ("DBBBAAAABBD", 3, 1, 3)])
def test_more_breaks_are_taken_to_keep_the_centroid(text, fingers, gap, breaks):
    # the fewest breaks leave a device more than one pitch off (1.17 and 1.5 pitches)
    layouts, shifts = pattern.arrange([text], MIRROR, fingers, gap)
    offsets = pattern.placed_offsets([layouts[0].places(shifts[0])])
    assert len(layouts[0].breaks) == breaks
    assert max(abs(dx) for dx, _ in offsets.values()) <= 1


def test_a_break_ends_on_a_dummy_finger_each_side():
    cell = cells.build_array(BACKEND, three("case", [4, 4, 4], 1))
    assert [b["after"] for b in cell.record["breaks"]] == [1, 5, 7, 11]
    beside = [d for d in cell.record["dummies"] if d["end"] == "break"]
    assert len(beside) == 8 and all(d["fingers"] == 1 and d["g"] == "B" for d in beside)
    # every break dummy is off and shorted on the drain it touches
    assert all(d["s"] == d["d"] and d["d"].startswith("D") for d in beside)


@pytest.mark.parametrize("device, l, columns", [
    ("nfet_01v8", 235, 2),
    ("nfet_01v8", 240, 1),
    ("pfet_01v8_lvt", 350, 1),
    ("nfet_03v3_nvt", 500, 1),
])
def test_break_width_by_length(device, l, columns):
    assert units.break_columns(device, l) == columns


def test_break_of_two_pitches_in_the_record():
    cell = cells.build_array(BACKEND, three("case", [4, 4, 4], 1, l=0.15))
    assert {b["pitches"] for b in cell.record["breaks"]} == {4}


def test_break_beside_a_second_gate_source_draws(tmp_path):
    # beside B's source the dummy's strips leave toward B's bar, so its pads fit
    params = {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 1,
              "units": {"A": 1, "B": 3}, "gates": "separate", "pattern": "interdigitated", "dummies": 1}
    cell, failures = drawn(tmp_path, "array", params)
    assert failures == [] and len(cell.record["breaks"]) == 1


# SEARCH OVER THE ROWS
@pytest.mark.parametrize("params", [
    # three rows of the signed-off A4 B4 C4 row: more choices than are read together
    {"units": {"A": 12, "B": 12, "C": 12}, "pattern": "ABCCBAABCCBA/ABCCBAABCCBA/ABCCBAABCCBA",
     "gates": "common"},
    {"units": {"A": 5, "B": 10}, "pattern": "BAB/BAB/BAB/BAB/BAB", "gates": "separate"},
])
def test_many_rows_are_chosen_row_by_row(tmp_path, params):
    params = dict(params, name="case", device="nfet_01v8", w=1.0, l=0.5, fingers=1, dummies=1)
    _, failures = drawn(tmp_path, "array", params)
    assert failures == []


def test_a_mirror_takes_three_breaks_more_than_the_fewest(tmp_path):
    # with no break, or with one or two, a device sits 1.5 pitches off or more; three keep every
    # device within one pitch
    cell, failures = drawn(tmp_path, "mirror", mirror("case", "DBBBAAAABBD", [4, 5], 3))
    assert failures == [] and len(cell.record["breaks"]) == 3


def test_breaks_are_recorded_from_the_top_row():
    cell = cells.build_mirror(BACKEND, mirror("case", "BBABB/BBABB/BBABB/BBABB", [4, 16], 1))
    rows = [b["row"] for b in cell.record["breaks"]]
    assert rows == sorted(rows) and rows


# THREE DEVICES
@pytest.mark.parametrize("counts, text", [
    ({"A": 2, "B": 2, "C": 2}, "ABCCBA"),
    ({"C": 4, "A": 4, "B": 4}, "ABCCBAABCCBA"),
    ({"A": 2, "B": 2, "C": 4}, "CBACCABC"),
])
def test_three_even_counts_are_mirrored(counts, text):
    assert pattern.interdigitated(counts) == text
    assert all(offset == (0, 0) for offset in pattern.centroid_offsets([text], 1).values())


@pytest.mark.parametrize("counts", [{"A": 3, "B": 3, "C": 3}, {"C": 3, "B": 3, "A": 3}])
def test_three_odd_counts_take_a_searched_centred_order(counts):
    text = pattern.interdigitated(counts)
    assert text == "ABCCABBCA"
    assert all(offset == (0, 0) for offset in pattern.centroid_offsets([text], 1).values())


def test_one_unit_each_of_three_devices_is_refused():
    with pytest.raises(ValueError, match="3 devices of one unit each have no centred order"):
        pattern.interdigitated({"A": 1, "B": 1, "C": 1})


@pytest.mark.parametrize("counts, text", [
    ([2, 2, 2], "DABCD/DCBAD"),
    ([2, 2, 3], "DABCCCBAD"),
])
def test_common_centroid_of_three_devices(tmp_path, counts, text):
    params = dict(three("case", counts, 2), pattern="common_centroid")
    cell, failures = drawn(tmp_path, "array", params)
    assert failures == [] and cell.record["pattern"] == text


def test_three_gate_nets_in_a_row_are_refused():
    with pytest.raises(ValueError, match=r"gate nets \['GA', 'GB', 'GC'\]; a row holds at most two"):
        cells.build_array(BACKEND, three("case", [2, 2, 2], 2, gates="separate"))


@pytest.mark.parametrize("fingers", [1, 2, 3, 4])
def test_a4_b4_c4_draws_at_one_to_four_fingers(tmp_path, fingers):
    _, failures = drawn(tmp_path, "array", three(f"case_{fingers}", [4, 4, 4], fingers))
    assert failures == []


@pytest.mark.parametrize("counts", [[2, 2, 2], [3, 3, 3]])
@pytest.mark.parametrize("fingers", [1, 2, 3])
def test_three_devices_with_a_common_gate_are_centred(tmp_path, counts, fingers):
    _, failures = drawn(tmp_path, "array", three(f"case_{fingers}", counts, fingers, l=0.35,
                                                 device="pfet_01v8_lvt"))
    assert failures == []


# THE NAMED ORDERS AT ONE FINGER: equal odd counts take neighbour pairs, which share every strip,
# and a dummy whose strips cross its bar ties its gate to them, so neither is refused
def test_named_order_at_one_finger_with_separate_gates(tmp_path):
    params = {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 1,
              "units": {"A": 3, "B": 3}, "gates": "separate", "pattern": "interdigitated", "dummies": 1}
    cell, failures = drawn(tmp_path, "array", params)
    assert failures == [] and cell.record["pattern"] == "DABBAABD" and cell.record["breaks"] == []


def test_named_order_of_three_devices_at_one_finger(tmp_path):
    # four breaks, where the written BBCCAACCB below draws with none
    cell, failures = drawn(tmp_path, "array", three("case", [2, 3, 4], 1, l=0.15))
    assert failures == [] and cell.record["pattern"] == "DCBACBCABCD" and len(cell.record["breaks"]) == 4


@pytest.mark.parametrize("params", [
    {"units": {"A": 3, "B": 3}, "gates": "separate", "pattern": "ABBAAB"},
    {"units": {"A": 2, "B": 3, "C": 4}, "gates": "common", "pattern": "BBCCAACCB", "l": 0.15},
])
def test_the_written_patterns_of_the_listed_misses_draw(tmp_path, params):
    params = dict({"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 1, "dummies": 1},
                  **params)
    cell, failures = drawn(tmp_path, "array", params)
    assert failures == [] and cell.record["breaks"] == []
