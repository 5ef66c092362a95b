
import os

import klayout.db as kdb
import pytest

from bigrid.tech.sky130 import LAYERS

RINGS = {"ring_ptap_4x3": ("psdm", "VSS", False), "ring_ntap_4x3": ("nsdm", "VDD", True),
         "ring_ptap_least": ("psdm", "VSS", False), "ring_ntap_least": ("nsdm", "VDD", True)}


def region(layout, cell, key):
    return kdb.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[key]))).merged()


def ring_faults(path, name, implant, net, in_well):
    layout = kdb.Layout()
    layout.read(path)
    cell = layout.cell(name)
    faults = []
    for key in ("tap", "li1", "met1"):
        merged = region(layout, cell, key)
        polygons = list(merged.each())
        if len(polygons) != 1 or polygons[0].holes() != 1:
            faults.append(f"{key} is not one closed frame")
    tap = region(layout, cell, "tap")
    if not (tap - region(layout, cell, implant)).is_empty():
        faults.append(f"tap outside {implant}")
    other = "nsdm" if implant == "psdm" else "psdm"
    if not (tap & region(layout, cell, other)).is_empty():
        faults.append(f"tap under {other}")
    if in_well and not (tap - region(layout, cell, "nwell")).is_empty():
        faults.append("n+ tap outside the n-well")
    licons = region(layout, cell, "licon") & tap
    mcons = region(layout, cell, "mcon")
    if (licons - region(layout, cell, "li1")).count() or (mcons - region(layout, cell, "met1")).count():
        faults.append("a contact outside its metal")
    if licons.count() < 4:
        faults.append("too few tap contacts")
    labels = [t for t in kdb.Texts(cell.begin_shapes_rec(layout.layer(*LAYERS["met2.label"]))).each()]
    if [t.string for t in labels] != [net]:
        faults.append(f"labels {[t.string for t in labels]}, expected [{net!r}]")
    else:
        strap = region(layout, cell, "met2").interacting(kdb.Region(labels[0].bbox().enlarged(1)))
        if not strap.count():
            faults.append("label off the ring's met2 strap")
        elif (region(layout, cell, "via") & strap & region(layout, cell, "met1")).count() < 2:
            faults.append("the met2 strap has fewer than two vias onto the ring's met1")
    return faults


@pytest.mark.parametrize("name", sorted(RINGS))
def test_ring_cell(built, name):
    folder, _ = built["laygo2"]
    assert ring_faults(os.path.join(folder, "gds", f"{name}.gds"), name, *RINGS[name]) == []


def test_ring_with_a_side_cut_fails(built, tmp_path):
    folder, _ = built["laygo2"]
    layout = kdb.Layout()
    layout.read(os.path.join(folder, "gds", "ring_ptap_4x3.gds"))
    cell = layout.cell("ring_ptap_4x3")
    cell.flatten(True)
    tap = layout.layer(*LAYERS["tap"])
    cut = kdb.Region(cell.bbox()) - kdb.Region(kdb.Box(0, 1000, 400000, 1500))
    kept = kdb.Region(cell.shapes(tap)) & cut
    cell.shapes(tap).clear()
    cell.shapes(tap).insert(kept)
    broken = tmp_path / "cut.gds"
    layout.write(str(broken))
    assert "tap is not one closed frame" in ring_faults(str(broken), "ring_ptap_4x3", *RINGS["ring_ptap_4x3"])


def test_ring_check_needs_its_file(tmp_path):
    with pytest.raises(RuntimeError):
        ring_faults(str(tmp_path / "absent.gds"), "ring_ptap_4x3", *RINGS["ring_ptap_4x3"])
