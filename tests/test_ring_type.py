import json
import os
import shutil
import subprocess
import sys

import pytest

from bigrid import checks
from bigrid.checks.layout import CheckError, Part
from bigrid.checks.ring import expected_type
from bigrid.cli import build_all

from conftest import PARAMS, patched_copy

RESISTORS = ["res_xhigh_po_0p35_sq20_seg2", "res_xhigh_po_0p35_sq389_seg15"]
NMOS = "array_1d_nfet_01v8_w1_l0p15"
PMOS = "array_cc_pfet_01v8_w2_l0p5"
RING = "ring_ntap_least"


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ring_type")
    build_all(PARAMS, str(folder), "laygo2", only=[RESISTORS[0], NMOS, PMOS, RING], log=lambda line: None)
    return folder


def edited(clean, tmp_path, name, edit):
    """The ring check's failure lines on a copy of a built cell whose sidecar EDIT has changed."""
    shutil.copy(clean / "gds" / f"{name}.gds", tmp_path)
    with open(clean / "gds" / f"{name}.json") as handle:
        record = json.load(handle)
    edit(record)
    with open(tmp_path / f"{name}.json", "w") as handle:
        json.dump(record, handle)
    return checks.run(str(tmp_path / f"{name}.gds"), checks=["ring"])


# EXPECTED TYPE FROM THE SIDECAR
@pytest.mark.parametrize("record, wanted", [
    ({"kind": "resistor", "resistor": {}}, ("substrate", "psdm")),
    ({"kind": "array", "device": "nfet_01v8"}, ("substrate", "psdm")),
    ({"kind": "capacitor", "device": "nfet_01v8_lvt"}, ("substrate", "psdm")),
    ({"kind": "array", "device": "pfet_01v8"}, ("nwell", "nsdm")),
    ({"kind": "block", "device": "pfet_01v8_lvt"}, ("nwell", "nsdm")),
    ({"kind": "ring"}, None),
])
def test_expected_type(record, wanted):
    record["rings"] = [{"implant": "nsdm", "well": "nwell"}]
    assert expected_type(Part("", record, "cell.json")) == wanted


@pytest.mark.parametrize("record, says", [
    ({"kind": "array"}, "neither a device nor a resistor"),
    ({"kind": "array", "device": "nfet_01v8_typo"}, "'nfet_01v8_typo' is not a sky130 device"),
    ({"kind": "array", "device": 7}, "7 is not a sky130 device"),
    ({"kind": "array", "device": None}, "None is not a sky130 device"),
    ({"kind": "array", "device": "sky130_fd_pr__nfet_01v8"}, "is not a sky130 device"),
    ({"kind": "resistor", "resistor": {}, "device": "nfet_01v8"}, "both a resistor and a device"),
    ({}, "neither a device nor a resistor"),
])
def test_a_type_that_cannot_be_told_is_refused(record, says):
    with pytest.raises(CheckError, match=says):
        expected_type(Part("", record, "cell.json"))


# BUILT CELLS
@pytest.mark.parametrize("name", [RESISTORS[0], NMOS, PMOS, RING])
def test_clean_cell_passes(clean, name):
    assert checks.run(str(clean / "gds" / f"{name}.gds"), checks=["ring"]) == []


def test_nmos_array_whose_sidecar_says_nsdm_fails(clean, tmp_path):
    def nsdm(record):
        record["rings"][0].update(implant="nsdm", well="nwell")

    failures = edited(clean, tmp_path, NMOS, nsdm)
    assert any("the sidecar gives well nwell and implant nsdm" in line for line in failures), failures


@pytest.mark.parametrize("name, device, says", [
    (PMOS, "nfet_01v8", "tap is nsdm in the nwell, but an NMOS device (nfet_01v8) takes a p+ tap (psdm) "
                        "in the substrate"),
    (NMOS, "pfet_01v8", "tap is psdm in the substrate, but a PMOS device (pfet_01v8) takes an n+ tap (nsdm) "
                        "in an nwell"),
])
def test_ring_that_agrees_with_its_sidecar_but_not_its_device_fails(clean, tmp_path, name, device, says):
    def swap(record):
        record["device"] = device

    failures = edited(clean, tmp_path, name, swap)
    assert failures and all(": ring: ring 0 (" in line for line in failures), failures
    assert any(says in line for line in failures), failures


@pytest.mark.parametrize("name, edit, says", [
    (NMOS, lambda record: record.update(device="nfet_typo"), "'nfet_typo' is not a sky130 device"),
    (NMOS, lambda record: record.pop("device"), "neither a device nor a resistor"),
    (RESISTORS[0], lambda record: record.pop("resistor"), "neither a device nor a resistor"),
    (RING, lambda record: record.update(kind="row"), "neither a device nor a resistor"),
])
def test_garbled_or_missing_device_fails(clean, tmp_path, name, edit, says):
    failures = edited(clean, tmp_path, name, edit)
    assert len(failures) == 1 and ": ring: cannot run, " in failures[0] and says in failures[0], failures


# PLANTED FAULT
def test_resistor_ring_ntype_fails_the_ring_check(tmp_path):
    copy, env = patched_copy(tmp_path, "resistor_ring_ntype")
    command = [sys.executable, "-m", "bigrid.cli", "build", "--params", "cells/prims.toml", "--out", "out",
               "--backend", "laygo2", "--only", *RESISTORS]
    run = subprocess.run(command, cwd=copy, env=env, capture_output=True, text=True, timeout=600)
    assert run.returncode == 0, run.stdout[-3000:] + run.stderr[-3000:]
    for name in RESISTORS:
        failures = checks.run(os.path.join(copy, "out", "gds", f"{name}.gds"))
        assert failures, name
        assert all(line.startswith(f"{name}: ring: ring 0 (B) tap is nsdm in the nwell, but a poly resistor "
                                   "takes a p+ tap (psdm) in the substrate") for line in failures), failures
