"""Batch ngspice runs on the SKY130 kit's models, one thread each."""

import math
import os
import re
import subprocess

import numpy as np

CORNERS = ("tt", "ss", "ff", "sf", "fs")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
# The kit's compatibility mode, as its spinit sets it: without it ngspice bins a device of nf
# fingers on its total W instead of W/nf.
SPICEINIT = ("set ngbehavior=hsa\n"
             "set ng_nomodcheck\n"
             "set num_threads=1\n")
MODE_LINE = "Compatibility modes selected: hs a"
NO_MODE = "No compatibility mode selected"
ERROR = re.compile(r"^[ \t]*(Error|ERROR)\b|could not find a valid modelname|singular matrix|"
                   r"Timestep too small|doAnalyses: (?!OK)|simulation\(s\) aborted|^[ \t]*meas\b.*\bfailed!", re.M)


class SimulationError(RuntimeError):
    pass


def kit_library():
    """The kit's combined model library, which loads several times faster than libs.tech/ngspice's."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = os.path.join(root, "sky130A", "libs.tech", "combined", "sky130.lib.spice")
    if not os.path.isfile(path):
        raise SimulationError(f"the kit's model library is missing: {path}")
    return path


def lib_line(corner):
    if corner not in CORNERS:
        raise SimulationError(f"unknown corner {corner!r}; use one of {', '.join(CORNERS)}")
    return f".lib {kit_library()} {corner}"


def check_mode(log, where):
    """Refuse a log that does not note the kit's compatibility mode, or notes that no mode was selected.

    The second case catches a deck that echoes the mode line itself.
    """
    notes = [line.strip() for line in log.splitlines() if line.strip().startswith("Note:")]
    if NO_MODE in log or f"Note: {MODE_LINE}" not in notes:
        raise SimulationError(f"{where}: the log lacks '{MODE_LINE}', so multi-finger devices were "
                              f"binned on their total W; run ngspice with the kit's .spiceinit in its folder")


def run(deck, folder, name, timeout=600):
    """Write DECK as FOLDER/NAME.sp beside the kit's .spiceinit, run ngspice in FOLDER and return its log."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    env = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        # stdout and stderr apart: interleaved, an error note can split a value line
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, env=env,
                              stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                              text=True, timeout=timeout)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{path}: ngspice ran past {timeout} s") from None
    log = done.stdout
    with open(os.path.join(folder, f"{name}.out"), "w") as handle:
        handle.write(log)
    with open(os.path.join(folder, f"{name}.err"), "w") as handle:
        handle.write(done.stderr)
    bad = ERROR.search(log) or ERROR.search(done.stderr)
    if done.returncode != 0 or bad:
        where = bad.group(0) if bad else f"exit {done.returncode}"
        raise SimulationError(f"{path}: ngspice failed ({where.strip()}); log in {name}.out and {name}.err")
    check_mode(log, f"{path}")
    return log


def values(log, names=None):
    """The 'name = number' lines of a log; every name asked for must be there and finite."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    for name in names or ():
        if name not in found:
            raise SimulationError(f"no value for {name} in the log")
        if not math.isfinite(found[name]):
            raise SimulationError(f"{name} = {found[name]} is not a finite number")
    return found


def read_wrdata(path):
    """Every column of a wrdata file (with wr_singlescale and wr_vecnames) as (name, array), every line parsed."""
    try:
        with open(path) as handle:
            lines = [(number, line.split()) for number, line in enumerate(handle, start=1) if line.strip()]
    except FileNotFoundError:
        raise SimulationError(f"{path}: no such data file") from None
    if not lines:
        raise SimulationError(f"{path}: empty data file")
    _, header = lines[0]
    if len(lines) < 2:
        raise SimulationError(f"{path}: no data rows")
    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise SimulationError(f"{path}:{number}: {len(fields)} fields, {len(header)} expected")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise SimulationError(f"{path}:{number}: {field!r} is not a number") from None
            if not math.isfinite(value):
                raise SimulationError(f"{path}:{number}: a value is not finite ({field})")
            row.append(value)
        rows.append(row)
    data = np.array(rows)
    return [(name, data[:, index]) for index, name in enumerate(header)]


def read_table(path, columns):
    """The named columns of a wrdata file, as lists."""
    found = dict(read_wrdata(path))
    missing = [column for column in columns if column not in found]
    if missing:
        raise SimulationError(f"{path}: no column {missing[0]!r} (has {' '.join(found)})")
    return {column: list(found[column]) for column in columns}
