import os
import tomllib
from fractions import Fraction

import pytest

from bigrid import cells, tech
from bigrid.backend import own_backend
from bigrid.design import Cell
from bigrid.prims.array import _tap_choices
from bigrid.prims.ring import record_ring
from bigrid.tech import units

from conftest import CASES

BACKEND = own_backend()


def reach_cases():
    with open(os.path.join(CASES, "latchup_reach.toml"), "rb") as handle:
        table = tomllib.load(handle)
    for case in table["case"]:
        yield pytest.param(dict(table["base"], **case), id=case["name"])


def build(case):
    params = {key: case[key] for key in ("device", "w", "l", "fingers", "units", "gates", "pattern", "dummies")}
    return cells.build_array(BACKEND, dict(params, name=f"case_{case['name']}"))


def centroids(record):
    """Each device's area-weighted gate centroid less the centre of the units' bounding box (nm)."""
    gates = {}
    for unit in record["units"]:
        gates.setdefault(unit["letter"], []).extend(unit["gates"])
    every = [g for found in gates.values() for g in found]
    centre = (Fraction(min(g[0] for g in every) + max(g[2] for g in every), 2),
              Fraction(min(g[1] for g in every) + max(g[3] for g in every), 2))
    found = {}
    for letter, boxes in gates.items():
        area = sum((g[2] - g[0]) * (g[3] - g[1]) for g in boxes)
        x = sum(Fraction((g[0] + g[2]) * (g[2] - g[0]) * (g[3] - g[1]), 2) for g in boxes) / area
        y = sum(Fraction((g[1] + g[3]) * (g[2] - g[0]) * (g[3] - g[1]), 2) for g in boxes) / area
        found[letter] = (x - centre[0], y - centre[1])
    return found


@pytest.mark.parametrize("case", list(reach_cases()))
def test_tap_rows_at_the_reach(case):
    if "refused" in case:
        with pytest.raises(ValueError, match=case["refused"]):
            build(case)
        return
    cell = build(case)
    latchup = cell.record["latchup"]
    assert latchup["tap_rows_above_rows"] == case["tap_rows"]
    assert latchup["farthest_nm"] <= units.LATCHUP_REACH
    if "farthest_nm" in case:
        assert latchup["farthest_nm"] == case["farthest_nm"]
    ring = cell.record["rings"][0]
    assert len(ring["tap_rows"]) == len(case["tap_rows"]) and len(ring["holes"]) == len(case["tap_rows"]) + 1


def test_an_uneven_pattern_takes_a_tap_row_in_every_gap():
    cases = {case.id: case.values[0] for case in reach_cases()}
    for name in ("uneven_inside", "uneven_past"):
        assert set(centroids(build(cases[name]).record).values()) == {(0, 0)}


def test_the_ring_record_moves_with_the_ring():
    library = tech.templates(BACKEND)
    grid = tech.tracks.placement(BACKEND)
    params = {"polarity": "n", "net": "VSS", "pitch": list(tech.PLACEMENT_PITCH), "span": [400, 30],
              "tap_rows": [16]}
    cell = Cell("case", BACKEND)
    ring = cell.place(library["ring"].generate(name="RING", params=params), grid, [3, 2])
    record_ring(cell, ring, library)
    info = library["ring"].plan(params).info
    dx, dy = 3 * tech.PLACEMENT_PITCH[0], 2 * tech.PLACEMENT_PITCH[1]
    entry, = cell.record["rings"]
    for key in ("holes", "tap_rows"):
        assert len(entry[key]) == (2 if key == "holes" else 1)
        for moved, box in zip(entry[key], info[key]):
            assert moved == [box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy]
    assert entry["outer"] == [info["outer"][0] + dx, info["outer"][1] + dy, info["outer"][2] + dx,
                              info["outer"][3] + dy]


def test_a_tap_row_moves_no_centroid():
    cases = {case.id: case.values[0] for case in reach_cases()}
    without, with_tap = build(cases["centroid_inside"]), build(cases["centroid_past"])
    assert with_tap.record["rings"][0]["tap_rows"] and not without.record["rings"][0]["tap_rows"]
    for cell in (without, with_tap):
        assert set(centroids(cell.record).values()) == {(0, 0)}


def test_tap_row_lies_between_the_two_rows_it_parts():
    cases = {case.id: case.values[0] for case in reach_cases()}
    record = build(cases["centroid_past"]).record
    (x0, y0, x1, y1), = record["rings"][0]["tap_rows"]
    rows = {}
    for unit in record["units"] + record["dummies"]:
        rows.setdefault(unit["row"], []).extend(unit["gates"])
    below, above = rows[2], rows[1]          # rows counted from the top of the pattern
    assert max(g[3] for g in below) < y0 < y1 < min(g[1] for g in above)
    assert x0 < min(g[0] for g in below) and x1 > max(g[2] for g in below)


@pytest.mark.parametrize("tap_rows, message", [
    ([1], "must lie strictly between the ring's sides on lines 1 and 31"),
    ([31], "must lie strictly between"),
    ([12, 12], "one to a line"),
    ([3], "ring hole 0.43 um is below the least legal hole 0.63 um"),
    ([4], None),
])
def test_ring_template_refuses_a_tap_row_off_its_hole(tap_rows, message):
    params = {"polarity": "n", "net": "VSS", "pitch": list(tech.PLACEMENT_PITCH), "span": [400, 30],
              "tap_rows": tap_rows}
    template = tech.templates(BACKEND)["ring"]
    if message is None:
        assert len(template.plan(params).info["holes"]) == 2
        return
    with pytest.raises(units.TemplateError, match=message):
        template.plan(params)


@pytest.mark.parametrize("count, first", [
    (1, [set()]),
    (2, [set(), {0}]),
    (3, [set(), {0, 1}]),
    (4, [set(), {1}, {0, 2}, {0, 1, 2}]),
    (5, [set(), {1, 2}, {0, 1, 2, 3}]),
    (6, [set(), {2}, {1, 3}, {1, 2, 3}]),
])
def test_tap_choices_are_symmetric_fewest_first(count, first):
    choices = [set(found) for found in _tap_choices(count)]
    assert choices[:len(first)] == first
    assert choices[-1] == set(range(count - 1))
    sizes = [len(found) for found in choices]
    assert sizes == sorted(sizes)
    for found in choices:
        assert found == {count - 2 - g for g in found}


@pytest.mark.parametrize("line, expected", [
    (0, 1905),          # near the lower tap line: y governs
    (100, 20000),       # in the middle in y: x governs, from the diffusion's middle to either side
])
def test_distance_is_the_smaller_of_the_farthest_in_x_and_in_y(line, expected):
    # strips from x 10 to 20 um, taps at x 0 and 40 um and on lines 0 and 200, the diffusion 1 um
    # tall from 0.905 um above its unit's line
    assert units.diffusion_bottom() == 905
    track = units.TRACK
    assert units.tap_distances(1000, (10000, 20000), [line * track], (0, 40000), [0, 200 * track]) == [expected]
