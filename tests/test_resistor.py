import os

import pytest

from bigrid import cells, library
from bigrid.backend import own_backend
from bigrid.cli import build_all
from bigrid.prims import passives
from bigrid.sizing import ngspice
from bigrid.tech import units
from bigrid.views import spice

from conftest import CASES, PARAMS, drawn

LISTED = [entry for kind, entry in cells.read_params(PARAMS) if kind == "resistor"]


# LISTED SIZES
def test_two_sizes_or_more_are_listed():
    assert len({(entry["squares"], entry["segments"]) for entry in LISTED}) >= 2
    assert any(entry["squares"] == 389 for entry in LISTED)


@pytest.mark.parametrize("params", LISTED, ids=[entry["name"] for entry in LISTED])
def test_listed_resistor_builds_and_passes_the_geometry_checks(tmp_path, params):
    cell, failures = drawn(tmp_path, "resistor", params)
    assert failures == []
    assert cell.ports == ["P", "N", "B"]
    assert len(cell.devices) == params["segments"]
    assert sum(device["l"] for device in cell.devices) == params["squares"] * 350
    ends = [net for device in cell.devices for net in (device["p"], device["n"])]
    assert sorted(net for net in set(ends) if ends.count(net) == 1) == ["N", "P"]


def test_netlist_line_of_a_segment():
    cell = cells.build(own_backend(), "resistor", {"name": "case", "squares": 20, "segments": 2})
    lines = spice.netlist("case", cell.ports, cell.devices).splitlines()
    assert lines[2:4] == ["XR0 P J1 B sky130_fd_pr__res_xhigh_po_0p35 l=3.5",
                          "XR1 J1 N B sky130_fd_pr__res_xhigh_po_0p35 l=3.5"]


def test_resistor_is_a_template():
    made = library.templates(own_backend())["resistor"].generate(
        name="R", params={"name": "case", "squares": 6, "segments": 2})
    assert set(made.pins) == {"P", "N", "B"}


# SQUARES AND VALUE
def test_a_segment_of_one_square_is_refused_and_two_draw():
    # Magic sets the body 0.08 um in from each end of poly.res and fails a one-square body on poly.1a
    for squares, segments in ((1, 1), (5, 5), (9, 5)):
        with pytest.raises(ValueError, match="each segment needs at least 2 squares"):
            cells.build(own_backend(), "resistor", {"name": "case", "squares": squares, "segments": segments})
    with pytest.raises(units.TemplateError, match="a segment has at least 2"):
        units.resistor_planner({"squares": 1})
    cell = cells.build(own_backend(), "resistor", {"name": "case", "squares": 10, "segments": 5})
    assert cell.record["resistor"]["segments"] == [2] * 5
    with pytest.raises(ValueError, match="a whole number from 1"):
        cells.build(own_backend(), "resistor", {"name": "case", "squares": 0, "segments": 1})


def test_squares_for_never_offers_one_square_a_segment():
    two = passives.resistance(2)
    assert passives.squares_for(two * 0.991) == 2
    with pytest.raises(ValueError, match="below 1 segment of 2 squares"):
        passives.squares_for(two * 0.9899)
    assert passives.squares_for(passives.resistance(10, 5) * 0.991, 5) == 10
    with pytest.raises(ValueError, match="below 5 segments of 2 squares"):
        passives.squares_for(passives.resistance(10, 5) * 0.9899, 5)
    with pytest.raises(ValueError, match="not a positive number"):
        passives.squares_for(0)


@pytest.mark.parametrize("ratio, squares", [(1.0099, 3), (1.0101, None), (0.9901, 3), (0.9899, None)])
def test_one_percent_limit_on_each_side(ratio, squares):
    # three squares lie about 2.6 kOhm from two and from four, so only the 1 % limit decides
    target = passives.resistance(3) / ratio
    if squares is None:
        with pytest.raises(ValueError, match="within 1%"):
            passives.squares_for(target)
    else:
        assert passives.squares_for(target) == squares


def test_value_and_squares_agree_in_segments():
    for squares, segments in ((20, 2), (387, 15)):
        assert passives.squares_for(passives.resistance(squares, segments), segments) == squares
    assert passives.split(387, 15).count(26) == 12 and sum(passives.split(387, 15)) == 387


def test_drawn_value_matches_the_kit_model_in_ngspice(tmp_path):
    # the run adds the model's temperature and voltage terms at 27 C and 0.1 V, which move the
    # value by far less than the 2 % allowed; 2 % still catches a factor of two
    name, squares, segments = "res_case", 20, 2
    cell = cells.build(own_backend(), "resistor", {"name": name, "squares": squares, "segments": segments})
    netlist = tmp_path / f"{name}.spice"
    netlist.write_text(spice.netlist(name, cell.ports, cell.devices))
    deck = (f"* {name} at tt\n{ngspice.lib_line('tt')}\n.include {netlist}\n"
            f"X1 P 0 0 {name}\nV1 P 0 dc 0.1\n"
            ".control\nop\nlet r_ohm = 0.1 / (-i(V1))\nprint r_ohm\n.endc\n.end\n")
    log = ngspice.run(deck, str(tmp_path / "run"), name)
    simulated = ngspice.values(log, ["r_ohm"])["r_ohm"]
    drawn_value = passives.resistance(squares, segments)
    assert abs(simulated - drawn_value) <= 0.02 * drawn_value, (simulated, drawn_value)


# PARAMETER ENTRIES
@pytest.mark.parametrize("case, message", [
    ("resistor_missing_key.toml", r"missing \['segments'\]"),
    ("resistor_unknown_key.toml", r"unknown \['width'\]"),
    ("resistor_garbled.toml", "squares = 'twenty', a whole number from 1"),
    ("resistor_short.toml", "2 squares in 3 segments"),
])
def test_bad_resistor_entry(tmp_path, case, message):
    with pytest.raises(ValueError, match=message):
        build_all(os.path.join(CASES, case), str(tmp_path), "klayout", log=lambda line: None)
