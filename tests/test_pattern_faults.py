import json
import os
import subprocess
import sys

import klayout.db as kdb
import pytest

from bigrid.tia.blocks import BLOCKS
from conftest import patched_copy

# every cell that the patched generator draws differently must fail the centroid check; a cell
# it refuses to draw is listed with the reason it gives
FAULTS = {
    "rows_stacked_reversed": {"refused": {}, "missed": []},
    # a MOS capacitor's drain and source are one net, so its upper rows unflipped draw a capacitor
    # of the same nets and the same centroid, which no check can fail; each RC filter sub-block
    # holds one
    "upper_rows_unflipped": {"refused": {}, "missed": ["cap_nfet_01v8_lvt_w2_l2_f8", "cap_nfet_01v8_lvt_w5_l4_f84",
                                                       "cap_pfet_01v8_lvt_w2_l2_f8", "cap_pfet_01v8_lvt_w5_l4_f84",
                                                       "tia_filter_b", "tia_filter_d"]},
}

DRIVER = """
import json, os, sys
from bigrid import cells, checks
from bigrid.views.cell import write_views
from bigrid.design import select_backend
from bigrid.tia import blocks

backend, reason = select_backend("laygo2")
for folder in ("gds", "spice", "lef"):
    os.makedirs(os.path.join("out", folder), exist_ok=True)
found = {}
for kind, entry in cells.read_params("cells/prims.toml"):
    if kind in ("ring", "row"):
        continue
    try:
        cell = cells.build(backend, kind, entry)
    except ValueError as error:
        found[entry["name"]] = {"refused": str(error)}
        continue
    write_views(cell, "out", kind, entry, reason)
    found[cell.name] = {"failures": checks.run(f"out/gds/{cell.name}.gds")}
for name in blocks.BLOCKS:
    try:
        blocks.write_all("out", backend_name="laygo2", only=[name], log=lambda line: None)
    except ValueError as error:
        found[name] = {"refused": str(error)}
        continue
    found[name] = {"failures": checks.run(f"out/gds/{name}.gds")}
json.dump(found, sys.stdout)
"""


def planted(tmp_path, fault):
    """Each array, mirror, pair and passive and each sub-block of bigrid_tia, drawn by a copy of
    bigrid with the fault's patch applied."""
    copy, env = patched_copy(tmp_path, fault)
    run = subprocess.run([sys.executable, "-c", DRIVER], cwd=copy, env=env, capture_output=True, text=True,
                         timeout=900)
    assert run.returncode == 0, run.stderr[-3000:]
    return copy, json.loads(run.stdout)


def drawn_alike(first, second):
    layouts = []
    for path in (first, second):
        layout = kdb.Layout()
        layout.read(path)
        layouts.append(layout)
    keys = {(info.layer, info.datatype) for layout in layouts
            for info in (layout.get_info(k) for k in layout.layer_indexes())}
    for key in keys:
        regions = []
        for layout in layouts:
            index = layout.find_layer(*key)
            top = layout.top_cell()
            regions.append(kdb.Region() if index is None else kdb.Region(top.begin_shapes_rec(index)))
        if not (regions[0] ^ regions[1]).is_empty():
            return False
    return True


@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_pattern_fault_fails_the_centroid_check(tmp_path, built, fault):
    copy, found = planted(tmp_path, fault)
    clean = os.path.join(built["laygo2"][0], "gds")
    refused = {name: entry["refused"] for name, entry in found.items() if "refused" in entry}
    assert sorted(refused) == sorted(FAULTS[fault]["refused"])
    for name, reason in FAULTS[fault]["refused"].items():
        assert reason in refused[name]
    assert set(BLOCKS) <= set(found)

    # the cell named in the review item, then every cell drawn otherwise than on a clean copy
    assert any(": centroid: " in line for line in found["mirror_n_1to1_cc"]["failures"])
    missed, unchanged = [], []
    for name, entry in sorted(found.items()):
        if "refused" in entry:
            continue
        if drawn_alike(os.path.join(clean, f"{name}.gds"), str(copy / "out" / "gds" / f"{name}.gds")):
            unchanged.append(name)
            assert entry["failures"] == [], name
        elif not any(": centroid: " in line for line in entry["failures"]):
            missed.append(name)
    print(f"{fault}: {len(found) - len(refused) - len(unchanged)} cells drawn otherwise, {len(missed)} missed, "
          f"{len(unchanged)} drawn alike, {len(refused)} refused")
    assert missed == FAULTS[fault]["missed"]
    assert len(unchanged) < len(found)
