import argparse
import copy
import math
import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bigrid.sizing import enc, ngspice
from bigrid.tia import report, sizer

COMMAND = "python3 -m bigrid.tia.study"
WORK = "/tmp/study"
OUT = os.path.join(sizer.ROOT, "doc")
JOBS = 2                  # ngspice processes at once
ENC_LIMIT = 600.0         # e rms, the enc row at R_f = 300 kOhm

M1_FINGER_W = 5.0         # um, kept through the width sweep
M1_WIDTHS = (40.0, 80.0, 170.0, 300.0, 450.0, 600.0)   # um
M1_LENGTHS = (0.15, 0.18, 0.25, 0.5)                  # um
I_D_VALUES = (100e-6, 120e-6, 150e-6, 170e-6, 185e-6)
C_IN_VALUES = (0.0, 2e-12, 4e-12, 6e-12, 8e-12, 10e-12)
SLOPE_FLOOR = 2e-12       # F, the slope fit takes C_IN from here up
PAPER_SLOPE = 30.0        # e rms/pF, the paper's measured slope
PAPER_GM = 7e-3           # S, the paper's input transconductance at 400 uA
CORNERS = ("tt", "ss", "ff")
SPLIT_TOLERANCE = 0.01    # sources against their device's total noise power

# DEVICE GROUPS
# Every device of the split must have a row in the budget; M1 is split by source apart.
SPLIT_GROUPS = (("M1", ("M1",)), ("MD2", ("MD2",)), ("MP_f", ("MPF",)), ("MB2 stack", ("MB2A", "MB2B")))
BUDGET_GROUPS = (("M2", ("M2",)), ("MD2", ("MD2",)), ("MD1", ("MD1",)), ("MP_f", ("MPF",)),
                 ("MP_0", ("MP0",)), ("MB2 stack", ("MB2A", "MB2B")), ("MB1 stack", ("MB1A", "MB1B")),
                 ("gate filters", ("CFD", "CFB", "RFD", "RFB")))
M1_ROWS = ("M1 thermal", "M1 1/f", "M1 other")
SOURCE_DEVICES = ("M1", "MD2", "MPF", "MB2A", "MB2B")
DISPLAY = {"MPF": "MP_f", "MP0": "MP_0"}  # netlist name to the plan's name
BUDGET_ROWS = M1_ROWS + tuple(name for name, _ in BUDGET_GROUPS)


class StudyError(RuntimeError):
    pass


# ARITHMETIC
def noise_slope(c_in, enc_e, floor=SLOPE_FLOOR):
    """Slope (e rms/pF) and intercept (e rms) of a straight line through the points at C_IN >= FLOOR."""
    c_in = np.asarray(c_in, dtype=float)
    enc_e = np.asarray(enc_e, dtype=float)
    if c_in.ndim != 1 or c_in.shape != enc_e.shape:
        raise StudyError(f"{c_in.size} C_IN values against {enc_e.size} ENC values")
    if not (np.all(np.isfinite(c_in)) and np.all(np.isfinite(enc_e))):
        raise StudyError("a C_IN or ENC value of the slope fit is not finite")
    keep = c_in >= floor * (1 - 1e-9)
    if np.unique(c_in[keep]).size < 2:
        raise StudyError(f"the slope needs two C_IN values at or above {floor * 1e12:g} pF, "
                         f"{np.unique(c_in[keep]).size} given")
    slope, intercept = np.polyfit(c_in[keep] * 1e12, enc_e[keep], 1)
    return float(slope), float(intercept)


def shares(enc_by_name):
    """Each entry's share (%) of the summed noise power; the entries' order does not matter."""
    if not enc_by_name:
        raise StudyError("no devices to share the noise among")
    for name, value in enc_by_name.items():
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise StudyError(f"the ENC of {name} is {value!r}, not a number of at least 0")
    total = math.fsum(value ** 2 for value in enc_by_name.values())
    if total <= 0:
        raise StudyError("the devices hold no noise power")
    return {name: 100.0 * value ** 2 / total for name, value in enc_by_name.items()}


def quadrature(values):
    return math.sqrt(math.fsum(value ** 2 for value in values))


def three(value):
    """A number to three significant figures, without an exponent."""
    if value == 0:
        return "0"
    rounded = float(f"{value:.3g}")
    decimals = max(2 - math.floor(math.log10(abs(rounded))), 0)
    return f"{rounded:.{decimals}f}"


# READING A RESULT
def enc_of(result, label):
    """The ENC (e rms) at R_f = 300 kOhm of one corner's result, refused when the search missed."""
    if not isinstance(result, dict):
        raise StudyError(f"{label}: no result")
    point = result.get("points", {}).get("300k")
    if point is None:
        raise StudyError(f"{label}: no point at R_f = 300 kOhm in the result")
    if "failed" in point:
        raise StudyError(f"{label}: {point['failed']}")
    total = result.get("enc")
    if total is None:
        raise StudyError(f"{label}: no ENC in the result")
    try:
        value = total.enc_e                 # the row's figure, the larger of chain and input-referred
    except (AttributeError, TypeError, ValueError):
        value = None
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise StudyError(f"{label}: the ENC {value!r} is not a positive number")
    return float(value)


def group_split(split, groups, label):
    """ENC of each group of devices, added in power."""
    if not isinstance(split, dict) or not split:
        raise StudyError(f"{label}: no ENC split by device in the result")
    out = {}
    for name, members in groups:
        missing = [member for member in members if member not in split]
        if missing:
            raise StudyError(f"{label}: no ENC of {', '.join(missing)} in the split")
        out[name] = quadrature(split[member] for member in members)
    return out


def source_split(folder, design, device="M1"):
    """ENC of one device's channel thermal noise, its 1/f noise and its other sources together, on the row's figure.

    read_run keeps only each device's total, so the sources are read from noise.dat here and must
    add up to that total.
    """
    noise_path = os.path.join(folder, "noise.dat")
    run = enc.read_run([noise_path, os.path.join(folder, "ac_300k.dat")], output="outv")
    columns = dict(enc.read_columns(noise_path))
    total_name = "onoise." + report.instance(device, design["devices"][device]["model"])
    if total_name not in columns:
        raise StudyError(f"{noise_path}: no column {total_name}")
    prefix = total_name + "."
    sources = {name[len(prefix):]: values for name, values in columns.items() if name.startswith(prefix)}
    for needed in ("id", "1overf"):
        if needed not in sources:
            raise StudyError(f"{noise_path}: no column {prefix}{needed}")
    rest = [values ** 2 for name, values in sources.items() if name not in ("id", "1overf")]
    spectra = {"thermal": sources["id"], "1/f": sources["1overf"],
               "other": np.sqrt(np.sum(rest, axis=0)) if rest else np.zeros_like(run.freq)}
    try:
        kind = enc.enc_from_data(run.freq, run.onoise, run.transfer).row_kind
        split = enc.enc_by_device(run.freq, spectra, run.transfer, onoise=columns[total_name],
                                  tolerance=SPLIT_TOLERANCE, kind=kind)
    except ValueError as error:
        raise StudyError(f"{noise_path}: {device}'s sources: {error}") from None
    return {name: item.enc_e for name, item in split.items()}


def log_values(point):
    if "values" not in point:
        with open(os.path.join(point["folder"], "sizing.out")) as handle:
            point["values"] = ngspice.values(handle.read())
    return point["values"]


def op_value(point, device, field):
    key = f"op_300k_{device}_{field}"
    values = log_values(point)
    if key not in values:
        raise StudyError(f"{point['label']}: no {field} of {device} in the log")
    return values[key]


def summary(point):
    """ENC, its split, the supply current and the operating point of one run, or why it has none."""
    if "error" in point:
        return {"failed": point["error"]}
    try:
        result = point["result"]
        enc_e = enc_of(result, point["label"])
        op = result["points"]["300k"]
        out = {
            "enc": enc_e, "enc_chain": result["enc"].enc_chain_e, "enc_input": result["enc"].enc_input_e,
            "split": group_split(result.get("enc_split"), SPLIT_GROUPS, point["label"]),
            "idd": op["idd"], "i_b": op["i_b"], "worst": op["worst"], "rise_ns": result.get("rise_ns"),
            "gm_id_m1": op["regions"]["M1"]["gm_id"], "g_m1": op["parts"]["g_m1"],
            "cgg_m1": op_value(point, "M1", "cgg"), "id_m1": op_value(point, "M1", "id"),
            "id_md2": op_value(point, "MD2", "id"),
            "unsaturated": [DISPLAY.get(name, name) for name, item in op["regions"].items()
                            if name in report.SATURATED and item["margin"] <= 0],
        }
    except StudyError as error:
        return {"failed": str(error)}
    return out


# RUNS
def simulate(label, design, work, corner="tt", netlist=sizer.NETLIST, bias=sizer.BIAS):
    """One corner of one design; a failed run is kept with its reason."""
    clear(os.path.join(work, corner))
    try:
        results = report.run_all(design, work, (corner,), jobs=1, netlist=netlist, bias=bias, full=False)
    except (ngspice.SimulationError, ValueError) as error:
        return {"label": label, "error": failure_reason(str(error), os.path.join(work, corner))}
    # run_corner writes each corner into WORK/<corner>
    return {"label": label, "result": results[corner], "folder": os.path.join(work, corner),
            "design": design, "corner": corner}


def clear(folder):
    """Remove the data of an earlier run, because the analysis reads noise.dat whenever it exists."""
    if not os.path.isdir(folder):
        return
    for name in os.listdir(folder):
        if name.endswith(".dat") or name.startswith("sizing."):
            os.remove(os.path.join(folder, name))


def failure_reason(message, folder):
    """The kit's parameter check when it stopped the run, else the runner's message."""
    for name in ("sizing.out", "sizing.err"):
        path = os.path.join(folder, name)
        if not os.path.exists(path):
            continue
        with open(path) as handle:
            for line in handle:
                if "Pclm" in line or "Fatal" in line:
                    return f"ngspice stopped: {line.strip()}"
    return message


def write_netlist(work, name, text):
    os.makedirs(work, exist_ok=True)
    path = os.path.join(work, f"{name}.spice")
    with open(path, "w") as handle:
        handle.write(text)
    return path


def widths(m1):
    """The width sweep, with the committed width when its fingers are of the sweep's width."""
    committed = [m1["W"]] if math.isclose(m1["W"] / m1["nf"], M1_FINGER_W) else []
    return sorted({*M1_WIDTHS, *committed})


def lengths(m1):
    return sorted({*M1_LENGTHS, m1["L"]})


def plan(design, work):
    """Every run of the study as (key, callable), the committed tt run first."""
    with open(sizer.NETLIST) as handle:
        text = handle.read()
    m1 = report.device_size(text, "M1")
    jobs = [("clean_tt", lambda: simulate("committed, tt", design, os.path.join(work, "clean"), "tt"))]
    for corner in CORNERS[1:]:
        jobs.append((f"clean_{corner}", lambda c=corner: simulate(f"committed, {c}", design,
                                                                   os.path.join(work, "clean"), c)))

    # M1 WIDTH AND LENGTH
    for width in widths(m1):
        fingers = round(width / M1_FINGER_W)
        if math.isclose(width, m1["W"]) and fingers == m1["nf"]:
            continue
        path = write_netlist(os.path.join(work, "enc_m1"), f"w{width:g}",
                             report.variant(text, "M1", w=width, nf=fingers))
        jobs.append((f"w_{width:g}", lambda p=path, w=width: simulate(
            f"M1 W = {w:g} um", design, os.path.join(work, "enc_m1", f"w{w:g}"), netlist=p)))
    for length in lengths(m1):
        if math.isclose(length, m1["L"]):
            continue
        path = write_netlist(os.path.join(work, "enc_m1"), f"l{length:g}", report.variant(text, "M1", l=length))
        jobs.append((f"l_{length:g}", lambda p=path, l=length: simulate(
            f"M1 L = {l:g} um", design, os.path.join(work, "enc_m1", f"l{l:g}"), netlist=p)))

    # C_IN
    for c_in in C_IN_VALUES:
        changed = copy.deepcopy(design)
        changed["inputs"]["c_in"] = c_in
        jobs.append((f"c_{c_in * 1e12:g}", lambda d=changed, c=c_in: simulate(
            f"C_IN = {c * 1e12:g} pF", d, os.path.join(work, "enc_cin", f"c{c * 1e12:g}p"))))

    # I_D, EACH RESIZED
    for i_d in I_D_VALUES:
        key = f"i_{i_d * 1e6:g}"
        folder = os.path.join(work, "enc_id", f"i{i_d * 1e6:g}u")
        try:
            resized = sizer.size(i_d=i_d)
            os.makedirs(folder, exist_ok=True)
            netlist = os.path.join(folder, f"{sizer.CELL}.spice")
            bias = os.path.join(folder, "bias.inc")
            sizer.write_views(resized, schematic_path=os.path.join(folder, f"{sizer.CELL}.sch"), netlist_path=netlist)
            sizer.write_bias(resized, path=bias, command=COMMAND)
        except (ValueError, ngspice.SimulationError, OSError) as error:
            jobs.append((key, lambda e=str(error), i=i_d: {"label": f"I_D = {i * 1e6:g} uA",
                                                            "error": f"sizing failed: {e}"}))
            continue
        jobs.append((key, lambda d=resized, f=folder, n=netlist, b=bias, i=i_d: dict(
            simulate(f"I_D = {i * 1e6:g} uA", d, f, netlist=n, bias=b), sized=d)))

    # M1 AT A QUARTER OF ITS WIDTH
    quarter = write_netlist(os.path.join(work, "fault"), "m1_quarter", report.variant(text, "M1", w=m1["W"] / 4))
    for corner in CORNERS:
        jobs.append((f"quarter_{corner}", lambda c=corner: simulate(
            f"M1 at W/4, {c}", design, os.path.join(work, "fault", "m1_quarter"), c, netlist=quarter)))
    jobs.append(("fault_runs_tt", lambda: fault_cross_check(design, os.path.join(work, "fault_runs"))))
    return jobs, m1


def fault_cross_check(design, work):
    try:
        faults = report.fault_runs(design, work, ("tt",), jobs=1)
    except (ngspice.SimulationError, ValueError) as error:
        return {"label": "report.fault_runs, tt", "error": str(error)}
    # run_variant runs each fault in WORK/<fault name>/<corner>
    return {"label": "report.fault_runs, tt", "result": faults["input_quarter_width"]["tt"],
            "folder": os.path.join(work, "input_quarter_width", "tt")}


def run(jobs, count=JOBS, log=print):
    def one(job):
        key, action = job
        started = time.monotonic()
        point = action()
        state = "failed" if "error" in point else "done"
        log(f"{key}: {state} in {time.monotonic() - started:.1f} s")
        return key, point

    with ThreadPoolExecutor(max_workers=count) as pool:
        return dict(pool.map(one, jobs))


# STUDIES
def study_m1(points, m1):
    rows_w, rows_l = [], []
    for width in widths(m1):
        fingers = round(width / M1_FINGER_W)
        same = math.isclose(width, m1["W"]) and fingers == m1["nf"]
        rows_w.append({"w": width, "nf": fingers, "l": m1["L"], "committed": same,
                       **summary(points["clean_tt" if same else f"w_{width:g}"])})
    for length in lengths(m1):
        same = math.isclose(length, m1["L"])
        rows_l.append({"w": m1["W"], "nf": int(m1["nf"]), "l": length, "committed": same,
                       **summary(points["clean_tt" if same else f"l_{length:g}"])})
    return rows_w, rows_l


def study_id(points):
    rows = []
    for i_d in I_D_VALUES:
        point = points[f"i_{i_d * 1e6:g}"]
        row = {"i_d": i_d, **summary(point)}
        if "sized" in point:
            device = point["sized"]["devices"]["M1"]
            row["m1_w"] = device["finger_w"] * device["fingers"] * device["units"]
            row["v_cas"] = point["sized"]["bias"]["v_cas"]
        rows.append(row)
    return rows


def study_cin(points):
    rows = [{"c_in": c_in, **summary(points[f"c_{c_in * 1e12:g}"])} for c_in in C_IN_VALUES]
    good = [row for row in rows if "failed" not in row]
    c_in = [row["c_in"] for row in good]
    slope, intercept = noise_slope(c_in, [row["enc"] for row in good])
    slopes = {name: noise_slope(c_in, [row["split"][name] for row in good])[0] for name, _ in SPLIT_GROUPS}
    return rows, slope, intercept, slopes


def budget(point):
    """The committed design's ENC by device at one corner, M1 split by source."""
    if "error" in point:
        raise StudyError(f"{point['label']}: {point['error']}")
    label = point["label"]
    result = point["result"]
    total = enc_of(result, label)
    split = result.get("enc_split")
    groups = group_split(split, BUDGET_GROUPS + (("M1", ("M1",)),), label)
    covered = {member for _, members in BUDGET_GROUPS for member in members} | {"M1"}
    extra = sorted(set(split) - covered)
    if extra:
        raise StudyError(f"{label}: {', '.join(extra)} have no row in the budget")
    sources = source_split(point["folder"], point["design"], "M1")
    m1 = quadrature(sources.values())
    if abs(m1 ** 2 / groups.pop("M1") ** 2 - 1) > SPLIT_TOLERANCE:
        raise StudyError(f"{label}: M1's sources add up to {m1:.1f} e, not to its total in the split")
    rows = {"M1 thermal": sources["thermal"], "M1 1/f": sources["1/f"], "M1 other": sources["other"], **groups}
    return {"enc": total, "enc_chain": result["enc"].enc_chain_e, "enc_input": result["enc"].enc_input_e,
            "rows": rows, "shares": shares(rows), "worst": result["points"]["300k"]["worst"]}


def study_fault(points):
    rows = []
    for corner in CORNERS:
        clean = summary(points[f"clean_{corner}"])
        faulted = summary(points[f"quarter_{corner}"])
        rows.append({"corner": corner, "clean": clean, "faulted": faulted})
    cross = summary(points["fault_runs_tt"])
    return rows, cross


# PLOTS
def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def _figure(pyplot, columns=1):
    figure, axes = pyplot.subplots(1, columns, figsize=(6, 4), dpi=100)
    return figure, axes


def _save(figure, pyplot, path):
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    pyplot.close(figure)


def _good(rows, key):
    chosen = [row for row in rows if "failed" not in row]
    return [row[key] for row in chosen], [row["enc"] for row in chosen]


def plot_m1(rows_w, rows_l, path):
    pyplot = _pyplot()
    figure, (left, right) = _figure(pyplot, 2)
    for axes, rows, key, label in ((left, rows_w, "w", "M1 W (um), L = %g um" % rows_w[0]["l"]),
                                   (right, rows_l, "l", "M1 L (um), W = %g um" % rows_l[0]["w"])):
        x, y = _good(rows, key)
        axes.plot(x, y, "o-", color="C0")
        committed = [row for row in rows if row["committed"] and "failed" not in row]
        axes.plot([row[key] for row in committed], [row["enc"] for row in committed], "s", color="C3",
                  label="committed")
        for row in rows:
            if "failed" in row:
                axes.axvline(row[key], color="0.6", linestyle=":", linewidth=1)
        axes.axhline(ENC_LIMIT, color="C3", linestyle="--", linewidth=1)
        axes.set_xlabel(label)
        axes.grid(True, alpha=0.3)
    left.set_xscale("log")
    left.set_xticks([row["w"] for row in rows_w], [f"{row['w']:g}" for row in rows_w], fontsize=8, rotation=45)
    left.minorticks_off()
    left.set_ylabel("ENC (e rms), R_f 300 kOhm, tt")
    right.legend(loc="best", fontsize=8)
    _save(figure, pyplot, path)


def plot_id(rows, path):
    pyplot = _pyplot()
    figure, axes = _figure(pyplot)
    good = [row for row in rows if "failed" not in row]
    axes.plot([row["i_d"] * 1e6 for row in good], [row["enc"] for row in good], "o-", label="ENC")
    axes.axhline(ENC_LIMIT, color="C3", linestyle="--", linewidth=1, label="ENC limit")
    axes.set_xlabel("I_D target of size() (uA)")
    axes.set_ylabel("ENC (e rms), R_f 300 kOhm, tt")
    axes.grid(True, alpha=0.3)
    supply = axes.twinx()
    supply.plot([row["i_d"] * 1e6 for row in good], [row["idd"] * 1e6 for row in good], "s--", color="C2",
                label="I(VDD)")
    supply.axhline(sizer.I_D_SUPPLY_MAX * 1e6, color="C2", linestyle=":", linewidth=1, label="supply limit")
    supply.set_ylim(0, 1.1 * sizer.I_D_SUPPLY_MAX * 1e6)
    supply.set_ylabel("I(VDD) (uA)")
    lines = axes.get_legend_handles_labels()
    more = supply.get_legend_handles_labels()
    axes.legend(lines[0] + more[0], lines[1] + more[1], loc="best", fontsize=8)
    _save(figure, pyplot, path)


def plot_cin(rows, slope, intercept, path):
    pyplot = _pyplot()
    figure, axes = _figure(pyplot)
    good = [row for row in rows if "failed" not in row]
    c = np.array([row["c_in"] * 1e12 for row in good])
    axes.plot(c, [row["enc"] for row in good], "o-", color="k", label="total")
    for index, (name, _) in enumerate(SPLIT_GROUPS):
        axes.plot(c, [row["split"][name] for row in good], ".-", color=f"C{index}", label=name)
    fit = np.array([SLOPE_FLOOR * 1e12, c.max()])
    axes.plot(fit, intercept + slope * fit, ":", color="0.4", label=f"fit, {slope:.1f} e/pF")
    axes.axhline(ENC_LIMIT, color="C3", linestyle="--", linewidth=1)
    axes.set_xlabel("C_IN (pF)")
    axes.set_ylabel("ENC (e rms), R_f 300 kOhm, tt")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="upper left", fontsize=8)
    _save(figure, pyplot, path)


def plot_budget(budgets, path):
    pyplot = _pyplot()
    figure, axes = _figure(pyplot)
    names = list(BUDGET_ROWS)
    y = np.arange(len(names))
    height = 0.8 / len(budgets)
    for index, (corner, item) in enumerate(budgets.items()):
        axes.barh(y + (index - (len(budgets) - 1) / 2) * height, [item["rows"][name] for name in names],
                  height, label=f"{corner}, total {item['enc']:.0f} e")
    axes.set_yticks(y, names, fontsize=8)
    axes.invert_yaxis()
    axes.set_xlabel("ENC (e rms), R_f 300 kOhm")
    axes.grid(True, axis="x", alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    _save(figure, pyplot, path)


# DOCUMENT
def _state(row):
    if "failed" in row:
        return None
    parts = []
    if row["enc"] > ENC_LIMIT:
        parts.append("ENC over 600 e")
    if row["unsaturated"]:
        parts.append("not saturated: " + ", ".join(row["unsaturated"]))
    return "; ".join(parts) or "ok"


def _worst(row):
    name, margin = row["worst"]
    return f"{DISPLAY.get(name, name)} {three(margin * 1e3)} mV"


def table_m1(rows, first):
    out = [f"| {first} | nf | ENC (e) | M1 (e) | g_m1 (mS) | M1 g_m/I_D (1/V) | M1 C_gg (pF) | "
           "least saturation margin | remark |", "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        size = three(row["w"] if first.startswith("W") else row["l"]) + (" (committed)" if row["committed"] else "")
        if "failed" in row:
            out.append(f"| {size} | {row['nf']} | failed | | | | | | {row['failed']} |")
            continue
        out.append(f"| {size} | {row['nf']} | {three(row['enc'])} | {three(row['split']['M1'])} | "
                   f"{three(row['g_m1'] * 1e3)} | {three(row['gm_id_m1'])} | {three(row['cgg_m1'] * 1e12)} | "
                   f"{_worst(row)} | {_state(row)} |")
    return out


def table_id(rows):
    out = ["| I_D target (uA) | M1 W (um) | V_CAS (V) | ENC (e) | I(VDD) (uA) | MD2 I_D (uA) | M1 I_D (uA) | "
           "M1 g_m/I_D (1/V) | least saturation margin | remark |", "|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        head = f"| {three(row['i_d'] * 1e6)} | {three(row['m1_w']) if 'm1_w' in row else ''} | " \
               f"{three(row['v_cas']) if 'v_cas' in row else ''} |"
        if "failed" in row:
            out.append(f"{head} failed | | | | | | {row['failed']} |")
            continue
        out.append(f"{head} {three(row['enc'])} | {three(row['idd'] * 1e6)} | {three(abs(row['id_md2']) * 1e6)} | "
                   f"{three(row['id_m1'] * 1e6)} | {three(row['gm_id_m1'])} | {_worst(row)} | {_state(row)} |")
    return out


def table_cin(rows):
    names = [name for name, _ in SPLIT_GROUPS]
    out = ["| C_IN (pF) | ENC (e) | " + " | ".join(f"{name} (e)" for name in names) + " | remark |",
           "|---|---|" + "---|" * len(names) + "---|"]
    for row in rows:
        if "failed" in row:
            out.append(f"| {three(row['c_in'] * 1e12)} | failed |" + " |" * len(names) + f" {row['failed']} |")
            continue
        out.append(f"| {three(row['c_in'] * 1e12)} | {three(row['enc'])} | "
                   + " | ".join(three(row["split"][name]) for name in names) + f" | {_state(row)} |")
    return out


def table_budget(budgets):
    corners = list(budgets)
    out = ["| device | " + " | ".join(f"{corner} (e) | {corner} share" for corner in corners) + " |",
           "|---|" + "---|---|" * len(corners)]
    for name in BUDGET_ROWS:
        out.append(f"| {name} | " + " | ".join(
            f"{three(budgets[c]['rows'][name])} | {three(budgets[c]['shares'][name])} %" for c in corners) + " |")
    out.append("| total | " + " | ".join(f"{three(budgets[c]['enc'])} | 100 %" for c in corners) + " |")
    return out


def _pair(row):
    return f"{three(row['enc_chain'])} / {three(row['enc_input'])}"


def table_fault(rows):
    out = ["| corner | clean, chain / input-referred (e) | M1 at W/4, chain / input-referred (e) | "
           "clean ENC (e) | M1 at W/4 (e) | change | W/4 over 600 e | W/4 M1 g_m/I_D (1/V) |",
           "|---|---|---|---|---|---|---|---|"]
    for row in rows:
        clean, faulted = row["clean"], row["faulted"]
        if "failed" in clean or "failed" in faulted:
            reason = clean.get("failed") or faulted.get("failed")
            out.append(f"| {row['corner']} | failed | | | | | | {reason} |")
            continue
        change = 100 * (faulted["enc"] / clean["enc"] - 1)
        out.append(f"| {row['corner']} | {_pair(clean)} | {_pair(faulted)} | {three(clean['enc'])} | {three(faulted['enc'])} | "
                   f"{'+' if change >= 0 else ''}{three(change)} % | {'yes' if faulted['enc'] > ENC_LIMIT else 'no'} | "
                   f"{three(faulted['gm_id_m1'])} |")
    return out


def commit_line(root=sizer.ROOT, command=COMMAND):
    try:
        head = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"], capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "-C", root, "diff", "--quiet", "HEAD", "--"]).returncode != 0
    except (OSError, subprocess.CalledProcessError) as error:
        raise StudyError(f"git cannot name the commit of {root}: {error}") from None
    return f"Run: {command} at commit {head}" + (", with uncommitted changes in the tree" if dirty else "")


def table_sources(sources):
    out = ["| device at tt | thermal (e) | 1/f (e) | other (e) |", "|---|---|---|---|"]
    for device, split in sources.items():
        out.append(f"| {DISPLAY.get(device, device)} | {three(split['thermal'])} | {three(split['1/f'])} | "
                   f"{three(split['other'])} |")
    return out


def document(run_line, m1, rows_w, rows_l, rows_id, cin, budgets, sources, faults, cross, seconds):
    rows_cin, slope, intercept, slopes = cin
    tt = budgets["tt"]
    clean_tt = next(row for row in rows_w + rows_l if row["committed"])
    scaled = slopes["M1"] * math.sqrt(clean_tt["g_m1"] / PAPER_GM)
    lines = [
        f"<!-- Generated by `{COMMAND}` (bigrid.tia.study); edit the study, not this file. -->",
        "",
        run_line,
        "",
        "# Noise study of bigrid_tia",
        "",
        "Every figure below is the ENC (e rms) of the committed bigrid_tia netlist at R_f = 300 kOhm, from the "
        "sizing bench with full=False (I_B search, .op, .ac, .noise, .tran), in the kit's compatibility mode. "
        "Each is the larger of two figures with CR-RC^2 of 25 ns: the chain (noise and 1 e pulse both through "
        "the amplifier and the shaper) and the input-referred one (OUTV noise over abs(Z_T), shaped on the "
        "charge signal). The split by device is taken on the larger. The corner is tt and C_IN is 5 pF unless "
        "a table says otherwise. A size that ngspice or the I_B search refused is listed as failed with its "
        "reason.",
        "",
        f"The committed design gives {three(tt['enc'])} e at tt against the 600 e limit "
        f"(chain {three(tt['enc_chain'])} e, input-referred {three(tt['enc_input'])} e).",
        "",
        "## M1 width and length",
        "",
        f"The width sweep keeps {three(M1_FINGER_W)} um fingers at L = {three(m1['L'])} um, and the length "
        f"sweep keeps W = {three(m1['W'])} um in {int(m1['nf'])} fingers.",
        "",
    ]
    lines += table_m1(rows_w, "W (um)") + [""] + table_m1(rows_l, "L (um)")
    lines += ["", "![ENC against M1's size](sizing_enc_m1.png)", ""]
    lines += [
        "## Drain current",
        "",
        "Each I_D is a new design from size(), with its own schematic, netlist and bias. I(VDD) is the "
        f"bench's supply current at R_f = 300 kOhm, which holds I_D, the 1:{sizer.RATIO} reference and I_B.",
        "",
    ]
    lines += table_id(rows_id) + ["", "![ENC against I_D](sizing_enc_id.png)", ""]
    lines += [
        "## Input capacitance",
        "",
        f"A straight line through the points from {three(SLOPE_FLOOR * 1e12)} pF up gives a noise slope of "
        f"{three(slope)} e/pF and {three(intercept)} e at C_IN = 0, against the {three(PAPER_SLOPE)} e/pF "
        "that the paper measured (section 4, 400 uA in T1, 7 mS, 45 ns rise time).",
        "",
        "The same fit on each device's share gives "
        + ", ".join(f"{name} {three(value)} e/pF" for name, value in slopes.items())
        + f". M1 alone runs at g_m1 = {three(clean_tt['g_m1'] * 1e3)} mS, and its white series noise scaled as "
        f"1/sqrt(g_m) to the paper's {three(PAPER_GM * 1e3)} mS would give {three(scaled)} e/pF. MD2 adds a "
        f"series slope of its own ({three(slopes['MD2'])} e/pF), because its channel noise enters OUTV as M1's "
        "does (review item D15). The paper took its slope at R_f = 580 kOhm with a 45 ns rise time and "
        "does not give its shaper's time constant, so the comparison is approximate.",
        "",
    ]
    lines += table_cin(rows_cin) + ["", "![ENC against C_IN](sizing_enc_cin.png)", ""]
    lines += [
        "## Budget by device",
        "",
        "M1 is split into its channel thermal noise, its 1/f noise and its other sources (gate current and "
        "terminal resistances). Shares are of the noise power.",
        "",
    ]
    lines += table_budget(budgets) + [""]
    lines += ["The largest devices split by source at tt:", ""] + table_sources(sources) + [""]
    lines += ["| corner | least saturation margin |", "|---|---|"]
    lines += [f"| {corner} | {_worst(item)} |" for corner, item in budgets.items()]
    lines += ["", "![ENC budget by device](sizing_budget.png)", ""]
    lines += [
        "## Input device at a quarter of its width",
        "",
        f"M1 is drawn at W = {three(m1['W'] / 4)} um with its {int(m1['nf'])} fingers, as the fault run of the "
        "sizing report does.",
        "",
    ]
    lines += table_fault(faults) + [""]
    quarter_tt = faults[0]["faulted"]
    if "failed" in cross:
        lines.append(f"The sizing report's own fault run at tt failed ({cross['failed']}).")
    elif "failed" not in quarter_tt:
        lines.append(f"The sizing report's own fault run gives {three(cross['enc'])} e at tt, against "
                     f"{three(quarter_tt['enc'])} e here.")
    lines += ["", f"The study took {seconds:.0f} s with {JOBS} ngspice processes.", ""]
    return "\n".join(lines)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND, description="the noise study of bigrid_tia")
    parser.add_argument("--work", default=WORK, help="ngspice run folders")
    parser.add_argument("--out", default=OUT, help="folder of the plots and sizing_study.md")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    try:
        run_line = commit_line()
        design = sizer.read_params()
        jobs, m1 = plan(design, arguments.work)
        points = run(jobs)
        rows_w, rows_l = study_m1(points, m1)
        rows_id = study_id(points)
        rows_cin, slope, intercept, slopes = study_cin(points)
        budgets = {corner: budget(points[f"clean_{corner}"]) for corner in CORNERS}
        sources = {device: source_split(points["clean_tt"]["folder"], design, device) for device in SOURCE_DEVICES}
        faults, cross = study_fault(points)
    except (StudyError, ValueError, ngspice.SimulationError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1

    os.makedirs(arguments.out, exist_ok=True)
    plot_m1(rows_w, rows_l, os.path.join(arguments.out, "sizing_enc_m1.png"))
    plot_id(rows_id, os.path.join(arguments.out, "sizing_enc_id.png"))
    plot_cin(rows_cin, slope, intercept, os.path.join(arguments.out, "sizing_enc_cin.png"))
    plot_budget(budgets, os.path.join(arguments.out, "sizing_budget.png"))
    seconds = time.monotonic() - started
    text = document(run_line, m1, rows_w, rows_l, rows_id, (rows_cin, slope, intercept, slopes), budgets, sources,
                    faults, cross, seconds)
    with open(os.path.join(arguments.out, "sizing_study.md"), "w") as handle:
        handle.write(text)
    print(text)
    print(f"total run time {seconds:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
