import os
import tomllib
from fractions import Fraction

import pytest

from bigrid import cells
from bigrid.backend import own_backend
from bigrid.prims.array import _tap_choices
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


def test_the_same_pattern_past_the_reach_is_refused_only_with_its_tap_row():
    cases = {case.id: case.values[0] for case in reach_cases()}
    build(cases["uneven_inside"])
    with pytest.raises(ValueError):
        build(cases["uneven_past"])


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
    # strips on columns 10 to 20 of a 1 um pitch, taps on columns 0 and 40 and on lines 0 and 200,
    # the diffusion 1 um tall from 0.905 um above its unit's line
    assert units.diffusion_bottom() == 905
    assert units.tap_distances(1000, 1000, (10, 20), [line], (0, 40), [0, 200]) == [expected]
