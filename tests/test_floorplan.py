import pytest

from bigrid.tia import blocks, floorplan


def test_the_floorplan_places_every_sub_block_once_without_overlap():
    found = {name: (10.0 * (1 + index), 5.0) for index, name in enumerate(blocks.BLOCKS)}
    corners = floorplan.places(found)
    assert sorted(corners) == sorted(blocks.BLOCKS)
    boxes = [(x, y, x + found[n][0], y + found[n][1]) for n, (x, y) in corners.items()]
    for index, a in enumerate(boxes):
        for b in boxes[index + 1:]:
            assert a[2] <= b[0] or b[2] <= a[0] or a[3] <= b[1] or b[3] <= a[1], (a, b)


def test_a_floorplan_that_leaves_out_a_sub_block_is_refused(monkeypatch):
    monkeypatch.setattr(floorplan, "ROWS", [row for row in floorplan.ROWS if "tia_ib_sink" not in row])
    with pytest.raises(ValueError, match="places no tia_ib_sink"):
        floorplan.places({name: (1.0, 1.0) for name in blocks.BLOCKS})


def test_the_table_sums_the_areas_and_the_sketch_is_written(tmp_path):
    found = {name: (10.0, 2.0) for name in blocks.BLOCKS}
    text = floorplan.table(found)
    assert f"| sum | | | | {20 * len(blocks.BLOCKS)} |" in text
    floorplan.sketch(found, str(tmp_path / "plan.png"))
    assert (tmp_path / "plan.png").read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_the_area_limit_is_read_from_the_specification(tmp_path):
    assert floorplan.area_limit() == 20000
    garbled = tmp_path / "limits.toml"
    garbled.write_text("[[spec]]\nname = \"area\"\nmax = \"big\"\nunit = \"um2\"\n")
    with pytest.raises(ValueError, match="no single area row"):
        floorplan.area_limit(str(garbled))
    with pytest.raises(ValueError, match="cannot read"):
        floorplan.area_limit(str(tmp_path / "absent.toml"))
