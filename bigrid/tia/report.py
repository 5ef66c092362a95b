"""bigrid sizing: the sized bigrid_tia netlist simulated at tt, ss and ff beside the two-pole equations."""

import math
import os
import re
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bigrid.sizing import enc, equations, gmid, ngspice
from bigrid.tia import sizer

CORNERS = ("tt", "ss", "ff")
RF_TARGETS = (150e3, 300e3, 450e3)
SEARCH_STEPS = 8          # secant steps on log R_f against log I_B
SEARCH_TOLERANCE = 0.02   # a search that ends further off prints no figure
AGREEMENT = 0.20          # prediction against simulation
PULSE_CHARGE = 1e-15      # C, fired as a 1 ns rectangle drawn from IN

# DEVICES AND THEIR ROLES
# Devices that must stay saturated; the lower devices of the MB stacks and the MOS capacitors do not.
SATURATED = ("M1", "M2", "MPF", "MP0", "MD1", "MD2", "MB1A", "MB2A")
WEAK_GM_ID = 20.0         # 1/V at 27 C: above it weak inversion
STRONG_GM_ID = 10.0       # below it strong inversion
OP_FIELDS = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "vgs", "vds", "cgg", "cgso", "cgdo", "capbd", "capbs")
NOISE_DEVICES = ("M1", "M2", "MD1", "MD2", "MB1A", "MB1B", "MB2A", "MB2B", "MPF", "MP0", "RFD", "RFB")


def kit_name(model):
    return f"sky130_fd_pr__{model}"


def instance(name, model):
    """The ngspice path of a device inside the bench's xdut instance of bigrid_tia."""
    return f"m.xdut.x{name.lower()}.m{kit_name(model)}"


# BENCH
def bench(title, corner, netlist, bias, c_in, c_out, i_b, probe, source):
    """The bench around bigrid_tia: supply, fixed bias, I_B, FB joined to IN, C_IN, C_OUT, OUTI at VSS."""
    return [
        f"bigrid_tia {title}, corner {corner}",
        ngspice.lib_line(corner),
        f".include {netlist}",
        f".include {bias}",
        f"vdd vdd 0 {sizer.VDD}",
        "vss vss 0 0",
        "vcas vcas 0 {v_cas}",
        "vf vf 0 {v_f}",
        "v0 v0 0 {v_0}",
        "iref id 0 {i_ref}",
        f"iib vdd ib {i_b}",
        "xdut vdd vss in fb outv outi vcas vf v0 ib id bigrid_tia",
    ] + probe + [
        "vouti outi 0 0",
        f"cin in 0 {c_in}",
        f"cout outv 0 {c_out}",
        source,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
    ]


# DECK
def deck(corner, netlist, bias, design, c_in, c_out, full=True):
    """One corner: an I_B search, loop and closed-loop runs at each R_f, and .noise and .tran at 300 kOhm."""
    devices = {name: d for name, d in design["devices"].items() if "fingers" in d}
    lines = bench("sizing run", corner, netlist, bias, c_in, c_out, "{i_b_seed}",
                  ["vprobe in fb dc 0 ac 0", "iprobe 0 in dc 0 ac 0"],
                  f"iin in 0 dc 0 ac 1 pulse(0 {PULSE_CHARGE / 1e-9:g} 10n 0.1n 0.1n 1n 1)") + [
        "setplot const",
        "let ib_now = @iib[dc]",
    ]
    order = [300e3, 150e3, 450e3] if full else [300e3]
    for target in order:
        tag = f"{target / 1e3:.0f}k"
        lines += _search(target, tag)
        lines += _op_values(devices, tag)
        lines += [
            f"ac dec 20 1k 1g",
            f"wrdata ac_{tag}.dat vr(outv) vi(outv)",
            "alter iin acmag=0",
            "alter vprobe acmag=1",
            "ac dec 20 1k 1g",
            "let iprobe_branch = i(vprobe)",
            f"wrdata tian1_{tag}.dat vr(in) vi(in) real(iprobe_branch) imag(iprobe_branch)",
            "alter vprobe acmag=0",
            "alter iprobe acmag=1",
            "ac dec 20 1k 1g",
            "let iprobe_branch = i(vprobe)",
            f"wrdata tian2_{tag}.dat vr(in) vi(in) real(iprobe_branch) imag(iprobe_branch)",
            "alter iprobe acmag=0",
            "alter iin acmag=1",
        ]
        if target == 300e3:
            lines += [
                "noise v(outv) iin dec 20 1k 1g 1",
                "setplot previous",
                "wrdata noise.dat all",
                "tran 0.05n 300n",
                "let dv = v(outv) - v(outv)[0]",
                "meas tran vpk_300k max dv",
                "let lo = 0.1*vpk_300k",
                "let hi = 0.9*vpk_300k",
                "meas tran t10_300k when dv=lo rise=1",
                "meas tran t90_300k when dv=hi rise=1",
                "let rise = (t90_300k - t10_300k)*1e9",
                "echo rise_ns_300k = $&rise",
                "echo peak_mv_300k = $&vpk_300k",
            ]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _search(target, tag):
    """Secant on log R_f against log I_B, with alter and no reset; R_f is |v(OUTV)| per A at 10 kHz.

    ngspice keeps a let vector in the plot of the analysis before it, so the search state lives in
    the const plot and each result crosses over as a string variable.
    """
    def measure(into):
        return ["ac lin 1 10k 10k",
                f"let rf_now = abs(v(outv))",
                "set rf_text = $&rf_now",
                "setplot const",
                f"let {into} = ln($rf_text) - ln(target)"]

    return [
        "setplot const",
        f"let target = {target:g}",
        "let x0 = ln(ib_now)",
        "alter iib dc = $&ib_now",
    ] + measure("y0") + [
        "let x1 = x0 - y0",
        "let ib_try = exp(x1)",
        "let y1 = y0",
        "let step = 0",
        "while step < " + str(SEARCH_STEPS),
        "  let ib_try = exp(x1)",
        "  alter iib dc = $&ib_try",
    ] + ["  " + line for line in measure("y1")] + [
        "  if abs(y1) < 0.002",
        "    break",
        "  end",
        "  let x2 = x1 - y1*(x1 - x0)/(y1 - y0)",
        "  let x0 = x1",
        "  let y0 = y1",
        "  let x1 = x2",
        "  let step = step + 1",
        "end",
        "let ib_now = ib_try",
        "let rf_found = exp(y1)*target",
        "let err = abs(y1)",
        f"echo ib_{tag} = $&ib_now",
        f"echo rf_{tag} = $&rf_found",
        f"echo search_err_{tag} = $&err",
        "op",
    ]


def _op_values(devices, tag):
    lines = []
    for name, device in devices.items():
        path = instance(name, device["model"])
        for field in OP_FIELDS:
            lines.append(f"echo op_{tag}_{name}_{field} = $&@{path}[{field}]")
    for node in ("in", "outv", "xdut.x", "id", "xdut.gd", "xdut.gb", "ib"):
        lines.append(f"echo v_{tag}_{node.replace('xdut.', '')} = $&v({node})")
    lines.append(f"echo idd_{tag} = $&i(vdd)")
    return lines


# RUN
def run_corner(corner, work, design, c_in, c_out, netlist=sizer.NETLIST, bias=sizer.BIAS, full=True):
    folder = os.path.join(work, corner)
    text = deck(corner, os.path.abspath(netlist), os.path.abspath(bias), design, c_in, c_out, full)
    log = ngspice.run(text, folder, "sizing")
    return folder, ngspice.values(log)


def op_of(values, tag, name):
    fields = {}
    for field in OP_FIELDS:
        key = f"op_{tag}_{name}_{field}"
        if key not in values:
            raise ngspice.SimulationError(f"no {field} of {name} at {tag} in the log")
        fields[field] = values[key]
    return fields


def region(op):
    """Inversion level from gm/ID, and the saturation margin |V_DS| - V_DSsat in volts."""
    if op["id"] == 0:
        raise ValueError("a device with no drain current has no region")
    gm_id = abs(op["gm"] / op["id"])
    level = "weak" if gm_id > WEAK_GM_ID else "strong" if gm_id < STRONG_GM_ID else "moderate"
    return {"gm_id": gm_id, "level": level, "margin": abs(op["vds"]) - abs(op["vdsat"])}


def worst_saturation(regions, names=SATURATED):
    """The device of NAMES with the least saturation margin, and that margin."""
    present = [name for name in names if name in regions]
    if not present:
        raise ValueError("none of the devices that must saturate is in the table")
    name = min(present, key=lambda n: regions[n]["margin"])
    return name, regions[name]["margin"]


def two_pole_from_op(values, tag, design, c_in, c_out):
    """g_m1, g_msf, g_ms0, g_o, C_T and C_L from the .op of the netlist, and the two-pole figures."""
    op = {name: op_of(values, tag, name) for name in ("M1", "M2", "MPF", "MP0", "MD2", "MB2A")}
    g_m1 = op["M1"]["gm"]
    g_msf = op["MPF"]["gm"] + op["MPF"]["gds"]        # bulk tied to source
    g_ms0 = op["MP0"]["gm"] + op["MP0"]["gds"]
    cascode = op["M2"]["gds"] * op["M1"]["gds"] / (op["M2"]["gm"] + op["M2"]["gmbs"] + op["M2"]["gds"])
    c_gd2 = op["MD2"]["cgdo"]
    filtered = equations.filtered_mirror_g(op["MD2"]["gm"], op["MD2"]["cgdo"], design["filters"]["c_f"])
    g_o = op["MD2"]["gds"] + cascode + filtered
    c_t = c_in + op["M1"]["cgg"] + op["M1"]["cgso"] + op["M1"]["cgdo"] + op["MB2A"]["capbd"] + op["MPF"]["capbd"]
    c_l = (c_out + c_gd2 + op["MD2"]["capbd"] + op["M2"]["cgdo"] + op["M2"]["capbd"]
           + op["MPF"]["cgso"] + op["MP0"]["cgso"] + op["MP0"]["capbd"])
    model = equations.two_pole(g_m1, g_msf, g_ms0, g_o, c_t, c_l)
    return model, {"g_m1": g_m1, "g_msf": g_msf, "g_ms0": g_ms0, "g_o": g_o, "g_o_filtered": filtered,
                   "c_t": c_t, "c_l": c_l}


# ANALYSIS OF THE AC RUNS
def read_complex(path):
    columns = _columns(path)
    freq = np.array(columns[0][1])
    real = np.array(columns[1][1])
    imag = np.array(columns[2][1])
    return freq, real + 1j * imag


def _columns(path):
    """Every column of a swept wrdata file; the first, the sweep, must rise."""
    columns = ngspice.read_wrdata(path)
    if len(columns[0][1]) < 2:
        raise ngspice.SimulationError(f"{path}: too few rows")
    if np.any(np.diff(columns[0][1]) <= 0):
        raise ngspice.SimulationError(f"{path}: the frequency does not rise")
    return columns


def fit_poles(freq, transfer, top_fraction=0.1):
    """Fit 1/H = c0 (1 + s/omega_u + s^2/omega_c^2) below the frequency where |H| falls to TOP_FRACTION."""
    magnitude = np.abs(transfer)
    below = np.nonzero(magnitude < top_fraction * magnitude[0])[0]
    if len(below) == 0:
        raise ValueError("the transfer never falls to the fraction the fit needs")
    stop = below[0]
    if stop < 6:
        raise ValueError("too few points below the fit's top frequency")
    scale = 2 * np.pi * freq[stop]        # normalise s so the three columns are of one size
    s = 2j * np.pi * freq[:stop] / scale
    inverse = 1 / transfer[:stop]
    weights = 1 / np.abs(inverse)
    matrix = np.stack([np.ones_like(s), s, s * s], axis=1) * weights[:, None]
    rhs = inverse * weights
    stacked = np.concatenate([matrix.real, matrix.imag])
    target = np.concatenate([rhs.real, rhs.imag])
    c0, c1, c2 = np.linalg.lstsq(stacked, target, rcond=None)[0]
    if c0 == 0 or c1 / c0 <= 0 or c2 / c0 <= 0:
        raise ValueError("the fitted denominator has no pair of left-half-plane poles")
    omega_u = scale * c0 / c1
    omega_c = scale * math.sqrt(c0 / c2)
    return {"r_f": abs(1 / c0), "omega_d": omega_u, "omega_c": omega_c, "omega_n": omega_c ** 2 / omega_u,
            "xi": omega_u / omega_c, "pm_deg": equations.phase_margin(omega_u, omega_c ** 2 / omega_u)}


def tian(v1, i1, v2, i2):
    """Loop gain from Tian's two injections: voltage (run 1) and current (run 2) at the break."""
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def tian_loop(first, second):
    runs = []
    for path in (first, second):
        columns = _columns(path)
        if len(columns) != 5:
            raise ngspice.SimulationError(f"{path}: {len(columns)} columns, 5 expected")
        runs.append((columns[0][1], columns[1][1] + 1j * columns[2][1], columns[3][1] + 1j * columns[4][1]))
    (f1, v1, i1), (f2, v2, i2) = runs
    if len(f1) != len(f2) or np.any(f1 != f2):
        raise ngspice.SimulationError(f"{first} and {second} are on different grids")
    return f1, tian(v1, i1, v2, i2)


def loop_phase_margin(freq, loop):
    """Phase margin and unity-gain frequency of a loop gain T (negative feedback, T > 0 at DC)."""
    magnitude = np.abs(loop)
    if magnitude[0] <= 1:
        raise ValueError("the loop gain is below one at the lowest frequency")
    crossing = np.nonzero(magnitude < 1)[0]
    if len(crossing) == 0:
        raise ValueError("the loop gain never falls below one")
    i = crossing[0]
    fraction = math.log(magnitude[i - 1]) / (math.log(magnitude[i - 1]) - math.log(magnitude[i]))
    ugf = math.exp(math.log(freq[i - 1]) + fraction * (math.log(freq[i]) - math.log(freq[i - 1])))
    phase = np.unwrap(np.angle(loop))
    at = phase[i - 1] + fraction * (phase[i] - phase[i - 1])
    return 180.0 + math.degrees(at), ugf


def analyse(folder, values, design, c_in, c_out, targets=RF_TARGETS):
    """Predicted against simulated figures at each R_f, device regions, ENC and its split."""
    mpf = design["devices"]["MPF"]
    result = {"points": {}, "mpf": {"model": mpf["model"], "l": mpf["l"], "finger_w": mpf["finger_w"]}}
    for target in targets:
        tag = f"{target / 1e3:.0f}k"
        error = values.get(f"search_err_{tag}")
        if error is None or error > math.log(1 + SEARCH_TOLERANCE):
            result["points"][tag] = {"failed": f"the I_B search ended {error} off in log R_f"}
            continue
        model, parts = two_pole_from_op(values, tag, design, c_in, c_out)
        freq, transfer = read_complex(os.path.join(folder, f"ac_{tag}.dat"))
        fit = fit_poles(freq, transfer)
        lfreq, loop = tian_loop(os.path.join(folder, f"tian1_{tag}.dat"), os.path.join(folder, f"tian2_{tag}.dat"))
        pm, ugf = loop_phase_margin(lfreq, loop)
        devices = [n for n, d in design["devices"].items() if "fingers" in d and d["d"] != d["s"]]
        regions = {n: region(op_of(values, tag, n)) for n in devices}
        point = {
            "i_b": values[f"ib_{tag}"], "rf_sim": abs(transfer[0]), "model": model, "parts": parts,
            "fit": fit, "pm_loop": pm, "ugf_loop": ugf, "regions": regions,
            "worst": worst_saturation(regions), "idd": abs(values[f"idd_{tag}"]),
            "nodes": {k.split("_", 2)[2]: v for k, v in values.items() if k.startswith(f"v_{tag}_")},
        }
        result["points"][tag] = point
    if "rise_ns_300k" in values:
        result["rise_ns"] = values["rise_ns_300k"]
        result["peak_mv"] = values["peak_mv_300k"] * 1e3
    noise_path = os.path.join(folder, "noise.dat")
    if os.path.exists(noise_path):
        run = enc.read_run([noise_path, os.path.join(folder, "ac_300k.dat")], output="outv")
        total = enc.enc_from_data(run.freq, run.onoise, run.transfer)
        split = enc.enc_by_device(run.freq, run.devices, run.transfer, onoise=run.onoise, kind=total.row_kind)
        result["enc"] = total
        result["enc_split"] = _by_device(split)
    return result


def _by_device(split):
    """Device ENC keyed by the schematic's names, every noise source of a device together."""
    out = {}
    for name, item in split.items():
        match = re.search(r"xdut\.x([a-z0-9]+)", name)
        key = match.group(1).upper() if match else name
        out[key] = out.get(key, 0.0) + item.enc_e ** 2
    return {key: math.sqrt(value) for key, value in sorted(out.items(), key=lambda kv: -kv[1])}


def run_all(design, work, corners=CORNERS, jobs=2, netlist=sizer.NETLIST, bias=sizer.BIAS, full=True):
    c_in, c_out = design["inputs"]["c_in"], design["inputs"]["c_out"]

    def one(corner):
        folder, values = run_corner(corner, work, design, c_in, c_out, netlist, bias, full)
        return corner, analyse(folder, values, design, c_in, c_out, RF_TARGETS if full else (300e3,))

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, corners))


# VARIANTS
def variant(netlist_text, device, w=None, l=None, nf=None):
    """A copy of the netlist with one device's W, L or nf changed (for faults and studies)."""
    pattern = re.compile(rf"^(X{re.escape(device)}\s.*)$", re.M | re.I)
    match = pattern.search(netlist_text)
    if not match:
        raise ValueError(f"no device {device} in the netlist")
    line = match.group(1)
    for key, value in (("W", w), ("L", l), ("nf", nf)):
        if value is None:
            continue
        line, count = re.subn(rf"\b{key}=[^\s]+", f"{key}={value:g}", line, count=1)
        if count != 1:
            raise ValueError(f"{device} has no {key}= to change")
    return netlist_text[:match.start(1)] + line + netlist_text[match.end(1):]


def device_size(netlist_text, device):
    line = re.search(rf"^X{re.escape(device)}\s.*$", netlist_text, re.M | re.I)
    if not line:
        raise ValueError(f"no device {device} in the netlist")
    sizes = {}
    for key in ("W", "L", "nf"):
        found = re.search(rf"\b{key}=([0-9.eE+-]+)", line.group(0))
        if found:
            sizes[key] = float(found.group(1))
    return sizes


def run_variant(design, work, name, netlist_text, corners=CORNERS, full=True, jobs=2, bias=sizer.BIAS):
    os.makedirs(work, exist_ok=True)
    path = os.path.join(work, f"{name}.spice")
    with open(path, "w") as handle:
        handle.write(netlist_text)
    return run_all(design, os.path.join(work, name), corners, jobs, netlist=path, bias=bias, full=full)


# REPORT
def _pct(predicted, simulated):
    return 100.0 * (predicted / simulated - 1.0)


REASONS = {
    "r_f_weak": "MP_f leaves weak inversion as I_f grows, so its g_ms falls below I_f/(n U_T) "
           "(the paper's section 4 reports the same above 200 nA)",
    "r_f": "g_ms of MP_f from the .op is a small-signal value at the searched I_B",
    "omega_c": "C_L from the .op holds overlap and junction capacitance only, not the intrinsic "
               "drain charge of MD2 and M2",
    "omega_n": "C_L from the .op holds overlap and junction capacitance only",
    "omega_d": "the input node also sees C_gd of M1 through the cascode and the MB2 stack",
    "xi": "xi follows the omega_d and omega_c errors",
    "kappa": "g_o at OUTV moves with V_DS of MD2 and the cascode, which the .op values give at one point",
    "pm_deg": "poles and zeros beyond the two-pole model (the cascode node, MD2's gate filter)",
    "rise_ns": "the 1 ns pulse is not an impulse, and the pulse drives the input slew",
}


def weak_slope(corner, mpf=None):
    """Slope factor n of MP_f in deep weak inversion, from the peak gm/ID of its table."""
    mpf = mpf or sizer.MP
    table = gmid.load(mpf["model"], corner, mpf["l"], mpf["finger_w"])
    return 1.0 / (float(np.max(table["gm_id"])) * equations.thermal_voltage())


def rows_of(corner, result):
    """(quantity, point, predicted, simulated) for one corner."""
    rows = []
    slope = weak_slope(corner, result.get("mpf")) if corner in gmid.CORNERS else None
    for tag, point in result["points"].items():
        if "failed" in point:
            rows.append(("search", tag, None, None))
            continue
        model, fit = point["model"], point["fit"]
        c_t, g_m1 = point["parts"]["c_t"], point["parts"]["g_m1"]
        rows += [
            ("r_f", tag, model.r_f, point["rf_sim"]),
        ]
        if slope is not None:
            rows.append(("r_f_weak", tag, equations.rf_weak(point["i_b"], slope), point["rf_sim"]))
        rows += [
            ("a_0", tag, model.a0, g_m1 * point["rf_sim"]),
            ("kappa", tag, model.kappa, fit["omega_d"] * c_t / g_m1),
            ("omega_d", tag, model.omega_d, fit["omega_d"]),
            ("omega_n", tag, model.omega_n, fit["omega_n"]),
            ("omega_c", tag, model.omega_c, fit["omega_c"]),
            ("xi", tag, model.xi, fit["xi"]),
            ("pm_deg", tag, model.phase_margin, point["pm_loop"]),
        ]
        if tag == "300k" and "rise_ns" in result:
            rows.append(("rise_ns", tag, model.rise_time * 1e9, result["rise_ns"]))
    return rows


def format_report(results, title="bigrid_tia sizing"):
    out = [f"# {title}", ""]
    for corner, result in results.items():
        out += [f"## Corner {corner}", "",
                "| quantity | R_f | predicted | simulated | difference |", "|---|---|---|---|---|"]
        notes = []
        for quantity, tag, predicted, simulated in rows_of(corner, result):
            if predicted is None:
                out.append(f"| I_B search | {tag} | | failed | no figure |")
                continue
            difference = _pct(predicted, simulated)
            flag = ""
            if abs(difference) > 100 * AGREEMENT:
                flag = " (over 20 %)"
                notes.append(f"- {quantity} at {tag}: {REASONS.get(quantity, 'see the study')}.")
            out.append(f"| {quantity} | {tag} | {predicted:.4g} | {simulated:.4g} | {difference:+.1f} %{flag} |")
        out.append("")
        if notes:
            out += ["Differences over 20 %:", ""] + notes + [""]
        out += ["| R_f | I_B | I(VDD) | IN | X | OUTV | ID | worst saturation margin |", "|---|---|---|---|---|---|---|---|"]
        for tag, point in result["points"].items():
            if "failed" in point:
                continue
            nodes = point["nodes"]
            name, margin = point["worst"]
            out.append(f"| {tag} | {point['i_b'] * 1e9:.1f} nA | {point['idd'] * 1e6:.1f} uA | {nodes['in']:.3f} V | "
                       f"{nodes['x']:.3f} V | {nodes['outv']:.3f} V | {nodes['id']:.3f} V | {name} {margin * 1e3:.0f} mV |")
        out.append("")
        if "300k" in result["points"] and "regions" in result["points"]["300k"]:
            regions = result["points"]["300k"]["regions"]
            out += ["| device at 300 kOhm | gm/ID (1/V) | region | saturated | V_DS - V_DSsat |", "|---|---|---|---|---|"]
            for name, item in regions.items():
                must = name in SATURATED
                state = ("yes" if item["margin"] > 0 else "NO") if must else "not required"
                out.append(f"| {name} | {item['gm_id']:.1f} | {item['level']} | {state} | {item['margin'] * 1e3:.0f} mV |")
            out.append("")
        if "enc" in result:
            total = result["enc"]
            out += ["| ENC at 300 kOhm | e rms |", "|---|---|",
                    f"| chain (noise and 1 e pulse through the amplifier and CR-RC^2 of 25 ns) | {total.enc_chain_e:.0f} |",
                    f"| input-referred (OUTV noise over abs(Z_T), CR-RC^2 of 25 ns on the charge) | {total.enc_input_e:.0f} |",
                    f"| row's figure, the larger ({total.row_kind}) | {total.enc_e:.0f} |",
                    f"| aim on the schematic, {ENC_AIM:.0f} e | {_aim(total.enc_e)} |",
                    f"| CR-RC^2 on OUTV directly, for information | {total.enc_direct_e:.0f} |", "",
                    f"Rise time {result.get('rise_ns', float('nan')):.2f} ns, peak {result.get('peak_mv', float('nan')):.2f} mV for 1 fC.", "",
                    f"| device ({total.row_kind} figure) | ENC (e rms) | share of the noise power |", "|---|---|---|"]
            power = total.enc_e ** 2
            for name, value in result["enc_split"].items():
                if value >= 1.0:
                    out.append(f"| {name} | {value:.0f} | {100 * value ** 2 / power:.1f} % |")
            out.append("")
    return "\n".join(out)


def fault_runs(design, work, corners=CORNERS, jobs=2, netlist=sizer.NETLIST, bias=sizer.BIAS):
    """The two spec faults of the plan on copies of the netlist: M1 at W/4, and MP_0 at four times W."""
    with open(netlist) as handle:
        text = handle.read()
    m1 = device_size(text, "M1")
    mp0 = device_size(text, "MP0")
    quarter = variant(text, "M1", w=m1["W"] / 4)
    wide = variant(text, "MP0", w=mp0["W"] * 4, nf=mp0["nf"] * 4)
    return {
        "input_quarter_width": run_variant(design, work, "input_quarter_width", quarter, corners, full=False,
                                           jobs=jobs, bias=bias),
        "mp0_four_times_width": run_variant(design, work, "mp0_four_times_width", wide, corners, full=True,
                                            jobs=jobs, bias=bias),
    }


LIMITS = {"enc": 600.0, "pm_deg": 60.0, "rise_ns": 30.0}
ENC_AIM = 540.0           # e rms on the schematic, leaving room for the wiring and sink capacitance at IN


def failures(results):
    """Every point whose I_B search ended off target, as 'corner R_f: reason'."""
    return [f"{corner} {tag}: {point['failed']}" for corner, result in results.items()
            for tag, point in result["points"].items() if "failed" in point]


def _aim(enc_e):
    return "met" if enc_e <= ENC_AIM else f"missed by {enc_e - ENC_AIM:.1f} e"


def _enc_figures(total):
    return f"{total.enc_chain_e:.0f} / {total.enc_input_e:.0f} / {total.enc_e:.0f}"


def format_faults(clean, faults):
    out = ["## Fault predictions", "",
           "| fault | corner | figure | clean | faulted | limit | fails |", "|---|---|---|---|---|---|---|"]

    def row(fault, corner, figure, base, faulted, limit, fails):
        if base is None or faulted is None:
            out.append(f"| {fault} | {corner} | {figure} | | failed | {limit} | no figure |")
        else:
            out.append(f"| {fault} | {corner} | {figure} | {base} | {faulted} | {limit} | {'yes' if fails else 'no'} |")

    for corner in clean:
        base = clean[corner]
        quarter = faults["input_quarter_width"][corner]
        figure = "ENC at 300 kOhm, chain / input-referred / larger (e)"
        if "enc" in base and "enc" in quarter:
            row("M1 at W/4", corner, figure, _enc_figures(base["enc"]), _enc_figures(quarter["enc"]), 600,
                quarter["enc"].enc_e > LIMITS["enc"])
        else:
            row("M1 at W/4", corner, figure, None, None, 600, False)
        wide = faults["mp0_four_times_width"][corner]
        for tag in ("150k", "300k", "450k"):
            clean_point, wide_point = base["points"].get(tag, {}), wide["points"].get(tag, {})
            if "pm_loop" in clean_point and "pm_loop" in wide_point:
                row("MP_0 at 4 W", corner, f"PM at {tag} (deg; two-pole {wide_point['model'].phase_margin:.1f})",
                    f"{clean_point['pm_loop']:.1f}", f"{wide_point['pm_loop']:.1f}", 60,
                    wide_point["pm_loop"] < LIMITS["pm_deg"])
            else:
                row("MP_0 at 4 W", corner, f"PM at {tag} (deg)", None, None, 60, False)
        if "rise_ns" in base and "rise_ns" in wide and "model" in wide["points"].get("300k", {}):
            predicted = wide["points"]["300k"]["model"].rise_time * 1e9
            row("MP_0 at 4 W", corner, f"rise at 300k (ns; two-pole {predicted:.1f})", f"{base['rise_ns']:.2f}",
                f"{wide['rise_ns']:.2f}", 30, wide["rise_ns"] > LIMITS["rise_ns"])
        else:
            row("MP_0 at 4 W", corner, "rise at 300k (ns)", None, None, 30, False)
    out.append("")
    return "\n".join(out)


# LINEARITY AT THE SCHEMATIC LEVEL
LIN_CHARGES = (0.5e-15, 1e-15, 2e-15, 3e-15, 4.5e-15, 6e-15, 8e-15, 10e-15, 12e-15)
LIN_I_B = 300e-9
LIN_SPACING = 400e-9       # s between pulses; OUTV settles in about 300 ns
LIN_WIDTH = 1e-9


def lin_deck(corner, netlist, bias, c_in, c_out):
    """One transient with the nine charges as a pulse train drawn from IN, I_B fixed at 300 nA."""
    points = ["0 0"]
    for k, charge in enumerate(LIN_CHARGES):
        start = 50e-9 + k * LIN_SPACING
        current = charge / LIN_WIDTH
        points += [f"{start:.4e} 0", f"{start + 0.1e-9:.4e} {current:.4e}",
                   f"{start + LIN_WIDTH:.4e} {current:.4e}", f"{start + LIN_WIDTH + 0.1e-9:.4e} 0"]
    stop = 50e-9 + len(LIN_CHARGES) * LIN_SPACING
    lines = bench("linearity run", corner, netlist, bias, c_in, c_out, f"{LIN_I_B:g}", ["vfb in fb 0"],
                  "iin in 0 pwl(" + " ".join(points) + ")") + [
        f"tran 0.1n {stop:.4e}",
        "wrdata lin.dat v(outv)",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def inl(charges, peaks):
    """Largest residual from the least-squares line through (charge, peak), over the largest peak, in %."""
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if len(charges) != len(peaks) or len(charges) < 3:
        raise ValueError("the linearity fit needs three or more charges, each with its peak")
    if not np.all(np.isfinite(peaks)):
        raise ValueError("a peak is not a finite number")
    slope, offset = np.polyfit(charges, peaks, 1)
    residual = peaks - (slope * charges + offset)
    full_scale = peaks[np.argmax(np.abs(charges))]
    if full_scale == 0:
        raise ValueError("the full-scale peak is zero")
    return 100.0 * float(np.max(np.abs(residual)) / abs(full_scale))


def lin_peaks(path):
    columns = _columns(path)
    time, outv = columns[0][1], columns[1][1]
    peaks = []
    for k in range(len(LIN_CHARGES)):
        start = 50e-9 + k * LIN_SPACING
        window = (time >= start - 5e-9) & (time < start + LIN_SPACING - 10e-9)
        before = (time >= start - 20e-9) & (time < start - 1e-9)
        if not window.any() or not before.any():
            raise ngspice.SimulationError(f"{path}: no samples around pulse {k + 1}")
        baseline = float(np.mean(outv[before]))
        peaks.append(float(np.max(np.abs(outv[window] - baseline))))
    return peaks


def run_lin(design, work, corners=CORNERS, jobs=2, netlist=sizer.NETLIST, bias=sizer.BIAS):
    c_in, c_out = design["inputs"]["c_in"], design["inputs"]["c_out"]

    def one(corner):
        folder = os.path.join(work, f"lin_{corner}")
        ngspice.run(lin_deck(corner, os.path.abspath(netlist), os.path.abspath(bias), c_in, c_out), folder, "lin")
        peaks = lin_peaks(os.path.join(folder, "lin.dat"))
        return corner, {"peaks": peaks, "inl_pct": inl(LIN_CHARGES, peaks)}

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, corners))


def format_lin(results):
    out = ["## Linearity at I_B = 300 nA (schematic)", "",
           "| corner | " + " | ".join(f"{q * 1e15:g} fC" for q in LIN_CHARGES) + " | INL |",
           "|---|" + "---|" * (len(LIN_CHARGES) + 1)]
    for corner, item in results.items():
        out.append(f"| {corner} | " + " | ".join(f"{p * 1e3:.2f}" for p in item["peaks"]) + f" | {item['inl_pct']:.2f} % |")
    out += ["", "Peaks of OUTV in mV, charges drawn from IN (the polarity that raises I_f), one pulse train.", ""]
    return "\n".join(out)
