import argparse
import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from bigrid.sizing import ngspice

# CHARACTERISATION CONDITIONS
# Each device is swept at the finger width bigrid_tia draws it at, because the kit's compatibility
# mode bins a finger on its own width: polarity, then L in um for each finger width in um.
DEVICES = {
    "nfet_01v8_lvt": ("n", {5.0: (0.15, 0.18, 0.25, 0.5)}),
    "nfet_03v3_nvt": ("n", {5.0: (0.5, 0.9)}),          # the kit bins stop at L = 0.908 um
    "pfet_01v8_lvt": ("p", {1.0: (0.35, 0.5, 1.0), 5.0: (4.0,)}),
    "pfet_01v8": ("p", {5.0: (0.35, 0.5, 1.0, 2.0)}),
    "nfet_01v8": ("n", {0.5: (0.5, 1.0, 4.0, 8.0, 20.0)}),
}
CORNERS = ("tt", "ss", "ff")
TEMPERATURE = 27.0
VDS = 0.6
TOP = 1.2                                      # PMOS source and bulk rail
VGS_FIRST = 0.1
VGS_LAST = 1.2
VGS_STEPS = 45                                 # 46 rows per L
NOISE_LOW = 10e3
NOISE_HIGH = 10e6

COLUMNS = ("l_um", "vgs", "id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "vdsat",
           "gm_id", "id_w", "sid_10k", "sid_10M")
SIMULATED = ("id", "gm", "gds", "gmb", "cgg", "cgs", "cgd", "vth", "vdsat", "sid_10k", "sid_10M")
LOGARITHMIC = ("id", "gm", "gds", "gmb", "gm_id", "id_w", "sid_10k", "sid_10M")
MAGNITUDES = ("id", "vth", "vdsat")            # taken as magnitudes for PMOS
TABLES = os.path.join(os.path.dirname(os.path.abspath(__file__)), "tables")
COMMAND = "python3 -m bigrid.sizing.gmid generate"

# Operating point expressions of the inner BSIM4 instance. The instance's cgg,
# cgs and cgd leave out the overlap capacitances, so they are added here to
# give the capacitance a circuit sees at the gate.
EXPRESSIONS = {
    "id": "{m}[id]",
    "gm": "{m}[gm]",
    "gds": "{m}[gds]",
    "gmb": "{m}[gmbs]",
    "cgg": "{m}[cgg] + {m}[cgso] + {m}[cgdo] + {m}[cgbo]",
    "cgs": "{m}[cgso] - {m}[cgs]",
    "cgd": "{m}[cgdo] - {m}[cgd]",
    "vth": "{m}[vth]",
    "vdsat": "{m}[vdsat]",
}


def model(device, number):
    """The inner BSIM4 instance of subcircuit xmNUMBER, as ngspice names it."""
    return f"@m.xm{number}.msky130_fd_pr__{device}"


def vgs_grid():
    return VGS_FIRST + (VGS_LAST - VGS_FIRST) * np.arange(VGS_STEPS + 1) / VGS_STEPS


def widths(device):
    return tuple(DEVICES[device][1])


def lengths(device, width):
    return DEVICES[device][1][width]


def file_name(device, width, corner):
    tag = f"{width:g}".replace(".", "p")
    return f"{device}_w{tag}_{corner}.csv"


# DECK
def deck(device, width, corner):
    polarity = DEVICES[device][0]
    lengths_um = lengths(device, width)
    grid = vgs_grid()
    lines = [f"* gm/ID sweep of sky130_fd_pr__{device}, W {width:g} um, corner {corner}",
             ngspice.lib_line(corner),
             f".temp {TEMPERATURE:g}"]
    if polarity == "n":
        source = "0"
        gate = grid
        lines.append(f"vdrain d 0 {VDS:g}")
    else:
        source = "top"
        gate = TOP - grid
        lines += [f"vtop top 0 {TOP:g}", f"vdrain d 0 {TOP - VDS:g}"]
    lines.append(f"vgate g 0 dc {gate[0]:.9g} ac 1")

    # one sensed instance per L, the sense current copied to v(outK) by a 1 ohm CCVS
    for number, length in enumerate(lengths_um, start=1):
        lines += [f"vsense{number} d d{number} 0",
                  f"xm{number} d{number} g {source} {source} sky130_fd_pr__{device} "
                  f"w={width:g} l={length:g} nf=1",
                  f"hsense{number} out{number} 0 vsense{number} 1"]

    count = len(grid)
    ramp = f"{VGS_FIRST:g} + {VGS_LAST - VGS_FIRST:g} * vector({count}) / {VGS_STEPS}"
    control = [".control", "set num_threads=1", "setplot const",
               f"let gate = {ramp}" if polarity == "n" else f"let gate = {TOP:g} - ({ramp})"]
    zeros = f"let {{}} = 0 * vector({count})"
    names = [f"q_{column}_{number}" for number in range(1, len(lengths_um) + 1)
             for column in SIMULATED]
    control += [zeros.format(name) for name in names]
    control += ["let idx = 0", f"while idx < {count}",
                "let now = gate[idx]", "alter vgate dc = $&now", "op"]
    for number in range(1, len(lengths_um) + 1):
        instance = model(device, number)
        for column, expression in EXPRESSIONS.items():
            control.append(f"let const.q_{column}_{number}[$&idx] = "
                           + expression.format(m=instance))
    for number in range(1, len(lengths_um) + 1):
        control += [f"noise v(out{number}) vgate lin 2 {NOISE_LOW:g} {NOISE_HIGH:g}",
                    "setplot previous",
                    f"let const.q_sid_10k_{number}[$&idx] = onoise_spectrum[0]^2",
                    f"let const.q_sid_10M_{number}[$&idx] = onoise_spectrum[1]^2"]
    control += ["destroy all", "let idx = idx + 1", "end"]

    # copy into a plot with a scale, because wrdata writes nothing from const
    control += ["setplot new", "let r_gate = const.gate", "setscale r_gate"]
    control += [f"let r_{name} = const.{name}" for name in names]
    control += ["set wr_vecnames", "set wr_singlescale",
                "wrdata sweep.dat " + " ".join(f"r_{name}" for name in names),
                ".endc", ".end"]
    return "\n".join(lines + control) + "\n"


def characterise(device, width, corner, folder):
    """Run one sweep and return its rows as a list of dicts, one per (L, V_GS)."""
    polarity = DEVICES[device][0]
    lengths_um = lengths(device, width)
    name = file_name(device, width, corner)[:-len(".csv")]
    sweep = os.path.join(folder, "sweep.dat")
    if os.path.exists(sweep):
        os.remove(sweep)
    ngspice.run(deck(device, width, corner), folder, name)
    wanted = ["r_gate"] + [f"r_q_{column}_{number}" for number in range(1, len(lengths_um) + 1)
                           for column in SIMULATED]
    data = ngspice.read_table(sweep, wanted)
    grid = vgs_grid()
    gate = grid if polarity == "n" else TOP - grid
    if len(data["r_gate"]) != len(grid):
        raise ngspice.SimulationError(f"{name}: {len(data['r_gate'])} rows, {len(grid)} expected")
    worst = float(np.max(np.abs(np.array(data["r_gate"]) - gate)))
    if worst > 1e-6:
        raise ngspice.SimulationError(f"{name}: the gate voltages of sweep.dat are off by {worst:g} V")
    rows = []
    for number, length in enumerate(lengths_um, start=1):
        for index, vgs in enumerate(grid):
            row = {"l_um": length, "vgs": vgs}
            for column in SIMULATED:
                value = data[f"r_q_{column}_{number}"][index]
                if polarity == "p" and column in MAGNITUDES:
                    value = abs(value)
                row[column] = value
            row["gm_id"] = row["gm"] / row["id"] if row["id"] > 0 else math.nan
            row["id_w"] = row["id"] / width
            for column in LOGARITHMIC:
                if not row[column] > 0:
                    raise ngspice.SimulationError(
                        f"{name}: L {length:g} um, V_GS {vgs:.4f} V: {column} = {row[column]:g}, "
                        f"a positive value expected")
            rows.append(row)
    return rows


def write_csv(path, device, width, corner, rows, out):
    heading = (f"# Generated by '{COMMAND} --out {out}' for sky130_fd_pr__{device}, "
               f"corner {corner}, {TEMPERATURE:g} C, W {width:g} um nf 1, |V_DS| {VDS:g} V, "
               f"ngspice in the kit's compatibility mode; do not edit")
    lines = [heading, ",".join(COLUMNS)]
    for row in rows:
        lines.append(",".join(f"{row[column]:.7g}" for column in COLUMNS))
    partial = path + ".part"
    with open(partial, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    os.replace(partial, path)


def generate(out, jobs=2, work=None, log=print):
    work = work or os.path.join("/tmp", "gmid")
    os.makedirs(out, exist_ok=True)
    runs = [(device, width, corner) for device in DEVICES for width in widths(device) for corner in CORNERS]

    def one(run):
        device, width, corner = run
        started = time.monotonic()
        name = file_name(device, width, corner)
        rows = characterise(device, width, corner, os.path.join(work, name[:-len(".csv")]))
        path = os.path.join(out, name)
        write_csv(path, device, width, corner, rows, out)
        log(f"{path}: {len(rows)} rows, {os.path.getsize(path)} bytes, "
            f"{time.monotonic() - started:.1f} s")

    failures = []
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(one, run): run for run in runs}
        for future, (device, width, corner) in futures.items():
            try:
                future.result()
            except ngspice.SimulationError as error:
                failures.append(f"{device} W {width:g} um {corner}: {error}")
    if failures:
        raise ngspice.SimulationError("; ".join(failures))


# LOADER
class Table:
    """The rows of one device, finger width, corner and L, as numpy arrays by column name.

    id, gm, gds, gmb, the capacitances and the noise densities are of one finger W_UM wide.
    """

    def __init__(self, device, corner, l_um, columns, w_um):
        self.device = device
        self.corner = corner
        self.l_um = l_um
        self.columns = columns
        self.w_um = w_um

    def __getitem__(self, column):
        return self.columns[column]

    def __len__(self):
        return len(self.columns["vgs"])


def read(path):
    """Every row of a table file by L, each field checked."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such table") from None
    if not lines or not lines[0].startswith("#"):
        raise ValueError(f"{path}:1: the generator's comment line is missing")
    if len(lines) < 2:
        raise ValueError(f"{path}: no header line")
    header = [field.strip() for field in lines[1].split(",")]
    missing = [column for column in COLUMNS if column not in header]
    if missing:
        raise ValueError(f"{path}:2: no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[2:], start=3):
        fields = line.split(",")
        if len(fields) != len(header):
            raise ValueError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        row = {}
        for name, field in zip(header, fields):
            try:
                value = float(field)
            except ValueError:
                raise ValueError(f"{path}:{number}: {name} {field.strip()!r} is not a number") from None
            if not math.isfinite(value):
                raise ValueError(f"{path}:{number}: {name} = {field.strip()} is not finite")
            row[name] = value
        rows.append((number, row))
    if not rows:
        raise ValueError(f"{path}: no rows")

    by_length = {}
    for number, row in rows:
        by_length.setdefault(row["l_um"], []).append((number, row))
    tables = {}
    for length, group in by_length.items():
        vgs = [row["vgs"] for _, row in group]
        for (number, _), before, after in zip(group[1:], vgs, vgs[1:]):
            if not after > before:
                raise ValueError(f"{path}:{number}: V_GS {after:g} V does not rise from {before:g} V "
                                 f"(L {length:g} um)")
        if len(group) < 2:
            raise ValueError(f"{path}: L {length:g} um has a single row")
        tables[length] = {column: np.array([row[column] for _, row in group]) for column in COLUMNS}
    return tables


def swept_width(path):
    """The finger width that a table's comment line states ('W 5 um nf 1')."""
    with open(path) as handle:
        heading = handle.readline()
    match = re.search(r"\bW ([0-9.]+) um nf 1\b", heading)
    if not match:
        raise ValueError(f"{path}:1: the comment line does not state the swept width as 'W <um> um nf 1'")
    return float(match.group(1))


def load(device, corner, l, w, folder=None):
    """The table of DEVICE at CORNER, L and finger width W (um) from FOLDER (the committed tables by default)."""
    if device not in DEVICES:
        raise ValueError(f"unknown device {device!r}; tabulated are {', '.join(DEVICES)}")
    if corner not in CORNERS:
        raise ValueError(f"corner {corner!r} is not tabulated; use one of {', '.join(CORNERS)}")
    width = next((known for known in widths(device) if math.isclose(known, w, rel_tol=0, abs_tol=1e-6)), None)
    if width is None:
        have = ", ".join(f"{known:g}" for known in widths(device))
        raise ValueError(f"{device} is not tabulated at a finger width of {w:g} um; have {have} um")
    path = os.path.join(folder or TABLES, file_name(device, width, corner))
    tables = read(path)
    stated = swept_width(path)
    if not math.isclose(stated, width, rel_tol=0, abs_tol=1e-6):
        raise ValueError(f"{path}:1: swept at another finger width, W {stated:g} um, not {width:g} um")
    for length, columns in tables.items():
        if math.isclose(length, l, rel_tol=0, abs_tol=1e-6):
            ratio = columns["id_w"] * width / columns["id"]
            if np.any(np.abs(ratio - 1) > 1e-4):
                raise ValueError(f"{path}: ID/W is not ID over {width:g} um at L {length:g} um, so the table "
                                 f"was swept at another finger width")
            return Table(device, corner, length, columns, width)
    have = ", ".join(f"{length:g}" for length in sorted(tables))
    raise ValueError(f"{path}: L {l:g} um is not tabulated; have {have} um")


# LOOKUPS
def _interpolate(table, index, fraction):
    """Every column between rows INDEX and INDEX + 1, log-linear in V_GS for the positive ones."""
    point = {}
    for column in COLUMNS:
        low, high = table[column][index], table[column][index + 1]
        if column in LOGARITHMIC and low > 0 and high > 0:
            point[column] = float(math.exp(math.log(low) + fraction * (math.log(high) - math.log(low))))
        else:
            point[column] = float(low + fraction * (high - low))
    return point


def at_vgs(table, vgs):
    """Every quantity at V_GS (magnitude for PMOS) inside the tabulated range."""
    grid = table["vgs"]
    if not grid[0] <= vgs <= grid[-1]:
        raise ValueError(f"V_GS {vgs:g} V lies outside the table's {grid[0]:g} to {grid[-1]:g} V "
                         f"({table.device}, {table.corner}, L {table.l_um:g} um)")
    index = min(int(np.searchsorted(grid, vgs, side="right")) - 1, len(grid) - 2)
    fraction = (vgs - grid[index]) / (grid[index + 1] - grid[index])
    point = _interpolate(table, index, fraction)
    point["vgs"] = float(vgs)
    return point


def falling_span(table):
    """First and last row from the gm/ID peak down to its least value at higher V_GS."""
    ratio = table["gm_id"]
    first = int(np.argmax(ratio))
    last = first + int(np.argmin(ratio[first:]))
    if last == first:
        raise ValueError(f"{table.device}, {table.corner}, L {table.l_um:g} um: gm/ID never falls "
                         f"from its peak")
    return first, last


def at_gm_id(table, gm_id):
    """Every quantity where gm/ID (1/V) takes GM_ID, from weak to strong inversion.

    gm/ID can stall for a few rows on its way down (pfet_01v8 at L 2 um near
    17.6 1/V), so the lowest V_GS past the peak that reaches GM_ID is taken.
    """
    first, last = falling_span(table)
    ratio = table["gm_id"]
    if not ratio[last] <= gm_id <= ratio[first]:
        raise ValueError(f"gm/ID {gm_id:g} 1/V lies outside the table's {ratio[last]:g} to "
                         f"{ratio[first]:g} 1/V ({table.device}, {table.corner}, L {table.l_um:g} um)")
    index = first
    while ratio[index + 1] > gm_id:
        index += 1

    # gm/ID is log-linear in V_GS between rows, like every positive column
    if ratio[index + 1] == ratio[index]:
        fraction = 0.0
    else:
        fraction = math.log(gm_id / ratio[index]) / math.log(ratio[index + 1] / ratio[index])
    point = _interpolate(table, index, fraction)
    point["gm_id"] = float(gm_id)
    return point


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m bigrid.sizing.gmid")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("generate", help="run the sweeps and write the tables")
    command.add_argument("--out", required=True)
    command.add_argument("--jobs", type=int, default=2)
    command.add_argument("--work", help="run folders (default /tmp/gmid)")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error("--jobs must be at least 1")
    started = time.monotonic()
    try:
        generate(arguments.out, arguments.jobs, arguments.work)
    except ngspice.SimulationError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 1
    count = sum(len(widths(device)) for device in DEVICES) * len(CORNERS)
    print(f"gmid: {count} tables in {time.monotonic() - started:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def at_id_w(table, id_w):
    """Every quantity at the current density ID/W (A/um), which rises with V_GS."""
    density = table["id_w"]
    if not density[0] <= id_w <= density[-1]:
        raise ValueError(f"ID/W {id_w:.3g} A/um lies outside the table's {density[0]:.3g} to "
                         f"{density[-1]:.3g} A/um ({table.device}, {table.corner}, L {table.l_um:g} um)")
    if np.any(np.diff(density) <= 0):
        raise ValueError(f"ID/W does not rise with V_GS ({table.device}, {table.corner}, L {table.l_um:g} um)")
    vgs = float(np.interp(math.log(id_w), np.log(density), table["vgs"]))
    return at_vgs(table, vgs)
