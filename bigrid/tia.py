"""bigrid_tia: sizing from the gm/ID tables, its parameter file, schematic and netlist."""

import math
import os

from bigrid.sizing import equations, gmid
from bigrid.tech import sky130 as tech
from bigrid.views import xschem

CELL = "bigrid_tia"
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PARAMS = os.path.join(ROOT, "cells", f"{CELL}.toml")
SCHEMATIC = os.path.join(ROOT, "xschem", f"{CELL}.sch")
NETLIST = os.path.join(ROOT, "cells", f"{CELL}.spice")
BIAS = os.path.join(ROOT, "benches", "bias.inc")

VDD = 1.2
CORNER = "tt"
PINS = [("VDD", "inout"), ("VSS", "inout"), ("IN", "in"), ("FB", "out"), ("OUTV", "out"),
        ("OUTI", "out"), ("VCAS", "in"), ("VF", "in"), ("V0", "in"), ("IB", "in"), ("ID", "inout")]

# DESIGN CHOICES
# Each device's type, L (um) and finger width (um), and the operating point that size() aims at.
M1 = {"model": "nfet_01v8_lvt", "l": 0.18, "finger_w": 5.0, "gm_id": 22.0}
M2 = {"model": "nfet_03v3_nvt", "l": 0.9, "finger_w": 5.0, "gm_id": 10.0}
MD = {"model": "pfet_01v8", "l": 0.5, "finger_w": 5.0, "fingers": 3}
MP = {"model": "pfet_01v8_lvt", "l": 0.35, "finger_w": 1.0}
MB = {"model": "nfet_01v8", "l": 20.0, "finger_w": 0.5, "series": 2}
MOSCAP = {"p": "pfet_01v8_lvt", "n": "nfet_01v8_lvt", "l": 4.0, "finger_w": 5.0}
RESISTOR = {"model": "res_xhigh_po_0p35", "width": 0.35}

V_X = 0.30            # cascode node, above V_DSsat of M1 at every corner
V_OUTV = 0.83         # OUTV at I_f at tt: MD2 keeps 0.37 V, MP_f 0.26 V, and MP_f stays saturated at ff
V_ID = 0.15           # ID pin at tt, above the reference sink's compliance
RATIO = 16            # I_D mirror MD1:MD2; a small reference leaves the supply row to I_D
MP0_UNITS = 4         # MP_0 in units of MP_f
R_FILTER = 1.0e6      # both gate filters, ohm
C_FILTER = 10e-12     # both gate filters, F; pole 16 kHz with R_FILTER
FILTER_POLE_MAX = 50e3
RF_POINTS = (150e3, 300e3, 450e3)
RF_NOMINAL = 300e3
I_D_SUPPLY_MAX = 200e-6


class SizingError(ValueError):
    pass


def _positive(name, value):
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value) or value <= 0:
        raise SizingError(f"{name} = {value!r} must be a positive number")
    return float(value)


def _fingers(total_w, finger_w):
    return max(1, math.ceil(total_w / finger_w - 1e-9))


def poly_resistance(length, width=RESISTOR["width"]):
    return tech.xhigh_po_resistance(length, width)


def poly_length(resistance, width=RESISTOR["width"]):
    """Length (um, on the 5 nm grid) of the xhigh_po resistor nearest RESISTANCE."""
    low, high = 0.5, 1e5
    if poly_resistance(low, width) > resistance:
        raise SizingError(f"{resistance:g} ohm is below the least xhigh_po resistor of {low} um")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if poly_resistance(middle, width) < resistance:
            low = middle
        else:
            high = middle
    return round(0.5 * (low + high) / 0.005) * 0.005


def size(c_in=5e-12, i_d=185e-6, i_f=200e-9, kappa=0.03, c_out=200e-15, corner=CORNER):
    """Every device, filter and bias of bigrid_tia from C_IN, I_D, I_f and kappa.

    I_f is the feedback current of the nominal R_f (300 kOhm), and kappa is the target at the
    least damped R_f (450 kOhm, review item D16), with the output conductance at OUTV included.
    """
    c_in = _positive("c_in", c_in)
    i_d = _positive("i_d", i_d)
    i_f = _positive("i_f", i_f)
    c_out = _positive("c_out", c_out)
    if not isinstance(kappa, (int, float)) or not 0 < kappa < 1:
        raise SizingError(f"kappa = {kappa!r} must lie strictly between 0 and 1")
    reference = i_d / RATIO
    supply = i_d + reference + i_f
    if supply > I_D_SUPPLY_MAX:
        raise SizingError(f"I_D = {i_d * 1e6:.1f} uA with its 1:{RATIO} reference and I_B draws "
                          f"{supply * 1e6:.1f} uA, above the {I_D_SUPPLY_MAX * 1e6:.0f} uA supply row")

    # MP_f AND MP_0
    mp = gmid.load(MP["model"], corner, MP["l"], MP["finger_w"])
    point_f = gmid.at_id_w(mp, i_f / MP["finger_w"])
    v_f = V_OUTV - point_f["vgs"]
    g_msf = point_f["gm"] + point_f["gds"]
    slope = 1.0 / (point_f["gm_id"] * equations.thermal_voltage())    # n in eq. 4, taken where MP_f runs

    # M1
    m1 = gmid.load(M1["model"], corner, M1["l"], M1["finger_w"])
    point_1 = gmid.at_gm_id(m1, M1["gm_id"])
    i_m1 = i_d - i_f * (1 + MP0_UNITS)      # I_0 taken as MP0_UNITS times I_f
    m1_fingers = _fingers(i_m1 / point_1["id_w"], M1["finger_w"])
    g_m1 = point_1["gm_id"] * i_m1
    c_gg1 = point_1["cgg"] * m1_fingers

    # M2
    m2 = gmid.load(M2["model"], corner, M2["l"], M2["finger_w"])
    point_2 = gmid.at_gm_id(m2, M2["gm_id"])
    m2_fingers = _fingers(i_d / point_2["id_w"], M2["finger_w"])
    v_cas = V_X + point_2["vgs"]

    # MD1 AND MD2
    md = gmid.load(MD["model"], corner, MD["l"], MD["finger_w"])
    point_d = gmid.at_vgs(md, VDD - V_ID)
    unit_w = MD["finger_w"] * MD["fingers"]
    md_units = max(1, round(i_d / (point_d["id_w"] * unit_w * RATIO)))
    scale_d = MD["fingers"] * md_units * RATIO
    g_o_md2 = point_d["gds"] * scale_d
    c_gd2 = point_d["cgd"] * scale_d
    g_m_md2 = point_d["gm"] * scale_d

    # FILTERS
    # Both capacitors take the capacitance of one inverted finger of the PMOS one; the NMOS one
    # sits at a similar gate overdrive, and the pole keeps a factor of three below its limit.
    r_length = poly_length(R_FILTER)
    cap = gmid.load(MOSCAP["p"], corner, MOSCAP["l"], MOSCAP["finger_w"])
    finger_cap = gmid.at_vgs(cap, VDD - V_ID)["cgg"]
    cap_fingers = _fingers(C_FILTER / finger_cap, 1)
    c_filter = finger_cap * cap_fingers
    pole = 1 / (2 * math.pi * poly_resistance(r_length) * c_filter)
    if pole > FILTER_POLE_MAX:
        raise SizingError(f"the gate filters' pole {pole / 1e3:.1f} kHz lies above {FILTER_POLE_MAX / 1e3:.0f} kHz")

    # MB1 AND MB2
    mb = gmid.load(MB["model"], corner, MB["l"], MB["finger_w"])
    point_b = gmid.at_id_w(mb, i_f / MB["finger_w"])

    # KAPPA AT THE LEAST DAMPED R_f
    g_o = g_o_md2 + equations.filtered_mirror_g(g_m_md2, c_gd2, c_filter)
    g_msf_worst = g_msf * RF_NOMINAL / max(RF_POINTS)
    try:
        v0_minus_vf = equations.bias_for_kappa(kappa, slope, width_ratio=MP0_UNITS,
                                               g_o_over_g_msf=g_o / g_msf_worst)
    except ValueError as error:
        raise SizingError(f"kappa = {kappa}: {error}") from None
    v_0 = v_f + v0_minus_vf

    # The tables hold no junction capacitance, so this C_L is low; bigrid sizing uses the .op values.
    c_l = c_out + c_gd2 + (1 + MP0_UNITS) * point_f["cgg"]
    c_t = c_in + c_gg1
    predictions = {}
    for r_f in RF_POINTS:
        g = g_msf * RF_NOMINAL / r_f
        g_ms0 = g * MP0_UNITS * math.exp(-v0_minus_vf / (slope * equations.thermal_voltage()))
        model = equations.two_pole(g_m1, g, g_ms0, g_o, c_t, c_l)
        predictions[f"rf_{r_f / 1e3:.0f}k"] = {
            "kappa": model.kappa, "pm_deg": model.phase_margin, "rise_ns": model.rise_time * 1e9,
            "omega_c": model.omega_c, "xi": model.xi}

    devices = {
        "M1": _mos(M1["model"], M1["l"], M1["finger_w"], m1_fingers, 1, "X", "IN", "VSS", "VSS"),
        "M2": _mos(M2["model"], M2["l"], M2["finger_w"], m2_fingers, 1, "OUTV", "VCAS", "X", "VSS"),
        "MPF": _mos(MP["model"], MP["l"], MP["finger_w"], 1, 1, "FB", "VF", "OUTV", "OUTV"),
        "MP0": _mos(MP["model"], MP["l"], MP["finger_w"], 1, MP0_UNITS, "OUTI", "V0", "OUTV", "OUTV"),
        "MD1": _mos(MD["model"], MD["l"], MD["finger_w"], MD["fingers"], md_units, "ID", "ID", "VDD", "VDD"),
        "MD2": _mos(MD["model"], MD["l"], MD["finger_w"], MD["fingers"], md_units * RATIO, "OUTV", "GD", "VDD", "VDD"),
        "MB1A": _mos(MB["model"], MB["l"], MB["finger_w"], 1, 1, "IB", "IB", "NB1", "VSS"),
        "MB1B": _mos(MB["model"], MB["l"], MB["finger_w"], 1, 1, "NB1", "IB", "VSS", "VSS"),
        "MB2A": _mos(MB["model"], MB["l"], MB["finger_w"], 1, 1, "IN", "GB", "NB2", "VSS"),
        "MB2B": _mos(MB["model"], MB["l"], MB["finger_w"], 1, 1, "NB2", "GB", "VSS", "VSS"),
        "CFD": _mos(MOSCAP["p"], MOSCAP["l"], MOSCAP["finger_w"], cap_fingers, 1, "VDD", "GD", "VDD", "VDD"),
        "CFB": _mos(MOSCAP["n"], MOSCAP["l"], MOSCAP["finger_w"], cap_fingers, 1, "VSS", "GB", "VSS", "VSS"),
        "RFD": {"model": RESISTOR["model"], "l": r_length, "p": "ID", "n": "GD", "b": "VSS"},
        "RFB": {"model": RESISTOR["model"], "l": r_length, "p": "IB", "n": "GB", "b": "VSS"},
    }
    for name, device in devices.items():
        _check_kit_size(name, device)

    return {
        "inputs": {"c_in": c_in, "i_d": i_d, "i_f": i_f, "kappa": kappa, "c_out": c_out, "corner": corner},
        "bias": {"vdd": VDD, "v_cas": round(v_cas, 3), "v_f": round(v_f, 3), "v_0": round(v_0, 3),
                 "i_ref": reference, "ratio": RATIO, "i_b_300k": i_f},
        "filters": {"r_ohm": poly_resistance(r_length), "c_f": c_filter, "pole_hz": pole},
        "estimates": {"g_m1": g_m1, "g_msf_300k": g_msf, "g_o": g_o, "c_total_in": c_t, "c_l": c_l,
                      "n_mpf": slope, "mb_gm_id": point_b["gm_id"], "v0_minus_vf": v0_minus_vf},
        "predictions": predictions,
        "devices": devices,
    }


def _mos(model, l, finger_w, fingers, units, d, g, s, b):
    return {"model": model, "l": l, "finger_w": finger_w, "fingers": fingers, "units": units,
            "d": d, "g": g, "s": s, "b": b}


def _check_kit_size(name, device):
    """A MOSFET's finger width and L against the kit's least sizes in the technology module."""
    if "fingers" not in device:
        return                                   # the poly resistors have their own least length
    try:
        kit = tech.device(device["model"])
    except ValueError as error:
        raise SizingError(f"{name}: {error}") from None
    if device["finger_w"] < kit.w_min_um - 1e-9 or device["l"] < kit.l_min_um - 1e-9:
        raise SizingError(f"{name}: {device['model']} W = {device['finger_w']} um, L = {device['l']} um "
                          f"lies below the kit's least W = {kit.w_min_um} um, L = {kit.l_min_um} um")


REQUIRED = ("inputs", "bias", "filters", "estimates", "predictions", "devices")
DEVICE_NAMES = ("M1", "M2", "MPF", "MP0", "MD1", "MD2", "MB1A", "MB1B", "MB2A", "MB2B", "CFD", "CFB", "RFD", "RFB")


def read_params(path=PARAMS):
    """The sized design back from its parameter file, every table and device present."""
    import tomllib
    try:
        with open(path, "rb") as handle:
            design = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{path}: no sizes file; run python3 -m bigrid.tia") from None
    except tomllib.TOMLDecodeError as error:
        raise SizingError(f"{path}: not TOML ({error})") from None
    unknown = sorted(set(design) - set(REQUIRED))
    missing = [table for table in REQUIRED if table not in design]
    if unknown or missing:
        raise SizingError(f"{path}: unknown tables {unknown}, missing tables {missing}")
    absent = [name for name in DEVICE_NAMES if name not in design["devices"]]
    extra = sorted(set(design["devices"]) - set(DEVICE_NAMES))
    if absent or extra:
        raise SizingError(f"{path}: missing devices {absent}, unknown devices {extra}")
    for name, device in design["devices"].items():
        keys = set(_mos("m", 1, 1, 1, 1, "", "", "", "")) if "fingers" in device else {"model", "l", "p", "n", "b"}
        if set(device) != keys:
            raise SizingError(f"{path}: {name} has keys {sorted(device)}, expected {sorted(keys)}")
        if "fingers" in device:
            _check_kit_size(name, device)
    return design


# VIEWS
def schematic_devices(design):
    """The device list of the schematic: a MOSFET's W and nf cover all its fingers and units."""
    out = []
    for name, device in design["devices"].items():
        if "fingers" in device:
            nf = device["fingers"] * device["units"]
            out.append({"name": name, "model": device["model"], "d": device["d"], "g": device["g"],
                        "s": device["s"], "b": device["b"], "w": round(device["finger_w"] * nf, 3),
                        "l": device["l"], "nf": nf})
        else:
            out.append({"name": name, "model": device["model"], "p": device["p"], "n": device["n"],
                        "b": device["b"], "l": device["l"]})
    return out


def write_params(design, path=PARAMS, command="python3 -m bigrid.tia"):
    lines = [f"# Generated by `{command}` (bigrid.tia.size); edit the inputs there, not this file.", ""]
    for table in ("inputs", "bias", "filters", "estimates"):
        lines.append(f"[{table}]")
        for key, value in design[table].items():
            lines.append(f"{key} = {_toml(value)}")
        lines.append("")
    for point, values in design["predictions"].items():
        lines.append(f"[predictions.{point}]")
        for key, value in values.items():
            lines.append(f"{key} = {_toml(value)}")
        lines.append("")
    for name, device in design["devices"].items():
        lines.append(f"[devices.{name}]")
        for key, value in device.items():
            lines.append(f"{key} = {_toml(value)}")
        lines.append("")
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def _toml(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, int):
        return str(value)
    return f"{value:.6g}"


def write_bias(design, path=BIAS, command="python3 -m bigrid.tia"):
    bias = design["bias"]
    text = (f"* Generated by `{command}` (bigrid.tia.size): the fixed bias of bigrid_tia.\n"
            f"* V_CAS, V_F, V_0 and the I_D reference take these values at every corner and sample;\n"
            f"* i_b_seed is the tt I_B for R_f = 300 kOhm that the searches start from.\n"
            f".param v_cas = {bias['v_cas']}\n"
            f".param v_f = {bias['v_f']}\n"
            f".param v_0 = {bias['v_0']}\n"
            f".param i_ref = {bias['i_ref']:.6g}\n"
            f".param i_b_seed = {bias['i_b_300k']:.6g}\n")
    with open(path, "w") as handle:
        handle.write(text)


def write_views(design, schematic_path=SCHEMATIC, netlist_path=NETLIST):
    devices = schematic_devices(design)
    xschem.write_schematic(schematic_path, CELL, PINS, devices)
    text = xschem.netlist(schematic_path, netlist_path)
    xschem.check_netlist(text, CELL, PINS, devices)
    return text


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m bigrid.tia", description="size bigrid_tia and write its views")
    parser.add_argument("--c-in", type=float, default=5e-12)
    parser.add_argument("--i-d", type=float, default=185e-6)
    parser.add_argument("--i-f", type=float, default=200e-9)
    parser.add_argument("--kappa", type=float, default=0.03)
    parser.add_argument("--c-out", type=float, default=200e-15)
    args = parser.parse_args(argv)
    try:
        design = size(args.c_in, args.i_d, args.i_f, args.kappa, args.c_out)
    except SizingError as error:
        print(f"error: {error}")
        return 1
    os.makedirs(os.path.dirname(SCHEMATIC), exist_ok=True)
    write_params(design)
    write_bias(design)
    write_views(design)
    for name, device in design["devices"].items():
        print(name, device)
    for key, value in design["predictions"].items():
        print(key, value)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
