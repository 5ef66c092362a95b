import json
import os
import tomllib

import klayout.db as kdb
import pytest

from bigrid import cells, checks
from bigrid.backend import own_backend
from bigrid.tech import units
from bigrid.tech.sky130 import LAYERS
from bigrid.views.cell import write_views

from conftest import CASES

BACKEND = own_backend()
STEP = 10       # nm, the placement step in x


def margin_cases():
    with open(os.path.join(CASES, "margins.toml"), "rb") as handle:
        table = tomllib.load(handle)
    return {case["name"]: dict(table["base"], **case) for case in table["case"]}


CASES_BY_NAME = margin_cases()


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    """Every case drawn once with the fallback backend, its GDS and sidecar written."""
    folder = tmp_path_factory.mktemp("margins")
    for sub in ("gds", "spice", "lef"):
        os.makedirs(folder / sub)
    made = {}
    for name, case in CASES_BY_NAME.items():
        params = {key: case[key] for key in ("device", "w", "l", "fingers", "units", "gates", "pattern", "dummies")}
        params.update({key: case[key] for key in ("nets", "bulk") if key in case})
        cell = cells.build_array(BACKEND, dict(params, name=f"margin_{name}"))
        write_views(cell, str(folder), "array", params, "test")
        made[name] = (cell, str(folder / "gds" / f"margin_{name}.gds"))
    return made


def distances(cell, gds):
    """Template edge to the ring's outer edge, and the ring's inner edge to the nearest diffusion,
    on the left and on the right (nm)."""
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.top_cell()
    diffusion = kdb.Region(top.begin_shapes_rec(layout.layer(*LAYERS["diff"]))).bbox()
    ring = cell.record["rings"][0]
    outer, inner = ring["outer"], ring["interior"]
    width = cell.size[0]
    return {"edge_to_ring": (outer[0], width - outer[2]),
            "ring_to_diffusion": (diffusion.left - inner[0], inner[2] - diffusion.right)}


# THE SAME MARGINS AT EVERY LENGTH
@pytest.mark.parametrize("group", ["nfet_01v8", "pfet_01v8"])
def test_margins_do_not_grow_with_length(drawn, group):
    found = {name: distances(*drawn[name]) for name, case in CASES_BY_NAME.items() if case["group"] == group}
    assert len(found) >= 2
    for key in ("edge_to_ring", "ring_to_diffusion"):
        values = [value for sides in found.values() for value in sides[key]]
        assert max(values) - min(values) <= STEP, (key, found)


def test_nmos_and_pmos_margins_differ_only_by_the_well():
    # the n-well reaches 0.18 um past the PMOS ring's n+ tap, the p+ implant 0.125 um past the
    # NMOS ring's, and the ring-to-diffusion margin is the same rule for both
    assert units.ring_x("pfet_01v8") - units.ring_x("nfet_01v8") == 60
    assert units.strip_reach("pfet_01v8") == units.strip_reach("nfet_01v8")


def test_every_case_passes_the_geometry_checks(drawn):
    for name, (cell, gds) in drawn.items():
        assert checks.run(gds) == [], name


def test_an_untied_end_dummy_fails_the_dummies_check(drawn, tmp_path):
    # the tie from the ring to each end dummy's gate bar is drawn in nm; without it the bar floats
    cell, gds = drawn["nfet_l0p15"]
    layout = kdb.Layout()
    layout.read(gds)
    top = layout.top_cell()
    ties = [entry for entry in cell.record["instances"] if entry.get("role") == "tie"]
    assert len(ties) == 2
    li1 = layout.layer(*LAYERS["li1"])
    removed = 0
    for tie in ties:
        x, y = tie["xy"]
        for shape in list(top.shapes(li1).each()):
            box = shape.bbox()
            if box.bottom == y - units.LI_WIDTH // 2 and box.top == y + units.LI_WIDTH // 2 and (
                    box.left == x or box.right == x):
                top.shapes(li1).erase(shape)
                removed += 1
    assert removed == 2
    copy = tmp_path / "margin_nfet_l0p15.gds"
    layout.write(str(copy))
    (tmp_path / "margin_nfet_l0p15.json").write_text(open(gds[:-4] + ".json").read())
    failures = checks.run(str(copy), checks=["dummies"])
    assert any("its gate is on" in line for line in failures), failures


# THE WIDTH BY HAND
# nfet_01v8, L = 20 um: the template's edge to the ring's tap centre line is half the tap
# (0.17 um licon and 0.12 um of tap around it each side, 0.205 um) and the p+ implant past it
# (0.125 um), 0.33 um; the tap centre line to the first strip's centre is half the tap, the
# device's 0.3 um to the ring, and the strip's reach to its implant edge (half a licon 0.085 um,
# 0.04 um of diffusion past it and 0.125 um of implant), 0.755 um, rounded up to 0.76 um.
MARGIN_BY_HAND = 330 + 760
PITCH_L20 = 20000 + 170 + 2 * 55           # L, a licon and two licon-to-gate spaces


def test_width_is_the_units_plus_two_margins_by_hand(drawn):
    cell, gds = drawn["nfet_l20"]
    strips = 4 + 1                          # DABD of one-finger units
    span = (strips - 1) * PITCH_L20
    assert cell.record["pitch_nm"] == PITCH_L20
    assert abs(cell.size[0] - (span + 2 * MARGIN_BY_HAND)) <= STEP
    for wrong in (MARGIN_BY_HAND // 2, 2 * MARGIN_BY_HAND):
        assert abs(cell.size[0] - (span + 2 * wrong)) > STEP


def test_long_stack_fits_the_width_limit(built):
    folder, _ = built["laygo2"]
    for name, limit in (("array_stack_nfet_01v8_w0p5_l20_ib", 90000), ("tia_ib_sink", 92000)):
        with open(os.path.join(folder, "gds", f"{name}.json")) as handle:
            assert json.load(handle)["size"][0] <= limit, name
