import math
import os

from bigrid.sizing import equations, gmid
from bigrid.tech import sky130 as tech
from bigrid.views import xschem

CELL = "bigrid_tia"
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
PARAMS = os.path.join(ROOT, "cells", f"{CELL}.toml")
SCHEMATIC = os.path.join(ROOT, "xschem", f"{CELL}.sch")
NETLIST = os.path.join(ROOT, "cells", f"{CELL}.spice")
BIAS = os.path.join(ROOT, "benches", "bias.inc")

VDD = 1.2
CORNER = "tt"
PINS = [("VDD", "inout"), ("VSS", "inout"), ("IN", "in"), ("FB", "out"), ("OUTV", "out"),
        ("OUTI", "out"), ("VCAS", "in"), ("VF", "in"), ("V0", "in"), ("IB", "in"), ("ID", "inout")]

# CONNECTIONS
NETS = {
    "M1": {"d": "X", "g": "IN", "s": "VSS", "b": "VSS"},
    "M2": {"d": "OUTV", "g": "VCAS", "s": "X", "b": "VSS"},
    "MPF": {"d": "FB", "g": "VF", "s": "OUTV", "b": "OUTV"},
    "MP0": {"d": "OUTI", "g": "V0", "s": "OUTV", "b": "OUTV"},
    "MD1": {"d": "ID", "g": "ID", "s": "VDD", "b": "VDD"},
    "MD2": {"d": "OUTV", "g": "GD", "s": "VDD", "b": "VDD"},
    "MB1A": {"d": "IB", "g": "IB", "s": "NB1", "b": "VSS"},
    "MB1B": {"d": "NB1", "g": "IB", "s": "VSS", "b": "VSS"},
    "MB2A": {"d": "IN", "g": "GB", "s": "NB2", "b": "VSS"},
    "MB2B": {"d": "NB2", "g": "GB", "s": "VSS", "b": "VSS"},
    "CFD": {"d": "VDD", "g": "GD", "s": "VDD", "b": "VDD"},
    "CFB": {"d": "VSS", "g": "GB", "s": "VSS", "b": "VSS"},
    "RFD": {"p": "ID", "n": "GD", "b": "VSS"},
    "RFB": {"p": "IB", "n": "GB", "b": "VSS"},
}

# DESIGN CHOICES
# Each device's type, L (um) and finger width (um), and the operating point that size() aims at.
# size() and the resistor functions read these globals at each call, so a change is made on this
# module; a name bound to one of them in another module would change nothing here.
M1 = {"model": "nfet_01v8_lvt", "l": 0.18, "finger_w": 5.0, "gm_id": 22.0}
M2 = {"model": "nfet_03v3_nvt", "l": 0.9, "finger_w": 5.0, "gm_id": 10.0}
MD = {"model": "pfet_01v8", "l": 0.5, "finger_w": 5.0, "fingers": 3}
MP = {"model": "pfet_01v8_lvt", "l": 0.35, "finger_w": 1.0}
MB = {"model": "nfet_01v8", "l": 20.0, "finger_w": 0.5, "series": 2}
MOSCAP = {"p": "pfet_01v8_lvt", "n": "nfet_01v8_lvt", "l": 4.0, "finger_w": 5.0}
RESISTOR = {"model": "res_xhigh_po_0p35", "width": 0.35}
RESISTOR_L_MIN = 0.5  # um, the shortest filter resistor size() draws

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


def poly_resistance(length, width=None):
    return tech.xhigh_po_resistance(length, RESISTOR["width"] if width is None else width)


def poly_length(resistance, width=None):
    """Length (um, on the 5 nm grid) of the xhigh_po resistor nearest RESISTANCE."""
    width = RESISTOR["width"] if width is None else width
    low, high = RESISTOR_L_MIN, 1e5
    if poly_resistance(low, width) > resistance:
        raise SizingError(f"{resistance:g} ohm is below the least xhigh_po resistor of {low} um")
    for _ in range(80):
        middle = 0.5 * (low + high)
        if poly_resistance(middle, width) < resistance:
            low = middle
        else:
            high = middle
    return round(0.5 * (low + high) / 0.005) * 0.005


def size(c_in=5e-12, i_d=185e-6, i_f=200e-9, kappa=0.03, c_out=200e-15, corner=None):
    """Every device, filter and bias of bigrid_tia from C_IN, I_D, I_f and kappa.

    I_f is the feedback current of the nominal R_f (300 kOhm), and kappa is the target at the
    least damped R_f (450 kOhm, review item D16), with the output conductance at OUTV included.
    """
    corner = CORNER if corner is None else corner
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
        "M1": _mos("M1", M1["model"], M1["l"], M1["finger_w"], m1_fingers, 1),
        "M2": _mos("M2", M2["model"], M2["l"], M2["finger_w"], m2_fingers, 1),
        "MPF": _mos("MPF", MP["model"], MP["l"], MP["finger_w"], 1, 1),
        "MP0": _mos("MP0", MP["model"], MP["l"], MP["finger_w"], 1, MP0_UNITS),
        "MD1": _mos("MD1", MD["model"], MD["l"], MD["finger_w"], MD["fingers"], md_units),
        "MD2": _mos("MD2", MD["model"], MD["l"], MD["finger_w"], MD["fingers"], md_units * RATIO),
        "MB1A": _mos("MB1A", MB["model"], MB["l"], MB["finger_w"], 1, 1),
        "MB1B": _mos("MB1B", MB["model"], MB["l"], MB["finger_w"], 1, 1),
        "MB2A": _mos("MB2A", MB["model"], MB["l"], MB["finger_w"], 1, 1),
        "MB2B": _mos("MB2B", MB["model"], MB["l"], MB["finger_w"], 1, 1),
        "CFD": _mos("CFD", MOSCAP["p"], MOSCAP["l"], MOSCAP["finger_w"], cap_fingers, 1),
        "CFB": _mos("CFB", MOSCAP["n"], MOSCAP["l"], MOSCAP["finger_w"], cap_fingers, 1),
        "RFD": {"model": RESISTOR["model"], "l": r_length, **NETS["RFD"]},
        "RFB": {"model": RESISTOR["model"], "l": r_length, **NETS["RFB"]},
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


def _mos(name, model, l, finger_w, fingers, units):
    return {"model": model, "l": l, "finger_w": finger_w, "fingers": fingers, "units": units, **NETS[name]}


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
DEVICE_NAMES = tuple(NETS)


def read_params(path=PARAMS):
    """The sized design back from its parameter file, every table and device present."""
    import tomllib
    try:
        with open(path, "rb") as handle:
            design = tomllib.load(handle)
    except FileNotFoundError:
        raise SizingError(f"{path}: no sizes file; run python3 -m bigrid.tia") from None
    except OSError as error:
        raise SizingError(f"{path}: cannot read the sizes file ({error.strerror})") from None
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
        _check_device(path, name, device)
    return design


def _check_device(path, name, device):
    """One device of a sizes file: its keys, the types and signs of its sizes, and its nets."""
    mos = "d" in NETS[name]
    keys = ({"model", "l", "finger_w", "fingers", "units"} if mos else {"model", "l"}) | set(NETS[name])
    if set(device) != keys:
        raise SizingError(f"{path}: {name} has keys {sorted(device)}, expected {sorted(keys)}")
    if not isinstance(device["model"], str):
        raise SizingError(f"{path}: {name} model = {device['model']!r} is not a device name")
    for key in ("l", "finger_w") if mos else ("l",):
        value = device[key]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise SizingError(f"{path}: {name} {key} = {value!r} is not a positive length in um")
    for key in ("fingers", "units") if mos else ():
        value = device[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise SizingError(f"{path}: {name} {key} = {value!r} is not a whole count of at least 1")
    nets = {terminal: device[terminal] for terminal in NETS[name]}
    if nets != NETS[name]:
        raise SizingError(f"{path}: {name} joins {nets}, expected {NETS[name]}")
    if mos:
        _check_kit_size(name, device)
    elif device["model"] != RESISTOR["model"] or device["l"] < RESISTOR_L_MIN - 1e-9:
        raise SizingError(f"{path}: {name} is {device['model']} at L = {device['l']} um, expected "
                          f"{RESISTOR['model']} of at least {RESISTOR_L_MIN} um")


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
    lines = [f"# Generated by `{command}` (bigrid.tia.sizer.size); edit the inputs there, not this file.", ""]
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
    text = (f"* Generated by `{command}` (bigrid.tia.sizer.size): the fixed bias of bigrid_tia.\n"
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


def write_views_only(params=PARAMS, schematic_path=SCHEMATIC, netlist_path=NETLIST):
    """The schematic and its netlist from the sizes file as it stands, with no size() and no bias written.

    A spec fault edits the drawn sizes in the sizes file. size() would re-derive M1's fingers and
    re-bias V_0 - V_F, and so hide the fault.
    """
    design = read_params(params)
    return design, write_views(design, schematic_path=schematic_path, netlist_path=netlist_path)


INPUTS = ("c_in", "i_d", "i_f", "kappa", "c_out")


def main(argv=None):
    import argparse
    parser = argparse.ArgumentParser(prog="python3 -m bigrid.tia", description="size bigrid_tia and write its views")
    for name in INPUTS:
        parser.add_argument(f"--{name.replace('_', '-')}", type=float, help="default: that of size()")
    parser.add_argument("--views-only", action="store_true",
                        help="write the schematic and netlist from the sizes file without sizing; no bias is written")
    parser.add_argument("--params", default=PARAMS, help="the sizes file, written by sizing and read by --views-only")
    parser.add_argument("--schematic", default=SCHEMATIC, help=f"the xschem schematic written, named {CELL}.sch")
    parser.add_argument("--netlist", default=NETLIST, help="the netlist written from the schematic")
    parser.add_argument("--bias", help="the bias file written by sizing (default benches/bias.inc)")
    args = parser.parse_args(argv)
    # xschem names the subcircuit after the schematic's file
    if os.path.basename(args.schematic) != f"{CELL}.sch":
        parser.error(f"--schematic {args.schematic}: the schematic must be named {CELL}.sch")

    if args.views_only:
        given = [f"--{name.replace('_', '-')}" for name in INPUTS if getattr(args, name) is not None]
        given += ["--bias"] if args.bias is not None else []
        if given:
            parser.error(f"--views-only sizes nothing and writes no bias; {', '.join(given)} cannot be used with it")
        try:
            _make_folders(args.schematic, args.netlist)
            write_views_only(args.params, args.schematic, args.netlist)
        except (ValueError, OSError) as error:          # SizingError, a view the writer refuses, a path
            print(f"error: {error}")
            return 1
        print(f"{args.schematic} and {args.netlist} written from {args.params}, without sizing")
        return 0

    inputs = {name: getattr(args, name) for name in INPUTS if getattr(args, name) is not None}
    bias = args.bias or BIAS
    try:
        design = size(**inputs)
        _make_folders(args.params, args.schematic, args.netlist, bias)
        write_params(design, path=args.params)
        write_bias(design, path=bias)
        write_views(design, schematic_path=args.schematic, netlist_path=args.netlist)
    except (ValueError, OSError) as error:
        print(f"error: {error}")
        return 1
    for name, device in design["devices"].items():
        print(name, device)
    for key, value in design["predictions"].items():
        print(key, value)
    return 0


def _make_folders(*paths):
    for path in paths:
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
