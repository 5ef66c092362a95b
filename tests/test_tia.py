import os

import pytest

from bigrid.sizing import gmid
from bigrid.tia import sizer

CASES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "cases")
I_D_MAX = (sizer.I_D_SUPPLY_MAX - 200e-9) / (1 + 1 / sizer.RATIO)   # with I_f = 200 nA


@pytest.fixture(scope="module")
def design():
    return sizer.size()


# LIMITS OF size()
@pytest.mark.parametrize("c_in", [0.0, -1e-15])
def test_c_in_not_positive_refused(c_in):
    with pytest.raises(sizer.SizingError, match="c_in"):
        sizer.size(c_in=c_in)


def test_smallest_c_in_accepted():
    assert sizer.size(c_in=1e-15)["inputs"]["c_in"] == 1e-15


def test_i_d_just_past_the_supply_row_refused():
    with pytest.raises(sizer.SizingError, match="supply row"):
        sizer.size(i_d=I_D_MAX * 1.001)
    assert sizer.size(i_d=I_D_MAX * 0.999)["inputs"]["i_d"] < I_D_MAX


@pytest.mark.parametrize("kappa", [0.0, 1.0, -0.01, 1.01])
def test_kappa_outside_zero_one_refused(kappa):
    with pytest.raises(sizer.SizingError, match="kappa"):
        sizer.size(kappa=kappa)


def test_kappa_that_g_o_makes_impossible_refused():
    # g_o at OUTV is about ten times g_msf at 450 kOhm, so kappa stays below about 0.09
    with pytest.raises(sizer.SizingError, match="kappa"):
        sizer.size(kappa=0.5)


def test_device_below_kit_minimum_refused():
    device = dict(sizer.size()["devices"]["M1"], l=0.145)
    with pytest.raises(sizer.SizingError, match="least"):
        sizer._check_kit_size("M1", device)
    sizer._check_kit_size("M1", dict(device, l=0.15))


def test_filter_pole_below_50_khz(design):
    assert design["filters"]["pole_hz"] < sizer.FILTER_POLE_MAX
    assert design["filters"]["pole_hz"] > 1e3


def test_mirror_ratio_from_units(design):
    devices = design["devices"]
    assert devices["MD2"]["units"] == sizer.RATIO * devices["MD1"]["units"]
    assert devices["MD2"]["fingers"] == devices["MD1"]["fingers"]
    assert design["bias"]["i_ref"] == pytest.approx(design["inputs"]["i_d"] / sizer.RATIO)


def test_poly_length_inverts_resistance():
    length = sizer.poly_length(1e6)
    assert sizer.poly_resistance(length) == pytest.approx(1e6, rel=1e-3)
    # hand calculation: body 0.35 - 0.056 - 0.0672 * 0.34 = 0.27115 um wide, 2000 ohm/sq,
    # (135.605 - 0.0592) / 0.27115 = 499.89 squares, plus two heads of 188.2 / 1.68115 ohm
    assert sizer.poly_resistance(135.605) == pytest.approx(999790 + 223.9, rel=2e-5)


# THE COMMITTED VIEWS ARE THOSE THAT size() WRITES
def test_committed_sizes_match_size(design, tmp_path):
    path = tmp_path / "bigrid_tia.toml"
    sizer.write_params(design, str(path))
    with open(sizer.PARAMS) as committed:
        assert path.read_text() == committed.read()


def test_committed_bias_matches_size(design, tmp_path):
    path = tmp_path / "bias.inc"
    sizer.write_bias(design, str(path))
    with open(sizer.BIAS) as committed:
        assert path.read_text() == committed.read()


def test_committed_netlist_matches_schematic(design, tmp_path):
    schematic = tmp_path / "xschem" / "bigrid_tia.sch"
    schematic.parent.mkdir()
    netlist = tmp_path / "cells" / "bigrid_tia.spice"
    netlist.parent.mkdir()
    text = sizer.write_views(design, str(schematic), str(netlist))
    with open(sizer.NETLIST) as committed:
        assert text == committed.read()
    with open(sizer.SCHEMATIC) as committed:
        assert schematic.read_text() == committed.read()


def test_netlist_has_every_pin_and_no_ideal_element():
    with open(sizer.NETLIST) as handle:
        lines = [line for line in handle if line.strip() and not line.startswith("*")]
    subckt = next(line for line in lines if line.lower().startswith(".subckt"))
    assert subckt.split()[2:] == [name for name, _ in sizer.PINS]
    body = [line for line in lines if line[0] not in ".+"]
    assert body and all(line[0] in "Xx" for line in body)


# THE SIZES FILE
def test_read_params_round_trip():
    design = sizer.read_params()
    assert design["devices"]["M1"]["model"] == "nfet_01v8_lvt"


@pytest.mark.parametrize("case, message", [
    ("tia_sizes_missing_device.toml", "missing devices"),
    ("tia_sizes_unknown_key.toml", "has keys"),
    ("tia_sizes_small_device.toml", "least"),
    ("tia_sizes_garbled.toml", "not TOML"),
    ("tia_sizes_absent.toml", "no sizes file"),
])
def test_bad_sizes_file_refused(case, message):
    with pytest.raises(sizer.SizingError, match=message):
        sizer.read_params(os.path.join(CASES, case))


def test_unknown_mos_model_refused():
    device = dict(sizer.size()["devices"]["M1"], model="nfet_nokit")
    with pytest.raises(sizer.SizingError, match="unknown device"):
        sizer._check_kit_size("M1", device)


def test_a_finger_width_without_its_table_refused(monkeypatch):
    # the kit's mode bins a finger on its own width, so a table of another width would not do
    monkeypatch.setitem(sizer.MP, "finger_w", 2.0)
    with pytest.raises(ValueError, match="not tabulated at a finger width of 2 um"):
        sizer.size()


def test_every_drawn_finger_width_is_tabulated():
    for device in sizer.size()["devices"].values():
        if "fingers" in device:
            assert any(abs(width - device["finger_w"]) < 1e-9 for width in gmid.widths(device["model"]))
