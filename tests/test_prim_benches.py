import math
import os
import re

import pytest

from bigrid.sizing import ngspice
from bigrid.sizing.ngspice import SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = os.path.join(ROOT, "cells")
MIRROR_DECK = os.path.join(ROOT, "benches", "mirror.sp")
DIFFPAIR_DECK = os.path.join(ROOT, "benches", "diffpair.sp")
MIRROR_N = "mirror_n_1to4_w8_l4"
DIFFPAIR = "diffpair_nfet_01v8_lvt_w1_l0p5"

# Reference 1 unit against output 4 units, and two fingers a unit in every cell here
N = 4 / 1
FINGERS = 2

# At equal drain voltages the ratio is the unit count alone. 0.1 % leaves room
# for the solver's tolerance and is a 250th of the 25 % a lost unit gives.
RATIO_TOLERANCE = 1e-3
# A tenth of the 0.5 mV limit. One B unit lost moves the offset by at least
# U_T ln(4/3), which is the subthreshold figure with n = 1.
VOS_TOLERANCE_MV = 0.05
THERMAL_VOLTAGE_MV = 1000 * 1.380649e-23 * 300.15 / 1.602176634e-19

FIGURE = re.compile(r"^\s*(\w+)\s*=(.*)$")


# RUNNER

def instantiated(deck):
    """The subcircuit names of the deck's X lines, .control left out."""
    names, control = [], False
    for line in deck.splitlines():
        words = line.split()
        first = words[0].lower() if words else ""
        if first == ".control":
            control = True
        elif first == ".endc":
            control = False
        elif first.startswith("x") and not control:
            names.append([word for word in words if "=" not in word][-1])
    return list(dict.fromkeys(names))


def simulate(deck_path, folder, cells=(CELLS,)):
    """Run a bench on schematics at tt, 1.2 V and 27 C as signoff does, and return the log.

    The first folder of CELLS that holds NAME.spice gives each cell the deck
    instantiates; a cell found nowhere is left for ngspice to refuse.
    """
    with open(deck_path) as handle:
        title, body = handle.read().split("\n", 1)
    includes = []
    for name in instantiated(body):
        found = [os.path.join(place, f"{name}.spice") for place in cells
                 if os.path.isfile(os.path.join(place, f"{name}.spice"))]
        if found:
            includes.append(f".include {found[0]}")
    deck = "\n".join([title, ngspice.lib_line("tt"), ".temp 27", ".param vdd=1.2", *includes, body])
    return ngspice.run(deck, str(folder), os.path.splitext(os.path.basename(deck_path))[0])


def figures(log, names):
    """Every value printed under each name, in order. A missing name or a value that is not one finite number fails."""
    found = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, text = match.group(1), match.group(2).strip()
        try:
            value = float(text)
        except ValueError:
            raise SimulationError(f"{name} = {text!r} is not a number") from None
        if not math.isfinite(value):
            raise SimulationError(f"{name} = {text} is not finite")
        found.setdefault(name, []).append(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"no value for {missing[0]} in the log")
    return found


def without_last_unit(cell, prefix, folder):
    """A copy of the cell's netlist in FOLDER with the last unit of the device PREFIX deleted."""
    with open(os.path.join(CELLS, f"{cell}.spice")) as handle:
        lines = handle.read().splitlines()
    fingers = [index for index, line in enumerate(lines) if re.match(rf"X{prefix}\d+\s", line)]
    assert len(fingers) >= 2 * FINGERS
    dropped = set(fingers[-FINGERS:]) | ({0} if lines[0].startswith("*") else set())
    kept = [line for index, line in enumerate(lines) if index not in dropped]
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, f"{cell}.spice"), "w") as handle:
        handle.write(f"* {cell} less its last {prefix} unit, written by tests/test_prim_benches.py\n")
        handle.write("\n".join(kept) + "\n")
    return str(folder)


def ratio_matches(ratio, expected):
    return abs(ratio - expected) <= RATIO_TOLERANCE * expected


# MIRROR

@pytest.fixture(scope="module")
def mirror(tmp_path_factory):
    log = simulate(MIRROR_DECK, tmp_path_factory.mktemp("mirror"))
    return figures(log, ["ratio_err_pct", "ratio"])


def test_mirror_ratio_is_the_unit_count(mirror):
    assert len(mirror["ratio"]) == 1
    assert ratio_matches(N * mirror["ratio"][0], N)


def test_mirror_errors_are_under_the_limit(mirror):
    assert len(mirror["ratio_err_pct"]) == 2
    assert all(0 <= error < 1 for error in mirror["ratio_err_pct"])


def test_mirror_with_an_output_unit_lost_fails(tmp_path):
    cells = without_last_unit(MIRROR_N, "MB", tmp_path / "cells")
    found = figures(simulate(MIRROR_DECK, tmp_path / "run", (cells, CELLS)), ["ratio_err_pct", "ratio"])
    assert not ratio_matches(N * found["ratio"][0], N)
    assert ratio_matches(N * found["ratio"][0], 3)
    assert found["ratio_err_pct"][0] > 1


# DIFFERENTIAL PAIR

def test_diffpair_offset_is_zero(tmp_path):
    found = figures(simulate(DIFFPAIR_DECK, tmp_path), ["vos_mv"])
    assert len(found["vos_mv"]) == 1
    assert 0 <= found["vos_mv"][0] <= VOS_TOLERANCE_MV


def test_diffpair_with_a_b_unit_lost_fails(tmp_path):
    cells = without_last_unit(DIFFPAIR, "MB", tmp_path / "cells")
    offset = figures(simulate(DIFFPAIR_DECK, tmp_path / "run", (cells, CELLS)), ["vos_mv"])["vos_mv"][0]
    assert offset > VOS_TOLERANCE_MV
    assert offset >= THERMAL_VOLTAGE_MV * math.log(4 / 3)


# FAILURES

def edited(deck_path, folder, old, new):
    with open(deck_path) as handle:
        text = handle.read()
    assert old in text
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, os.path.basename(deck_path))
    with open(path, "w") as handle:
        handle.write(text.replace(old, new))
    return path


def printed(log, names):
    return [line for line in log.splitlines() if FIGURE.match(line) and FIGURE.match(line).group(1) in names]


def test_missing_cell_prints_no_figure(tmp_path):
    deck = edited(MIRROR_DECK, tmp_path / "deck", f" {MIRROR_N}\n", " mirror_n_absent\n")
    with pytest.raises(SimulationError, match="ngspice failed"):
        simulate(deck, tmp_path / "run")
    with open(tmp_path / "run" / "mirror.out") as handle:
        assert printed(handle.read(), ["ratio_err_pct", "ratio"]) == []


@pytest.mark.parametrize("deck, old, new, names", [
    (MIRROR_DECK, ".param iref_p = 0.5u", ".param iref_p = 20u", ["ratio_err_pct", "ratio"]),
    (DIFFPAIR_DECK, ".param vbias = 0.55", ".param vbias = 0.3", ["vos_mv"]),
], ids=["pmos_reference_below_compliance", "pair_off"])
def test_bias_off_its_point_prints_no_figure(tmp_path, deck, old, new, names):
    log = simulate(edited(deck, tmp_path / "deck", old, new), tmp_path / "run")
    assert printed(log, names) == []
    with pytest.raises(SimulationError, match="no value"):
        figures(log, names)


@pytest.mark.parametrize("log, message", [
    ("ratio_err_pct = 0.1\n", "no value for ratio"),
    ("ratio = 1.0.1\n", "not a number"),
    ("ratio =\n", "not a number"),
    ("ratio = nan\n", "not finite"),
    ("ratio = 1.0\nratio = 1.0x\n", "not a number"),
])
def test_parser_refuses_missing_or_garbled_figures(log, message):
    with pytest.raises(SimulationError, match=message):
        figures(log, ["ratio"])
