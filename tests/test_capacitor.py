import os
import re

import pytest

from bigrid import cells, library
from bigrid.backend import own_backend
from bigrid.prims import passives
from bigrid.sizing import ngspice
from bigrid.tech import sky130
from bigrid.views import spice

from conftest import PARAMS, drawn

LISTED = [entry for kind, entry in cells.read_params(PARAMS) if kind == "capacitor"]


# LISTED SIZES
def test_two_sizes_or_more_of_each_device_are_listed():
    for device in sky130.MOSCAP_AREA:
        sizes = {(e["w"], e["l"], e["fingers"]) for e in LISTED if e["device"] == device}
        assert len(sizes) >= 2, device
    assert any(e["fingers"] == 84 and e["rows"] > 1 for e in LISTED)


@pytest.mark.parametrize("params", LISTED, ids=[entry["name"] for entry in LISTED])
def test_listed_capacitor_builds_and_passes_the_geometry_checks(tmp_path, params):
    cell, failures = drawn(tmp_path, "capacitor", params)
    assert failures == []
    rail = "VSS" if params["device"].startswith("n") else "VDD"
    assert cell.ports == ["G", rail]
    active = [d for d in cell.devices if not d["dummy"]]
    assert len(active) == params["fingers"]
    assert all((d["d"], d["g"], d["s"], d["b"]) == (rail, "G", rail, rail) for d in active)
    assert all(d["g"] == rail for d in cell.devices if d["dummy"])
    assert cell.record["rows"] == params["rows"]


def test_the_filter_capacitor_stays_within_the_latch_up_reach():
    entry = next(e for e in LISTED if e["name"] == "cap_pfet_01v8_lvt_w5_l4_f84")
    cell = cells.build(own_backend(), "capacitor", entry)
    assert cell.record["latchup"]["farthest_nm"] <= cell.record["latchup"]["reach_nm"]
    assert cell.record["latchup"]["tap_rows_above_rows"]
    assert cell.size[0] < 370000 / 2


def test_capacitor_is_a_template():
    made = library.templates(own_backend())["capacitor"].generate(
        name="C", params={"name": "case", "device": "nfet_01v8_lvt", "w": 1.0, "l": 1.0,
                          "fingers": 4, "rows": 2})
    assert set(made.pins) == {"G", "VSS"}


# SIZES AND VALUE
def test_a_finger_below_the_kits_least_size_is_refused():
    base = {"name": "case", "device": "nfet_01v8_lvt", "w": 0.42, "l": 0.15, "fingers": 2, "rows": 1}
    cells.build(own_backend(), "capacitor", base)
    with pytest.raises(ValueError, match="below the kit's minimum 0.42 um"):
        cells.build(own_backend(), "capacitor", dict(base, w=0.415))
    with pytest.raises(ValueError, match="below the minimum 0.35 um"):
        cells.build(own_backend(), "capacitor", dict(base, device="pfet_01v8_lvt", l=0.345))
    with pytest.raises(ValueError, match="below the kit's minimum"):
        passives.capacitor_fingers("nfet_01v8_lvt", 415, 1000, 1e-12)


def test_a_capacitance_below_one_finger_is_refused():
    one = passives.finger_capacitance("pfet_01v8_lvt", 5000, 4000)
    assert passives.capacitor_fingers("pfet_01v8_lvt", 5000, 4000, one) == 1
    with pytest.raises(ValueError, match="below one finger"):
        passives.capacitor_fingers("pfet_01v8_lvt", 5000, 4000, one * 0.999)
    with pytest.raises(ValueError, match="below one finger"):
        passives.capacitor_fingers("pfet_01v8_lvt", 5000, 4000, 0.0)


@pytest.mark.parametrize("ratio, fingers", [(1.0099, 2), (1.0101, None), (0.9901, 2), (0.9899, None)])
def test_one_percent_limit_on_each_side(ratio, fingers):
    two = 2 * passives.finger_capacitance("nfet_01v8_lvt", 2000, 2000)
    farads = two / ratio
    if fingers is None:
        with pytest.raises(ValueError, match="no whole number of fingers gives it within 1 %"):
            passives.capacitor_fingers("nfet_01v8_lvt", 2000, 2000, farads)
    else:
        assert passives.capacitor_fingers("nfet_01v8_lvt", 2000, 2000, farads) == fingers


def test_the_filter_capacitance_gives_84_fingers():
    farads = 84 * passives.finger_capacitance("pfet_01v8_lvt", 5000, 4000)
    assert passives.capacitor_fingers("pfet_01v8_lvt", 5000, 4000, farads * 1.005) == 84


def test_a_device_without_a_capacitance_table_is_refused():
    with pytest.raises(ValueError, match="no capacitance per area"):
        passives.capacitor_fingers("nfet_01v8", 1000, 1000, 1e-13)


def test_rows_that_do_not_divide_the_fingers_are_refused():
    with pytest.raises(ValueError, match="do not fill 3 equal rows"):
        cells.build(own_backend(), "capacitor", {"name": "case", "device": "nfet_01v8_lvt", "w": 1.0,
                                                 "l": 1.0, "fingers": 8, "rows": 3})


@pytest.mark.parametrize("entry, says", [
    ({"name": "case", "device": "nfet_01v8_lvt", "w": 1.0, "l": 1.0, "fingers": 4}, "missing"),
    ({"name": "case", "device": "nfet_01v8_lvt", "w": 1.0, "l": 1.0, "fingers": 4, "rows": 2,
      "farads": 1e-12}, "unknown"),
    ({"name": "case", "device": "nokit_fet", "w": 1.0, "l": 1.0, "fingers": 4, "rows": 2}, "unknown device"),
    ({"name": "case", "device": "nfet_01v8_lvt", "w": "one", "l": 1.0, "fingers": 4, "rows": 2},
     "not a number"),
    ({"name": "case", "device": "nfet_01v8_lvt", "w": 1.0, "l": 1.0, "fingers": 0, "rows": 2},
     "a whole number from 1"),
])
def test_a_garbled_capacitor_entry_is_refused(tmp_path, entry, says):
    path = tmp_path / "params.toml"
    lines = ["[[capacitor]]"] + [f"{key} = {value!r}".replace("'", '"') for key, value in entry.items()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError, match=says):
        for kind, params in cells.read_params(str(path)):
            cells.build(own_backend(), kind, params)


# THE DRAWN VALUE AGAINST AN .AC OF THE NETLIST
def test_drawn_value_agrees_with_an_ac_of_the_netlist(tmp_path):
    # one size other than the one the table was taken at, and the bias of the table
    entry = next(e for e in LISTED if e["name"] == "cap_pfet_01v8_lvt_w2_l2_f8")
    cell = cells.build(own_backend(), "capacitor", entry)
    drawn_value = cell.record["capacitor"]["farads"]
    text = spice.netlist(cell.name, cell.ports, cell.devices)
    deck = (f"* capacitor against its drawn value\n{ngspice.lib_line('tt')}\n{text}"
            f"VR r 0 1.2\nVG g 0 {1.2 - sky130.MOSCAP_VGS} ac 1\n"
            f"X1 g r {cell.name}\n"
            ".control\nac lin 1 10k 10k\nlet c = abs(imag(i(VG)))/(2*pi*10e3)\nprint c\n.endc\n.end\n")
    log = ngspice.run(deck, str(tmp_path / "ac"), "cap")
    simulated = float(re.search(r"^c = (\S+)", log, re.M).group(1))
    assert abs(simulated - drawn_value) < 0.03 * drawn_value, (simulated, drawn_value)
