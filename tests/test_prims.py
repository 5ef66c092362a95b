import os

import pytest

from bigrid import cells
from bigrid.cli import build_all
from bigrid.grid import own_backend
from bigrid.prims import pattern
from bigrid.tech import sky130 as tech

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
    assert names == listed
    devices = {entry["device"] for kind, entry in cells.read_params(PARAMS) if kind == "row"}
    assert devices == set(tech.DEVICES)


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


def test_odd_fingers_in_a_shared_row():
    params = {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 1,
              "ratio": [1, 1], "pattern": "AB", "dummies": 1}
    with pytest.raises(ValueError, match="even count"):
        cells.build_mirror(BACKEND, params)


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
    ({"hole": [0.2, 3.0]}, "too small"),
    ({"hole": 4.0}, r"give \[width, height\]"),
])
def test_bad_ring(changes, message):
    params = {"name": "case", "polarity": "n", "hole": [4.0, 3.0]}
    params.update(changes)
    with pytest.raises(ValueError, match=message):
        cells.build_ring(BACKEND, params)


@pytest.mark.parametrize("changes, message", [
    ({"ratio": [1]}, "give two unit counts"),
    ({"ratio": [0, 4]}, "give two unit counts"),
    ({"pattern": "ABAB/ABAB", "ratio": [4, 4]}, "a mirror is one row"),
    ({"pattern": "ABBB"}, "holds units"),
])
def test_bad_mirror(changes, message):
    params = {"name": "case", "device": "nfet_01v8", "w": 1.0, "l": 0.5, "fingers": 2,
              "ratio": [1, 4], "pattern": "interdigitated", "dummies": 1}
    params.update(changes)
    with pytest.raises(ValueError, match=message):
        cells.build_mirror(BACKEND, params)
