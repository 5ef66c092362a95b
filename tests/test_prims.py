import os

import pytest

from bigrid import cells
from bigrid.cli import build_all
from bigrid.backend import own_backend
from bigrid.prims import pattern
from bigrid.tech import sky130 as tech
from bigrid.tia import blocks

from conftest import CASES, PARAMS

BACKEND = own_backend()


def row_params(**changes):
    params = {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.15, "fingers": 2,
              "units": 1, "dummies": 1}
    params.update(changes)
    return params


def test_every_listed_cell_builds(built):
    _, names = built["klayout"]
    listed = [entry["name"] for _, entry in cells.read_params(PARAMS)]
    assert names == listed + ["example_mirror_and_row"] + list(blocks.BLOCKS)


def test_every_device_type_at_three_sizes_or_more():
    rows = [entry for kind, entry in cells.read_params(PARAMS) if kind == "row"]
    for device in tech.DEVICES:
        sizes = {(entry["w"], entry["l"]) for entry in rows if entry["device"] == device}
        assert len(sizes) >= 3, device
    assert any(entry["fingers"] % 2 for entry in rows)
    assert any(entry["units"] >= 5 for entry in rows)
    assert any(entry["w"] >= 5 for entry in rows)
    assert any(entry["l"] >= 1 for entry in rows)


@pytest.mark.parametrize("device", sorted(tech.DEVICES))
def test_width_at_and_just_past_the_minimum(device):
    dev = tech.DEVICES[device]
    length = max(dev.l_min, 150) / 1000
    cells.build_row(BACKEND, row_params(device=device, w=dev.w_min / 1000, l=length))
    with pytest.raises(ValueError, match="below the kit's minimum"):
        cells.build_row(BACKEND, row_params(device=device, w=(dev.w_min - 5) / 1000, l=length))


@pytest.mark.parametrize("device", sorted(tech.DEVICES))
def test_length_at_and_just_past_the_minimum(device):
    dev = tech.DEVICES[device]
    cells.build_row(BACKEND, row_params(device=device, l=dev.l_min / 1000))
    with pytest.raises(ValueError, match="below the minimum"):
        cells.build_row(BACKEND, row_params(device=device, l=(dev.l_min - 5) / 1000))


def test_pfet_01v8_lvt_needs_l_of_0p35():
    cells.build_row(BACKEND, row_params(device="pfet_01v8_lvt", l=0.35))
    with pytest.raises(ValueError, match="L = 0.345 um is below the minimum 0.35 um"):
        cells.build_row(BACKEND, row_params(device="pfet_01v8_lvt", l=0.345))


def test_unknown_device():
    with pytest.raises(ValueError, match="unknown device 'nokit'"):
        cells.build_row(BACKEND, row_params(device="nokit"))


def test_off_grid_size():
    with pytest.raises(ValueError, match="off the 5 nm grid"):
        cells.build_row(BACKEND, row_params(w=1.002))
    with pytest.raises(ValueError, match="w = 0.4203 um is not a whole number of nm"):
        cells.build_row(BACKEND, row_params(w=0.4203))


def test_odd_length_keeps_the_gate_licons_on_the_grid():
    from bigrid.tech import units
    plan = units.mos_planner("nfet_01v8")({"w": 500, "l": 155, "nf": 3, "roles": "sdsd"})
    for layer, box in plan.rects:
        assert all(v % 5 == 0 for v in box), (layer, box)


@pytest.mark.parametrize("text, message", [
    ("AxA", "unknown letter 'x'"),
    ("", "empty pattern"),
    ("AB//BA", "row 1 is empty"),
    ("AB/ABA", "rows of unequal length"),
    ("DADAD", "dummy inside the row"),
    ("DDD", "dummies only"),
])
def test_garbled_pattern(text, message):
    with pytest.raises(ValueError, match=message):
        pattern.parse(text)


def test_pattern_counts_and_dummies():
    rows, counts = pattern.parse("ABBA", {"A": 2, "B": 2}, dummies=1)
    assert rows == ["DABBAD"] and counts == {"A": 2, "B": 2}
    with pytest.raises(ValueError, match="holds units"):
        pattern.parse("ABBA", {"A": 1, "B": 3})
    with pytest.raises(ValueError, match="1 dummies on the left and 2 on the right"):
        pattern.parse("DABBADD", dummies=1)


def test_interdigitated_spreads_the_smaller_device():
    assert pattern.interdigitated({"A": 1, "B": 4}) == "BBABB"
    assert pattern.interdigitated({"B": 4, "A": 1}) == "BBABB"


def test_interdigitated_equal_counts_are_mirror_symmetric():
    assert pattern.interdigitated({"A": 2, "B": 2}) == "ABBA"
    assert pattern.interdigitated({"B": 4, "A": 4}) == "ABBAABBA"


@pytest.mark.parametrize("units, text", [
    ({"A": 2, "B": 6}, "BBABBABB"),
    ({"A": 6, "B": 2}, "AABAABAA"),
    ({"A": 3, "B": 5}, "BABABBAB"),
    ({"A": 3, "B": 3}, "ABBAAB"),
    ({"A": 5, "B": 5}, "ABBAABBAAB"),
])
def test_interdigitated_centres_unequal_counts(units, text):
    assert pattern.interdigitated(units) == text
    # both odd counts leave the least offset possible, half a unit over the count
    least = {k: 0.5 / v if all(n % 2 for n in units.values()) else 0 for k, v in units.items()}
    for letter, (dx, dy) in pattern.centroid_offsets([text], 1).items():
        assert abs(dx) <= least[letter] + 1e-9 and dy == 0


def test_baba_with_four_fingers_is_refused():
    with pytest.raises(ValueError, match="2 finger pitches in x off the array centre"):
        pattern.check_centroid(["BABA"], 4)
    # with two fingers a unit the same order sits exactly one pitch off, which is allowed
    pattern.check_centroid(["BABA"], 2)


def test_centroid_offsets_in_both_orders():
    assert pattern.centroid_offsets(["ABAB"], 2) == {"A": (-1.0, 0.0), "B": (1.0, 0.0)}
    assert pattern.centroid_offsets(["BABA"], 2) == {"A": (1.0, 0.0), "B": (-1.0, 0.0)}


def test_clean_one_to_one_mirror_centroid(built):
    import json
    folder, _ = built["laygo2"]
    with open(os.path.join(folder, "gds", "mirror_n_1to1.json")) as handle:
        data = json.load(handle)
    assert data["pattern"] == "DABBAD"
    gates = [g for unit in data["units"] for g in unit["gates"]]
    centre = (min(g[0] for g in gates) + max(g[2] for g in gates)) / 2
    for letter in "AB":
        mine = [g for unit in data["units"] if unit["letter"] == letter for g in unit["gates"]]
        area = sum((g[2] - g[0]) * (g[3] - g[1]) for g in mine)
        x = sum((g[0] + g[2]) / 2 * (g[2] - g[0]) * (g[3] - g[1]) for g in mine) / area
        assert abs(x - centre) <= data["pitch_nm"], letter


def test_mirror_refuses_an_off_centre_pattern():
    params = {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 4,
              "ratio": [2, 2], "pattern": "BABA", "dummies": 1}
    with pytest.raises(ValueError, match="off the array centre"):
        cells.build_mirror(BACKEND, params)


def test_odd_fingers_in_a_shared_row():
    # A starts on its drain, so that it ends on the source that B starts on: IN VSS OUT
    params = {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 1,
              "ratio": [1, 1], "pattern": "AB", "dummies": 1}
    cell = cells.build_mirror(BACKEND, params)
    assert cell.record["breaks"] == []
    assert [(d["d"], d["s"]) for d in cell.devices if not d["dummy"]] == [("IN", "VSS"), ("OUT", "VSS")]


@pytest.mark.parametrize("case, message", [
    ("missing.toml", "parameter file not found"),
    ("params_garbled.toml", "not TOML"),
    ("params_missing_key.toml", r"missing \['fingers'\]"),
    ("params_unknown_key.toml", r"unknown \['colour'\]"),
    ("params_unknown_table.toml", "unknown table"),
    ("params_bad_units.toml", "a whole number from 1"),
])
def test_bad_parameter_file(tmp_path, case, message):
    with pytest.raises(ValueError, match=message):
        build_all(os.path.join(CASES, case), str(tmp_path), "klayout", log=lambda line: None)


def test_build_command_fails_on_a_bad_file(tmp_path):
    from bigrid.cli import main
    status = main(["build", "--params", os.path.join(CASES, "params_garbled.toml"),
                   "--out", str(tmp_path), "--backend", "klayout"])
    assert status == 1


@pytest.mark.parametrize("changes, message", [
    ({"polarity": "x"}, "ring polarity 'x'"),
    ({"hole": [0.2, 3.0]}, "below the least legal hole 0.63 um"),
    ({"hole": [3.0, 0.625]}, "ring hole 0.625 um is below the least legal hole 0.63 um"),
    ({"hole": 4.0}, r"give \[width, height\]"),
])
def test_bad_ring(changes, message):
    params = {"name": "case", "polarity": "n", "hole": [4.0, 3.0]}
    params.update(changes)
    with pytest.raises(ValueError, match=message):
        cells.build_ring(BACKEND, params)


def test_least_ring_hole_draws():
    cell = cells.build_ring(BACKEND, {"name": "case", "polarity": "p", "hole": [0.63, 0.63]})
    (x0, y0, x1, y1), = cell.record["rings"][0]["holes"]
    assert x1 - x0 >= 630 and y1 - y0 >= 630


@pytest.mark.parametrize("changes, message", [
    ({"ratio": [1]}, "give two unit counts"),
    ({"ratio": [0, 4]}, "give two unit counts"),
    ({"pattern": "ABBA/BAA", "ratio": [4, 3]}, "rows of unequal length"),
    ({"pattern": "ABBB"}, "holds units"),
    ({"pattern": "common_centroid", "ratio": [1, 3]}, "no common-centroid pattern holds"),
    ({"pattern": "ABXA"}, "unknown letter"),
    ({"fingers": 3, "ratio": [1, 1], "pattern": "AB"}, "device A of DABD with 3 fingers a unit has its "
                                                       "centroid 1.5 finger pitches in x off"),
    ({"dummies": 0}, "dummies = 0, a whole number from 1"),
    ({"pattern": 5}, "not a string of unit letters"),
])
def test_bad_mirror(changes, message):
    params = {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 2,
              "ratio": [1, 4], "pattern": "interdigitated", "dummies": 1}
    params.update(changes)
    with pytest.raises(ValueError, match=message):
        cells.build_mirror(BACKEND, params)


def test_unit_templates_of_every_device():
    from bigrid import tech
    library = tech.templates(BACKEND)
    for device in tech.sky130.DEVICES:
        dummy = library[f"dummy_{device}"].generate(name="D", params={
            "w": 500, "l": max(500, tech.sky130.DEVICES[device].l_min), "nf": 3, "role": "s"})
        assert sorted(dummy.pins) == ["G", "S0", "S1", "S2", "S3"]
    with pytest.raises(ValueError, match="role 'x', use s or d"):
        library["dummy_nfet_01v8"].generate(name="D", params={"w": 500, "l": 150, "nf": 1, "role": "x"})
    with pytest.raises(ValueError, match="parameter 'length' is missing"):
        library["tap_p"].generate(name="T", params={})
