import klayout.db as kdb
import pytest

from culvert_grid import kits
from culvert_grid.checks.inputs import CheckError
from culvert_grid.checks.rules import wide_spacing

SG13G2 = kits.load("sg13g2")


def draw(tmp_path, boxes, name="case"):
    """A flat SG13G2 cell of (layer, left, bottom, right, top) boxes in nm, written to a GDS."""
    layout = kdb.Layout()
    layout.dbu = SG13G2.dbu_um
    cell = layout.create_cell(name)
    for layer, *corners in boxes:
        cell.shapes(layout.layer(*SG13G2.layers[layer])).insert(kdb.Box(*corners))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def facing(layer, width, other, space, run):
    """Two lines side by side over a run, the first of the given width and the second of its own."""
    return [(layer, 0, 0, width, run), (layer, width + space, 0, width + space + other, run)]


def measure(tmp_path, boxes):
    return wide_spacing(draw(tmp_path, boxes), "case", SG13G2)


def test_two_wide_lines_closer_than_the_wide_space_fail(tmp_path):
    failures = measure(tmp_path, facing("Metal5", 1000, 1000, 239, 2000))
    assert len(failures) == 1
    assert "Metal5 is 0.239 um from a line wider than 0.39 um over 2.000 um" in failures[0]


def test_two_wide_lines_at_the_wide_space_pass(tmp_path):
    assert measure(tmp_path, facing("Metal5", 1000, 1000, 240, 2000)) == []


def test_a_narrow_line_beside_a_wide_one_fails(tmp_path):
    failures = measure(tmp_path, facing("Metal3", 1000, 200, 220, 2000))
    assert len(failures) == 1
    assert failures[0].startswith("Metal3 is 0.220 um")


@pytest.mark.parametrize("width, count", [(390, 0), (400, 1)])
def test_the_width_must_pass_the_rule(tmp_path, width, count):
    assert len(measure(tmp_path, facing("Metal2", width, width, 220, 2000))) == count


@pytest.mark.parametrize("run, count", [(1000, 0), (1010, 1)])
def test_the_run_must_pass_the_rule(tmp_path, run, count):
    assert len(measure(tmp_path, facing("Metal4", 1000, 1000, 220, run))) == count


@pytest.mark.parametrize("width, space, count", [(300, 215, 0), (310, 215, 1), (310, 220, 0)])
def test_metal1_has_its_own_width_and_space(tmp_path, width, space, count):
    assert len(measure(tmp_path, facing("Metal1", width, width, space, 2000))) == count


@pytest.mark.parametrize("width, space, count", [(10000, 590, 0), (10010, 590, 1), (10010, 600, 0)])
def test_lines_past_ten_um_keep_the_larger_space(tmp_path, width, space, count):
    assert len(measure(tmp_path, facing("Metal1", width, width, space, 10010))) == count


@pytest.mark.parametrize("space, count", [(4990, 1), (5000, 0)])
def test_top_metal_2_keeps_five_um_beside_a_wide_line(tmp_path, space, count):
    assert len(measure(tmp_path, facing("TopMetal2", 5010, 5010, space, 50010))) == count


def test_a_tab_as_wide_as_its_via_beside_a_plane_passes_and_a_wider_one_fails(tmp_path):
    plane = ("Metal5", 1640, -5000, 9840, 5000)
    plate = ("Metal5", -10000, -5000, 0, 5000)
    assert measure(tmp_path, [plate, plane, ("Metal5", -420, -310, 1420, 310)]) == []
    failures = measure(tmp_path, [plate, plane, ("Metal5", -420, -820, 1420, 820)])
    assert len(failures) == 1
    assert "0.220 um from a line wider than 0.39 um over 1.640 um at (1.530, 0.000)" in failures[0]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_the_closest_place_comes_first_in_either_drawing_order(tmp_path, order):
    pairs = [facing("Metal3", 1000, 1000, 230, 2000),
             [(layer, left, bottom + 10000, right, top + 10000) for layer, left, bottom, right, top
              in facing("Metal3", 1000, 1000, 210, 2000)]]
    failures = measure(tmp_path, pairs[order[0]] + pairs[order[1]])
    assert [failure.split(" um")[0] for failure in failures] == ["Metal3 is 0.210", "Metal3 is 0.230"]


def test_a_line_that_narrows_is_measured_only_where_it_is_wide(tmp_path):
    # the narrow arm runs 1.76 um beside a narrow line at 0.22 um, which only the least space governs
    arm = [("Metal2", 0, 0, 2000, 2000), ("Metal2", 2000, 0, 4000, 300), ("Metal2", 2240, 520, 4000, 820)]
    assert measure(tmp_path, arm) == []
    wider = [arm[0], ("Metal2", 2000, 0, 4000, 400), ("Metal2", 2240, 620, 4000, 920)]
    failures = measure(tmp_path, wider)
    assert len(failures) == 1
    assert failures[0].startswith("Metal2 is 0.220 um from a line wider than 0.39 um over 1.760 um")


def test_a_kit_that_lists_no_wide_spaces_cannot_be_judged(tmp_path):
    path = draw(tmp_path, facing("Metal5", 1000, 1000, 240, 2000))
    with pytest.raises(CheckError, match="lists no wide-line spaces"):
        wide_spacing(path, "case", "sky130")


def test_an_unknown_kit_cannot_be_judged(tmp_path):
    path = draw(tmp_path, facing("Metal5", 1000, 1000, 240, 2000))
    with pytest.raises(CheckError, match="unknown kit 'nokit'"):
        wide_spacing(path, "case", "nokit")


def test_a_missing_layout_cannot_be_judged(tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        wide_spacing(tmp_path / "absent.gds", "case", SG13G2)


def test_a_missing_cell_cannot_be_judged(tmp_path):
    path = draw(tmp_path, facing("Metal5", 1000, 1000, 240, 2000))
    with pytest.raises(CheckError, match="holds no cell 'other'"):
        wide_spacing(path, "other", SG13G2)


def test_a_garbled_layout_cannot_be_judged(tmp_path):
    path = tmp_path / "case.gds"
    path.write_bytes(b"not a stream file\n")
    with pytest.raises(CheckError, match="cannot read the layout"):
        wide_spacing(path, "case", SG13G2)
