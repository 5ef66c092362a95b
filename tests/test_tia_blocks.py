import os

import pytest

from bigrid.backend import own_backend
from bigrid.prims.mirror import mirror
from bigrid.tia import blocks, sizer
from bigrid.views import spice

from conftest import CASES, ROOT

SCHEMATIC = os.path.join(ROOT, "cells", "bigrid_tia.spice")


def schematic():
    with open(SCHEMATIC) as handle:
        return handle.read()


def netlist_of(built, name):
    with open(os.path.join(built["klayout"][0], "spice", f"{name}.spice")) as handle:
        return handle.read()


# DEVICES AGAINST THE SCHEMATIC
@pytest.mark.parametrize("name", sorted(blocks.BLOCKS))
def test_every_sub_block_matches_the_schematic(built, name):
    assert blocks.compare(netlist_of(built, name), schematic(), blocks.expected_devices(name)) == []


@pytest.mark.parametrize("name", sorted(blocks.BLOCKS))
def test_the_committed_netlists_match_the_schematic(name):
    assert blocks.compare_files(name, os.path.join(ROOT, "cells", f"{name}.spice")) == []


def test_the_id_source_drawn_as_a_mirror_fails():
    design = sizer.read_params()
    md2 = design["devices"]["MD2"]
    cell = mirror(own_backend(), "tia_id_source", md2["model"], round(md2["finger_w"] * 1000),
                  round(md2["l"] * 1000), md2["fingers"], [1, md2["units"]], "interdigitated", 1)
    blocks._rename(cell.devices, {"A": "MD1", "B": "MD2"}, {})
    text = spice.netlist(cell.name, cell.ports, cell.devices)
    found = blocks.compare(text, schematic(), ["MD1", "MD2"], ports={"IN": "ID", "OUT": "OUTV"})
    assert found == ["MD2: gate ID against GD"]


def test_the_sink_with_its_middle_net_on_vss_fails(built):
    text = netlist_of(built, "tia_ib_sink").replace("NB1", "VSS")
    found = blocks.compare(text, schematic(), blocks.expected_devices("tia_ib_sink"))
    assert found == ["MB1A: drain and source IB, VSS against IB, NB1",
                     "MB1B: drain and source VSS, VSS against NB1, VSS"]


def test_a_lost_finger_a_wrong_length_and_a_wrong_width_fail(built):
    text = netlist_of(built, "tia_input")
    lines = text.splitlines()
    lost = "\n".join(line for line in lines if not line.startswith("XM1_41 ")) + "\n"
    assert blocks.compare(lost, schematic(), ["M1"]) == ["M1: 41 fingers against nf = 42"]
    short = text.replace("XM1_7 X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18",
                         "XM1_7 X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.175")
    assert short != text
    assert blocks.compare(short, schematic(), ["M1"]) == ["M1: L a finger 0.175, 0.18 um against 0.18 um"]
    narrow = text.replace("XM1_0 X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=0.18",
                          "XM1_0 X IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4.995 l=0.18")
    assert narrow != text
    assert blocks.compare(narrow, schematic(), ["M1"]) == ["M1: W a finger 4.995, 5 um against 5 um"]


def test_a_device_missing_or_foreign_or_of_another_model_fails(built):
    text = netlist_of(built, "tia_feedback")
    without = "\n".join(line for line in text.splitlines() if not line.startswith("XMPF_")) + "\n"
    assert blocks.compare(without, schematic(), ["MPF", "MP0"]) == ["MPF: not drawn"]
    assert blocks.compare(text, schematic(), ["MP0"]) == ["MPF: drawn, but not a device of this sub-block"]
    other = text.replace("XMPF_0 FB VF OUTV OUTV sky130_fd_pr__pfet_01v8_lvt",
                         "XMPF_0 FB VF OUTV OUTV sky130_fd_pr__pfet_01v8")
    assert blocks.compare(other, schematic(), ["MPF", "MP0"]) == ["MPF: model pfet_01v8 against pfet_01v8_lvt"]


def test_a_port_map_moves_the_nets(built):
    text = netlist_of(built, "tia_cascode")
    assert blocks.compare(text, schematic(), ["M2"], ports={"VCAS": "VF"}) == ["M2: gate VF against VCAS"]
    with pytest.raises(blocks.BlockError, match="not ports of the block"):
        blocks.compare(text, schematic(), ["M2"], ports={"NOPE": "VF"})


@pytest.mark.parametrize("text, says", [
    ("this is not a netlist\n", "not one .subckt"),
    (".subckt a X Y\nXM1_0 X Y\n.ends\n", "fewer than three nets and a model"),
    (".subckt a X Y\nM1 X Y Y Y nfet\n.ends\n", "cannot read the line"),
    (".subckt a X Y\nXM1 X Y Y Y sky130_fd_pr__nfet_01v8 w=1 l=1\n.ends\n", "not named DEVICE_NUMBER"),
    (".subckt a X Y\nXM1_0 X Y Y Y sky130_fd_pr__nfet_01v8 w=1 l='1\n.ends\n", "cannot read the line"),
])
def test_a_garbled_block_netlist_is_refused(text, says):
    with pytest.raises(blocks.BlockError, match=says):
        blocks.compare(text, schematic(), ["M1"])


def test_a_missing_netlist_is_refused(tmp_path):
    with pytest.raises(blocks.BlockError, match="cannot be read"):
        blocks.compare_files("tia_input", str(tmp_path / "absent.spice"))
    with pytest.raises(blocks.BlockError, match="cannot be read"):
        blocks.compare_files("tia_input", os.path.join(ROOT, "cells", "tia_input.spice"),
                             str(tmp_path / "absent.spice"))


# SIZES FILES
@pytest.mark.parametrize("case, says", [
    ("tia_sizes_missing_device.toml", "missing devices"),
    ("tia_sizes_unknown_key.toml", "has keys"),
    ("tia_sizes_small_device.toml", "below the kit's least"),
    ("tia_sizes_garbled.toml", "not TOML"),
])
def test_a_bad_sizes_file_is_refused_and_draws_nothing(tmp_path, capsys, case, says):
    out = tmp_path / "out"
    assert blocks.main(["--params", os.path.join(CASES, case), "--out", str(out), "--backend", "klayout"]) == 1
    assert says in capsys.readouterr().out
    assert not out.exists() or not any(out.rglob("*.gds"))


def test_an_unknown_block_is_refused():
    with pytest.raises(blocks.BlockError, match="no sub-block"):
        blocks.build(own_backend(), "tia_nothing", sizer.read_params())


def test_the_input_refuses_fingers_that_fill_no_rows():
    design = sizer.read_params()
    design["devices"]["M1"]["fingers"] = 41
    with pytest.raises(blocks.BlockError, match="41 fingers of M1 do not fill 2 rows"):
        blocks.build(own_backend(), "tia_input", design)


def test_the_blocks_are_templates_with_the_schematic_nets_as_pins():
    library = blocks.templates("klayout")
    feedback = library["tia_feedback"].generate(name="FB0")
    assert sorted(feedback.pins) == ["FB", "OUTI", "OUTV", "V0", "VF"]
    sink = library["tia_ib_sink"].generate(name="SINK")
    assert sorted(sink.pins) == ["GB", "IB", "IN", "NB1", "NB2", "VSS"]


def test_a_filter_resistor_short_of_a_segment_or_on_another_body_fails(built):
    text = netlist_of(built, "tia_filter_d")
    lines = text.splitlines()
    last = max(int(line.split()[0].split("_")[1]) for line in lines if line.startswith("XRFD_"))
    without = "\n".join(line for line in lines if not line.startswith(f"XRFD_{last} ")) + "\n"
    found = blocks.compare(without, schematic(), ["RFD", "CFD"])
    assert len(found) == 2 and found[0].startswith("RFD: the segments end on")
    assert found[1].startswith("RFD: ") and "ohm drawn against" in found[1]
    body = text.replace("XRFD_0 ID J1 VSS", "XRFD_0 ID J1 VDD")
    assert body != text
    assert blocks.compare(body, schematic(), ["RFD", "CFD"]) == ["RFD: body VDD against VSS"]


def test_the_filter_resistor_is_within_one_percent_of_the_schematic(built):
    text = netlist_of(built, "tia_filter_b")
    longer = text.replace("l=9.1", "l=9.45")
    assert longer != text
    assert any("ohm drawn against" in line for line in blocks.compare(longer, schematic(), ["RFB", "CFB"]))
