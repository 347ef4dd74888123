import copy
import json

import klayout.db as kdb
import pytest

from culvert_grid import kits
from culvert_grid.blocks.cdac8 import build_array
from culvert_grid.blocks.plan import SIDES
from culvert_grid.checks import cli
from culvert_grid.checks.inputs import CheckError
from culvert_grid.checks.layout import dummy_ring, guard_ring, shield, switch_ring, unit_count
from culvert_grid.checks.placement import centroid, neighbours
from culvert_grid.placement import parse_vector
from culvert_grid.views.report import placement

SKY130 = kits.load("sky130")
SG13G2 = kits.load("sg13g2")
ARRAY_CENTRE = {"p": (100000, 50000), "n": (200000, 50000)}
DIRECTIONS = ("n", "ne", "e", "se", "s", "sw", "w", "nw")
VECTOR = "2:1/2/1"


class KitSketch:
    """A flat cell on the layers of one kit, drawn with klayout.db in nm."""

    def __init__(self, kit, name="case", layout=None):
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = kit.dbu_um
            layout.create_cell(name)
        self.kit = kit
        self.layout = layout
        self.cell = layout.cell(name)

    @classmethod
    def read(cls, kit, path, name):
        """A built cell, flattened so that its shapes can be erased where they lie."""
        layout = kdb.Layout()
        layout.read(str(path))
        layout.cell(name).flatten(True)
        return cls(kit, name, layout)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*self.kit.layers[layer]))

    def box(self, layer, left, bottom, right, top):
        self.shapes(layer).insert(kdb.Box(left, bottom, right, top))
        return self

    def square(self, layer, x, y):
        """One via of the kit's size for its layer, centred on (x, y)."""
        half = self.kit.via_size[layer] // 2
        return self.box(layer, x - half, y - half, x + half, y + half)

    def label(self, layer, text, x, y):
        self.shapes(f"{layer}.label").insert(kdb.Text(text, kdb.Trans(x, y)))
        return self

    def tile(self, column, row, top=None, bottom=None, tie=False):
        """One unit capacitor at the tile (column, row) of the kit's grid, its plates labelled by net.

        A tie straps the top plate down to the bottom plate between the capacitor's upper edge and the plate's.
        """
        kit = self.kit
        frame = kit.tile()
        x0, y0 = column * frame.pitch, row * frame.pitch
        centre = frame.centre
        for layer, (low, high) in ((kit.bottom_plate, frame.plate), (kit.capacitor, frame.capacitor),
                                   (kit.top_plate, frame.top)):
            self.box(layer, x0 + low, y0 + low, x0 + high, y0 + high)
        self.square(kit.capacitor_via, x0 + centre, y0 + centre)
        if tie:
            via = kit.vias[-1]
            size = kit.via_size[via]
            low = frame.capacitor[1] + kit.tie_via_offset
            self.box(kit.top_plate, x0 + centre - 300, y0 + frame.top[1] - 100, x0 + centre + 300,
                     y0 + low + size + 100)
            self.square(via, x0 + centre, y0 + low + size // 2)
        if top:
            self.label(kit.top_plate, top, x0 + centre, y0 + centre)
        if bottom:
            self.label(kit.bottom_plate, bottom, x0 + frame.plate[0] + 200, y0 + frame.plate[0] + 200)
        return self

    def erase(self, layer, x, y):
        """Remove every shape of a layer that covers the point (x, y)."""
        shapes = self.shapes(layer)
        doomed = [shape for shape in shapes.each_touching(kdb.Box(x, y, x, y))
                  if shape.polygon is not None and shape.polygon.inside(kdb.Point(x, y))]
        assert doomed, f"no {layer} shape at ({x}, {y})"
        for shape in doomed:
            shapes.erase(shape)
        return self

    def erase_within(self, layer, left, bottom, right, top):
        """Remove every shape of a layer that lies wholly inside a box."""
        area = kdb.Box(left, bottom, right, top)
        shapes = self.shapes(layer)
        doomed = [shape for shape in shapes.each_overlapping(area) if shape.bbox().inside(area)]
        assert doomed, f"no {layer} shape inside {area}"
        for shape in doomed:
            shapes.erase(shape)
        return self

    def write(self, path):
        self.layout.write(str(path))
        return path


@pytest.fixture(scope="module")
def cdac8_built(kit, tmp_path_factory):
    """The cdac8 array built by the library on the kit under test into a private folder, as (GDS path, report)."""
    array = build_array(kit)
    folder = tmp_path_factory.mktemp(f"cdac8_{kit.name}")
    gds = folder / "cdac8_array.gds"
    array.write_gds(gds)
    return gds, placement(array)


@pytest.fixture
def cdac8(cdac8_built):
    gds, placed = cdac8_built
    return gds, copy.deepcopy(placed)


def listed_sides(vector, **entry):
    """The sides of a report, each listing every bit of the vector beside the given entries."""
    return {side: dict(entry, bits=[{"name": bit.name} for bit in parse_vector(vector)]) for side in SIDES}


def case_report(kit, cell, vector=VECTOR, **entries):
    """The report of a sketched cell on the kit, each side listing every bit of the vector."""
    return {"cell": cell, "kit": kit.name, "vector": vector, "sides": listed_sides(vector), **entries}


def placement_report(kit, offsets, pitch=None, intent="common-centroid"):
    """A report of vector 2:1/2/1 whose side P units of the named bits lie at the given offsets in nm.

    The named bits come first on side P in the given order. Every other unit sits at its array centre. The
    pitch is the kit's tile pitch in both directions unless given.
    """
    counts = {bit.name: bit.units for bit in parse_vector(VECTOR)}
    sides, units = {}, []
    for side in SIDES:
        names = list(offsets) if side == "p" else []
        names += [name for name in counts if name not in names]
        sides[side] = {"centroid_nm": list(ARRAY_CENTRE[side]), "bits": [{"name": name} for name in names]}
        for name in names:
            centres = offsets[name] if side == "p" and name in offsets else [(0, 0)] * counts[name]
            for index, (dx, dy) in enumerate(centres):
                units.append({"side": side, "position": [index, 0], "bit": name,
                              "centre_nm": [ARRAY_CENTRE[side][0] + dx, ARRAY_CENTRE[side][1] + dy],
                              "neighbours": {direction: "dummy" for direction in DIRECTIONS}})
    return {"cell": "case", "kit": kit.name, "vector": VECTOR, "intent": intent, "size": 3,
            "pitch_nm": list(pitch or (kit.tile().pitch,) * 2), "sides": sides, "units": units}


# centroid

def test_centroid_exactly_one_pitch_passes(kit):
    pitch = kit.tile().pitch
    report = placement_report(kit, {"lsb1a": [(pitch, 0)], "msb1a": [(0, -pitch)], "msb1b": [(-pitch, pitch)],
                                    "msb2a": [(pitch - 1, 0), (pitch + 1, 0)]})

    assert centroid(report) == []


@pytest.mark.parametrize("direction", [(1, 0), (-1, 0), (0, 1), (0, -1)])
def test_centroid_one_pitch_and_one_nm_fails(kit, direction):
    reach = kit.tile().pitch + 1
    offset = (direction[0] * reach, direction[1] * reach)
    failures = centroid(placement_report(kit, {"msb1a": [(0, 0)], "lsb1a": [offset]}))

    assert len(failures) == 1
    assert "lsb1a" in failures[0]


def test_centroid_uses_the_mean_of_the_units(kit):
    pitch = kit.tile().pitch
    failures = centroid(placement_report(kit, {"msb2a": [(pitch, 0), (pitch + 1, 0)]}))

    assert len(failures) == 1
    # (+13600.5, +0.0) nm on sky130
    assert f"(+{pitch}.5, +0.0) nm" in failures[0]


def test_centroid_uses_the_column_pitch_in_x_and_the_row_pitch_in_y(kit):
    # rows 6.4 um further apart than columns, 13.6 and 20 um on sky130
    pitch = (kit.tile().pitch, kit.tile().pitch + 6400)
    row = pitch[1]

    assert centroid(placement_report(kit, {"lsb1a": [(0, row)]}, pitch=pitch)) == []
    assert len(centroid(placement_report(kit, {"lsb1a": [(row, 0)]}, pitch=pitch))) == 1


@pytest.mark.parametrize("order", [("msb2a", "lsb1a"), ("lsb1a", "msb2a")])
def test_centroid_reports_the_worst_bit_first(kit, order):
    pitch = kit.tile().pitch
    offsets = {"msb2a": [(2 * pitch, 0)] * 2, "lsb1a": [(0, -3 * pitch)]}
    failures = centroid(placement_report(kit, {name: offsets[name] for name in order}))

    assert len(failures) == 2
    assert "lsb1a" in failures[0] and "-3.0000" in failures[0]
    assert "msb2a" in failures[1]


def test_centroid_fails_a_bit_without_units(kit):
    report = placement_report(kit, {"lsb1a": [(0, 0)], "lsb1b": []})

    assert centroid(report) == ["side p bit lsb1b: 0 units in the report, the vector gives 1"]


def test_centroid_refuses_another_intent(kit):
    with pytest.raises(CheckError, match="common-centroid"):
        centroid(placement_report(kit, {"lsb1a": [(0, 0)]}, intent="clustered"))


# neighbours

def test_neighbours_all_dummy_passes(kit):
    assert neighbours(placement_report(kit, {"lsb1a": [(0, 0)], "msb1a": [(kit.tile().pitch, 0)]})) == []


def test_neighbours_missing_tile_fails(kit):
    report = placement_report(kit, {"lsb1a": [(0, 0)], "msb1a": [(kit.tile().pitch, 0)]})
    report["units"][1]["neighbours"]["se"] = "none"
    report["units"][1]["neighbours"]["w"] = "lsb1a"

    assert neighbours(report) == ["side p unit msb1a at [0, 0]: no tile to the se"]


def test_neighbours_refuses_an_unknown_neighbour(kit):
    report = placement_report(kit, {"lsb1a": [(0, 0)]})
    report["units"][0]["neighbours"]["n"] = "lsb9a"

    with pytest.raises(CheckError, match="lsb9a"):
        neighbours(report)


def test_neighbours_refuses_a_missing_direction(kit):
    report = placement_report(kit, {"lsb1a": [(0, 0)]})
    del report["units"][0]["neighbours"]["nw"]

    with pytest.raises(CheckError, match="'nw'"):
        neighbours(report)


# garbled reports

@pytest.mark.parametrize("check", [centroid, neighbours])
def test_report_checks_refuse_a_missing_file(check, tmp_path):
    with pytest.raises(CheckError, match="cannot read"):
        check(tmp_path / "absent.placement.json")


@pytest.mark.parametrize("check", [centroid, neighbours])
def test_report_checks_refuse_truncated_json(kit, check, tmp_path):
    text = json.dumps(placement_report(kit, {"lsb1a": [(0, 0)]}))
    path = tmp_path / "truncated.placement.json"
    path.write_text(text[: len(text) // 2])

    with pytest.raises(CheckError, match="not valid JSON"):
        check(path)


@pytest.mark.parametrize("check, key", [(centroid, "units"), (centroid, "sides"), (centroid, "pitch_nm"),
                                        (centroid, "intent"), (neighbours, "units"), (neighbours, "sides")])
def test_report_checks_refuse_a_missing_key(kit, check, key, write_json):
    report = placement_report(kit, {"lsb1a": [(0, 0)]})
    del report[key]

    with pytest.raises(CheckError, match=key):
        check(write_json(report))


def test_report_checks_refuse_a_unit_without_centre(kit, write_json):
    report = placement_report(kit, {"lsb1a": [(0, 0)]})
    del report["units"][0]["centre_nm"]

    with pytest.raises(CheckError, match="centre_nm"):
        centroid(write_json(report))


# unit count

UNITS_P = ([("msb2a_p", "topp")] * 2 + [("msb2b_p", "topp")] * 2 + [("msb1a_p", "topp"), ("msb1b_p", "topp")]
           + [("topp", "midp")] * 2 + [("lsb1a_p", "midp"), ("lsb1b_p", "midp")])
UNITS_N = [(bottom[:-1] + "n", top[:-1] + "n") for bottom, top in UNITS_P]


def units_layout(kit, path, units_p=UNITS_P, units_n=UNITS_N, name="units_case"):
    case = KitSketch(kit, name)
    for row, units in enumerate((units_p, units_n)):
        for column, (bottom, top) in enumerate(units):
            case.tile(column, row, top=top, bottom=bottom)
    return case.write(path)


def test_unit_count_matching_vector_passes(kit, tmp_path):
    gds = units_layout(kit, tmp_path / "units.gds", units_p=UNITS_P + [("vss", "vss")])

    assert unit_count(gds, case_report(kit, "units_case")) == []


def test_unit_count_missing_unit_fails(kit, tmp_path):
    gds = units_layout(kit, tmp_path / "units.gds", units_p=UNITS_P[1:])

    assert unit_count(gds, case_report(kit, "units_case")) == ["msb2a_p: 1 capacitor on the GDS, the vector gives 2"]


def test_unit_count_sees_a_compensated_total(kit, tmp_path):
    units = [("msb2a_p", "topp")] * 3 + [("msb2b_p", "topp")] + UNITS_P[4:]
    gds = units_layout(kit, tmp_path / "units.gds", units_n=UNITS_N, units_p=units)

    assert unit_count(gds, case_report(kit, "units_case")) == [
        "msb2a_p: 3 capacitors on the GDS, the vector gives 2", "msb2b_p: 1 capacitor on the GDS, the vector gives 2"]


def test_unit_count_attenuation_top_plate_on_node_a_fails(kit, tmp_path):
    units = UNITS_N[:6] + [("topn", "topn")] + UNITS_N[7:]
    gds = units_layout(kit, tmp_path / "units.gds", units_n=units)

    assert unit_count(gds, case_report(kit, "units_case")) == ["topn: 1 capacitor with the top plate on topn, not midn"]


def test_unit_count_unnamed_bottom_plate_fails(kit, tmp_path):
    units = UNITS_P[:4] + [(None, "topp")] + UNITS_P[5:]
    gds = units_layout(kit, tmp_path / "units.gds", units_p=units)

    failures = unit_count(gds, case_report(kit, "units_case"))
    assert "msb1a_p: 0 capacitors on the GDS, the vector gives 1" in failures
    assert "1 capacitor with the bottom plate on an unnamed net and the top plate on topp, " \
           "which no bit of the vector uses" in failures


def test_unit_count_dummy_with_live_top_plate_fails(kit, tmp_path):
    gds = units_layout(kit, tmp_path / "units.gds", units_p=UNITS_P + [("vss", "midp")])

    assert len(unit_count(gds, case_report(kit, "units_case"))) == 1


def test_unit_count_refuses_a_layout_without_the_cell(kit, tmp_path):
    gds = units_layout(kit, tmp_path / "units.gds", name="other_cell")

    with pytest.raises(CheckError, match="no cell 'units_case'"):
        unit_count(gds, case_report(kit, "units_case"))


def test_unit_count_refuses_a_missing_layout(kit, tmp_path):
    with pytest.raises(CheckError, match="does not exist"):
        unit_count(tmp_path / "absent.gds", case_report(kit, "units_case"))


def test_unit_count_refuses_a_truncated_layout(kit, tmp_path):
    whole = units_layout(kit, tmp_path / "units.gds").read_bytes()
    gds = tmp_path / "truncated.gds"
    gds.write_bytes(whole[: len(whole) // 2])

    with pytest.raises(CheckError, match="cannot read"):
        unit_count(gds, case_report(kit, "units_case"))


def test_unit_count_refuses_a_layout_without_capacitors(kit, tmp_path):
    gds = KitSketch(kit, "units_case").box(kit.bottom_plate, 0, 0, 9000, 9000).write(tmp_path / "plates.gds")

    # capm on sky130, MIM on sg13g2
    with pytest.raises(CheckError, match=f"no {kit.capacitor} shapes"):
        unit_count(gds, case_report(kit, "units_case"))


def test_unit_count_refuses_a_label_of_no_known_net(kit, tmp_path):
    gds = units_layout(kit, tmp_path / "units.gds", units_p=UNITS_P[:-1] + [("lsb9a_p", "midp")])

    with pytest.raises(CheckError, match="lsb9a_p"):
        unit_count(gds, case_report(kit, "units_case"))


def test_unit_count_refuses_a_label_off_its_metal(kit, tmp_path):
    gds = tmp_path / "units.gds"
    units_layout(kit, gds)
    KitSketch.read(kit, gds, "units_case").label(kit.collector, "vss", -50000, 0).write(gds)

    with pytest.raises(CheckError, match=f"lies on no {kit.collector} shape"):
        unit_count(gds, case_report(kit, "units_case"))


def test_unit_count_refuses_a_garbled_vector(kit, tmp_path):
    gds = units_layout(kit, tmp_path / "units.gds")

    with pytest.raises(CheckError, match="malformed weight vector"):
        unit_count(gds, dict(case_report(kit, "units_case"), vector="2:1/2"))


# shield

LENGTH = 20000
# how far past the plates' lower edge the route up a join window runs
WINDOW_REACH = 4100


def shield_reach(kit):
    """Farthest a shield line may lie from its route: the kit's shield gap and 0.6 um more, 1.0 um on sky130."""
    return kit.shield_gap + 600


def shielded_route(kit, path, near=None, plane=None, lines=None, centre=0, horizontal=False, case=None,
                   length=LENGTH):
    """A midp route of the kit's width along (0, length) with vss lines beside it over a vss plane.

    The lines, of the kit's shield width, lie at the given gaps from the route, at the limit unless given. The
    other top-plate nets are labelled on tiles of row 0 from column 4, well clear of the route.
    """
    limit = shield_reach(kit)
    near = near or (limit, limit)
    plane = plane or (0, length)
    lines = lines or (0, length)
    case = case or KitSketch(kit, "shield_case")
    for column, name in enumerate(("topp", "topn", "midn"), start=4):
        case.tile(column, 0, top=name)
    half, width = kit.route_width // 2, kit.shield_width

    def put(layer, across_low, along_low, across_high, along_high):
        if horizontal:
            case.box(layer, along_low, centre + across_low, along_high, centre + across_high)
        else:
            case.box(layer, centre + across_low, along_low, centre + across_high, along_high)

    def mark(layer, text, across, along):
        case.label(layer, text, *((along, centre + across) if horizontal else (centre + across, along)))

    reach = half + max(near) + width
    via = kit.vias[-1]
    contact = kit.via_size[via] // 2
    put(kit.top_plate, -half, 0, half, length)
    put(kit.shield_plane, -reach, plane[0], reach, plane[1])
    for across in (-half - near[0] - width // 2, half + near[1] + width // 2):
        put(kit.top_plate, across - width // 2, lines[0], across + width // 2, lines[1])
        put(via, across - contact, length // 2 - contact, across + contact, length // 2 + contact)
    mark(kit.top_plate, "midp", 0, 200)
    mark(kit.top_plate, "vss", -half - near[0] - width // 2, 200)
    return case.write(path)


@pytest.mark.parametrize("horizontal", [False, True])
def test_shield_lines_at_the_limit_pass(kit, tmp_path, horizontal):
    gds = shielded_route(kit, tmp_path / "shield.gds", horizontal=horizontal)

    assert shield(gds, case_report(kit, "shield_case")) == []


@pytest.mark.parametrize("horizontal, past, side", [(False, (1, 0), "left"), (False, (0, 1), "right"),
                                                    (True, (1, 0), "below"), (True, (0, 1), "above")])
def test_shield_line_one_nm_too_far_fails(kit, tmp_path, horizontal, past, side):
    limit = shield_reach(kit)
    near = (limit + past[0], limit + past[1])
    gds = shielded_route(kit, tmp_path / "shield.gds", near=near, horizontal=horizontal)

    failures = shield(gds, case_report(kit, "shield_case"))
    assert len(failures) == 1
    assert f"no vss {kit.top_plate} within {limit / 1000} um on its {side}" in failures[0]


@pytest.mark.parametrize("plane", [(1, LENGTH), (0, LENGTH - 1)])
def test_shield_plane_one_nm_short_fails(kit, tmp_path, plane):
    gds = shielded_route(kit, tmp_path / "shield.gds", plane=plane)

    failures = shield(gds, case_report(kit, "shield_case"))
    assert len(failures) == 1
    assert f"no vss {kit.shield_plane} beneath" in failures[0]


def test_shield_lines_one_nm_short_fail(kit, tmp_path):
    gds = shielded_route(kit, tmp_path / "shield.gds", lines=(0, LENGTH - 1))

    failures = shield(gds, case_report(kit, "shield_case"))
    assert len(failures) == 2
    assert all(f"from y = {(LENGTH - 1) / 1000:.3f} to {LENGTH / 1000:.3f} um" in failure for failure in failures)


def test_shield_fails_node_a_on_a_lower_metal_outside_the_tiles(kit, tmp_path):
    case = KitSketch(kit, "shield_case")
    case.box(kit.bottom_route, -3000, 0, -2660, LENGTH).label(kit.bottom_route, "topp", -2830, 200)
    gds = shielded_route(kit, tmp_path / "shield.gds", case=case)

    failures = shield(gds, case_report(kit, "shield_case"))

    assert len(failures) == 1
    assert failures[0].startswith(f"topp {kit.bottom_route} at (-3.000, 0.000; -2.660, 20.000) um: outside the tiles")


def bent_route(kit, path, notch=False):
    """A midp route up from (0, 0) that turns right at (0, LENGTH), with its shield drawn as the router does.

    With notch, the inner line is broken at the turn.
    """
    case = KitSketch(kit, "shield_case")
    for column, name in enumerate(("topp", "topn", "midn"), start=4):
        case.tile(column, 0, top=name)
    half = kit.route_width // 2
    clear = half + kit.shield_gap
    outer = clear + kit.shield_width
    legs = [((0, 0), (0, LENGTH)), ((0, LENGTH), (LENGTH, LENGTH))]
    wire, cover, inside = kdb.Region(), kdb.Region(), kdb.Region()
    for (x1, y1), (x2, y2) in legs:
        for region, grow in ((wire, half), (cover, outer), (inside, clear)):
            region.insert(kdb.Box(x1 - grow, y1 - (grow if y1 else 0), x2 + (grow if x2 != LENGTH else 0), y2 + grow))
    lines = cover - inside
    if notch:
        lines -= kdb.Region(kdb.Box(clear, LENGTH - 2 * clear, 2 * clear, LENGTH - clear))
    for region, layer in ((wire, kit.top_plate), (cover, kit.shield_plane), (lines, kit.top_plate)):
        for polygon in region.decompose_trapezoids_to_region().each():
            box = polygon.bbox()
            case.box(layer, box.left, box.bottom, box.right, box.top)
    middle = clear + kit.shield_width // 2
    via = kit.vias[-1]
    contact = kit.via_size[via] // 2
    case.square(via, -middle, 1000 + contact).square(via, middle, 1000 + contact)
    case.label(kit.top_plate, "midp", 0, 200).label(kit.top_plate, "vss", -middle, 200)
    return case.write(path)


def test_shield_follows_a_route_round_its_turn(kit, tmp_path):
    assert shield(bent_route(kit, tmp_path / "shield.gds"), case_report(kit, "shield_case")) == []


def test_shield_sees_a_line_missing_at_the_inner_corner(kit, tmp_path):
    failures = shield(bent_route(kit, tmp_path / "shield.gds", notch=True), case_report(kit, "shield_case"))

    limit = shield_reach(kit)
    assert failures
    assert all(f"no vss {kit.top_plate} within {limit / 1000} um" in failure for failure in failures)


def join_window_route(kit, path, plates):
    """A midp route up the gap between two tiles of row 1, shielded only up to the plates' lower edge."""
    frame = kit.tile()
    case = KitSketch(kit, "shield_case")
    case.tile(0, 1, top=plates, bottom="lsb1a_p").tile(1, 1, top=plates, bottom="lsb1b_p")
    lower_edge = frame.pitch + frame.plate[0]
    return shielded_route(kit, path, plane=(0, lower_edge), lines=(0, lower_edge), centre=frame.pitch, case=case,
                          length=lower_edge + WINDOW_REACH)


def test_shield_exempts_a_join_window_of_the_route_net(kit, tmp_path):
    assert shield(join_window_route(kit, tmp_path / "shield.gds", "midp"), case_report(kit, "shield_case")) == []


def test_shield_exempts_no_join_window_of_another_net(kit, tmp_path):
    failures = shield(join_window_route(kit, tmp_path / "shield.gds", "topp"), case_report(kit, "shield_case"))

    # from (13.400, 15.900) to (13.800, 20.000) um on sky130
    frame = kit.tile()
    half = kit.route_width // 2
    low = frame.pitch + frame.plate[0]
    left, bottom, right, top = ((value / 1000) for value in (frame.pitch - half, low, frame.pitch + half,
                                                             low + WINDOW_REACH))
    assert len(failures) == 3
    assert f"no vss {kit.shield_plane} beneath ({left:.3f}, {bottom:.3f}; {right:.3f}, {top:.3f}) um" in failures[0]
    assert f"on its left from y = {bottom:.3f} to {top:.3f} um" in failures[1]
    assert f"on its right from y = {bottom:.3f} to {top:.3f} um" in failures[2]


def test_shield_refuses_a_layout_without_top_plate_routes(kit, tmp_path):
    gds = KitSketch(kit, "shield_case").box(kit.top_plate, 0, 0, 400, 9000).label(kit.top_plate, "vss", 200, 200)
    gds = gds.write(tmp_path / "shield.gds")

    with pytest.raises(CheckError, match="top-plate net"):
        shield(gds, case_report(kit, "shield_case"))


def test_shield_refuses_a_layout_without_the_cell(kit, tmp_path):
    gds = shielded_route(kit, tmp_path / "shield.gds")

    with pytest.raises(CheckError, match="no cell 'cdac8_array'"):
        shield(gds, case_report(kit, "cdac8_array"))


# dummy ring

RING = [(column, row) for column in range(3) for row in range(3) if (column, row) != (1, 1)]


def ring_report(kit):
    """The report of a one-unit array whose sides fill columns 0 to 2 and 4 to 6 of the sketch."""
    frame = kit.tile()
    middle = frame.pitch + frame.centre
    report = case_report(kit, "ring_case", "1/1/1", size=1, pitch_nm=[frame.pitch, frame.pitch])
    report["sides"]["p"]["centroid_nm"] = [middle, middle]
    report["sides"]["n"]["centroid_nm"] = [4 * frame.pitch + middle, middle]
    return report


def ring_layout(kit, path, skip=(), live=(), untied=()):
    """Side P in columns 0 to 2 with the given faults in its ring, and a sound side N in columns 4 to 6."""
    case = KitSketch(kit, "ring_case").tile(1, 1, top="topp", bottom="msb1a_p").tile(5, 1, top="topn",
                                                                                      bottom="msb1a_n")
    for column, row in RING:
        case.tile(column + 4, row, top="vss", bottom="vss", tie=True)
    for position in RING:
        if position in skip:
            continue
        if position in live:
            case.tile(*position, top="topp", bottom="vss")
        elif position in untied:
            case.tile(*position, bottom="vss")
        else:
            case.tile(*position, top="vss", bottom="vss", tie=True)
    return case.write(path)


def test_dummy_ring_complete_passes(kit, tmp_path):
    assert dummy_ring(ring_layout(kit, tmp_path / "ring.gds"), ring_report(kit)) == []


def test_dummy_ring_missing_tile_fails(kit, tmp_path):
    failures = dummy_ring(ring_layout(kit, tmp_path / "ring.gds", skip=[(2, 0)]), ring_report(kit))

    assert len(failures) == 1
    assert "dummy ring position (+1, -1) pitches" in failures[0] and "holds no capacitor" in failures[0]


def test_dummy_ring_untied_top_plate_fails(kit, tmp_path):
    failures = dummy_ring(ring_layout(kit, tmp_path / "ring.gds", untied=[(0, 1)]), ring_report(kit))

    assert len(failures) == 1
    assert "(-1, +0) pitches" in failures[0] and "top plate on an unnamed net, not on vss" in failures[0]


def test_dummy_ring_live_top_plate_fails(kit, tmp_path):
    failures = dummy_ring(ring_layout(kit, tmp_path / "ring.gds", live=[(1, 2)]), ring_report(kit))

    assert len(failures) == 1
    assert "top plate on topp" in failures[0]


def test_dummy_ring_follows_the_report_centroid(kit, tmp_path):
    report = ring_report(kit)
    report["sides"]["p"]["centroid_nm"][0] += kit.tile().pitch
    failures = dummy_ring(ring_layout(kit, tmp_path / "ring.gds"), report)

    assert len(failures) == 4
    assert all("holds no capacitor" in failure or "top plate on topp" in failure for failure in failures)


@pytest.mark.parametrize("key", ["size", "pitch_nm", "sides"])
def test_dummy_ring_refuses_a_missing_key(kit, tmp_path, key):
    report = ring_report(kit)
    del report[key]

    with pytest.raises(CheckError, match=key):
        dummy_ring(ring_layout(kit, tmp_path / "ring.gds"), report)


def test_dummy_ring_refuses_a_layout_without_the_cell(kit, tmp_path):
    with pytest.raises(CheckError, match="no cell 'cdac8_array'"):
        dummy_ring(ring_layout(kit, tmp_path / "ring.gds"), dict(ring_report(kit), cell="cdac8_array"))


# guard ring

RING_MARGIN, RING_WIDTH = 1000, 500


def guard_tiles(kit):
    """Side P in columns 0 and 1 and side N in columns 3 and 4."""
    case = KitSketch(kit, "guard_case")
    for column in (0, 1, 3, 4):
        case.tile(column, 0)
    return case


def guard_layout(kit, path, gap=0, reach=RING_MARGIN, net="vss", implant=True):
    """A substrate tap ring around each side, tied up the kit's tie stack to its collector metal labelled with a
    net.

    The faults go to side P. A gap opens its ring on the right, where reach sets its inner edge from the array.
    On a kit that marks its taps by implant, the implant covers each ring unless told otherwise.
    """
    case = guard_tiles(kit)
    pitch, edges = kit.tile().pitch, kit.tile().capacitor
    tap = kit.tie_stack[0]
    for first in (0, 3):
        faulty = first == 0
        left = first * pitch + edges[0] - RING_MARGIN
        right = (first + 1) * pitch + edges[1] + (reach if faulty else RING_MARGIN)
        bottom, top = edges[0] - RING_MARGIN, edges[1] + RING_MARGIN
        middle = (bottom + top) // 2
        case.box(tap, left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, bottom)
        case.box(tap, left - RING_WIDTH, top, right + RING_WIDTH, top + RING_WIDTH)
        case.box(tap, left - RING_WIDTH, bottom, left, top)
        case.box(tap, right, bottom, right + RING_WIDTH, middle)
        case.box(tap, right, middle + (gap if faulty else 0), right + RING_WIDTH, top)
        if kit.tap_implant and implant:
            case.box(kit.tap_implant, left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, top + RING_WIDTH)

        # cuts and metals alternate up the stack
        x, y = left + 2000, bottom - RING_WIDTH // 2
        for index, layer in enumerate(kit.tie_stack[1:]):
            half = 200 if index % 2 else 85
            case.box(layer, x - half, y - half, x + half, y + half)
        label = net if faulty else "vss"
        if label:
            case.label(kit.collector, label, x, y)
    return case.write(path)


def test_guard_ring_closed_and_tied_passes(kit, tmp_path):
    assert guard_ring(guard_layout(kit, tmp_path / "guard.gds"), case_report(kit, "guard_case"), kit.name) == []


def test_guard_ring_with_a_gap_fails(kit, tmp_path):
    failures = guard_ring(guard_layout(kit, tmp_path / "guard.gds", gap=1), case_report(kit, "guard_case"),
                          kit.name)

    assert len(failures) == 1
    assert failures[0].startswith("side p: the tap ring at ") and "is open" in failures[0]


@pytest.mark.parametrize("net, reached", [(None, "no labelled {metal}"), ("topp", "{metal} on topp")],
                         ids=["unlabelled", "topp"])
def test_guard_ring_not_tied_to_vss_fails(kit, tmp_path, net, reached):
    failures = guard_ring(guard_layout(kit, tmp_path / "guard.gds", net=net), case_report(kit, "guard_case"),
                          kit.name)

    # met1 on sky130, Metal3 on sg13g2
    reached = reached.format(metal=kit.collector)
    assert len(failures) == 1
    assert failures[0].startswith("side p: ") and failures[0].endswith(f"not tied to vss, its tap reaches {reached}")


def test_guard_ring_one_nm_inside_the_array_fails(kit, tmp_path):
    failures = guard_ring(guard_layout(kit, tmp_path / "guard.gds", reach=-1), case_report(kit, "guard_case"),
                          kit.name)

    right = kit.tile().pitch + kit.tile().capacitor[1]
    assert len(failures) == 1
    assert failures[0].startswith("side p: ") and "does not enclose the array" in failures[0]
    assert f"{kit.capacitor} at ({(right - 1) / 1000:.3f}, " in failures[0]


def test_guard_ring_refuses_a_layout_without_tap(kit, tmp_path):
    gds = guard_tiles(kit).write(tmp_path / "guard.gds")
    # tap 65/44 on sky130, Activ 1/0 on sg13g2
    layer, datatype = kit.layers[kit.tie_stack[0]]

    with pytest.raises(CheckError, match=rf"no tap shapes \({layer}/{datatype}\)"):
        guard_ring(gds, case_report(kit, "guard_case"), kit.name)


def test_guard_ring_refuses_active_without_the_tap_implant(tmp_path):
    # on sg13g2 a tap is Activ under pSD, so a ring of bare Activ is no tap
    gds = guard_layout(SG13G2, tmp_path / "guard.gds", implant=False)

    with pytest.raises(CheckError, match=r"no tap shapes \(1/0\)"):
        guard_ring(gds, case_report(SG13G2, "guard_case"), "sg13g2")


SWITCH_REPORT = {"cell": "guard_case", "block": "switch_case", "kit": "sky130", "vector": VECTOR}


def draw(case, role, left, bottom, right, top):
    case.box(SKY130.device_layers[role], left, bottom, right, top)


def switch_layout(path, gap=0, reach=RING_MARGIN, net="vss", capacitor=False, diffusion=True):
    """Two transistor diffusions in a tap ring tied through licon, li and mcon to met1 labelled with a net.

    A gap opens the ring on its right side, where reach sets its inner edge from the right diffusion.
    """
    case = KitSketch(SKY130, "switch_case")
    if diffusion:
        draw(case, "diff", 0, 0, 2000, 1000)
        draw(case, "diff", 6000, 500, 9000, 1500)
    if capacitor:
        case.box("capm", 3000, 200, 5000, 1200)
    left, bottom, right, top = -RING_MARGIN, -RING_MARGIN, 9000 + reach, 1500 + RING_MARGIN
    middle = (bottom + top) // 2
    draw(case, "tap", left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, bottom)
    draw(case, "tap", left - RING_WIDTH, top, right + RING_WIDTH, top + RING_WIDTH)
    draw(case, "tap", left - RING_WIDTH, bottom, left, top)
    draw(case, "tap", right, bottom, right + RING_WIDTH, middle)
    draw(case, "tap", right, middle + gap, right + RING_WIDTH, top)

    x, y = left + 2000, bottom - RING_WIDTH // 2
    draw(case, "licon", x - 85, y - 85, x + 85, y + 85)
    draw(case, "li", x - 200, y - 200, x + 200, y + 200)
    draw(case, "mcon", x - 85, y - 85, x + 85, y + 85)
    case.box("met1", x - 200, y - 200, x + 200, y + 200)
    if net:
        case.label("met1", net, x, y)
    return case.write(path)


def test_switch_ring_one_nm_inside_the_diffusion_fails(tmp_path):
    failures = switch_ring(switch_layout(tmp_path / "switch.gds", reach=-1), SWITCH_REPORT, "sky130")

    assert len(failures) == 1 and "lie in no closed tap ring" in failures[0]


def test_switch_ring_at_the_diffusion_edge_passes(tmp_path):
    assert switch_ring(switch_layout(tmp_path / "switch.gds", reach=0), SWITCH_REPORT, "sky130") == []


def test_switch_ring_refuses_a_report_without_its_block(tmp_path):
    gds = switch_layout(tmp_path / "switch.gds")
    report = {key: value for key, value in SWITCH_REPORT.items() if key != "block"}

    with pytest.raises(CheckError, match="block"):
        switch_ring(gds, report, "sky130")


def test_switch_ring_refuses_a_layout_without_the_block(tmp_path):
    gds = switch_layout(tmp_path / "switch.gds")

    with pytest.raises(CheckError, match="holds no cell 'other'"):
        switch_ring(gds, dict(SWITCH_REPORT, block="other"), "sky130")


SG13G2_SWITCH_REPORT = dict(SWITCH_REPORT, kit="sg13g2")


def implant_switch_layout(path, gap=0, reach=RING_MARGIN, net="vss", capacitor=False, transistors=True,
                          strapped=False):
    """A pmos and an nmos in an SG13G2 ring of Activ under pSD, tied through Cont to Metal1 labelled with a net.

    The pmos sits on the left in its n-well, the nmos on the right. A gap opens the ring on its right side, where
    reach sets its inner edge from the nmos diffusion. Strapped, the nmos source joins the ring on Metal1 and a
    Metal1 strap labelled vdd joins the two drains, so vdd lies one channel away from the ring's ground.
    """
    kit = SG13G2
    layers = kit.device_layers
    active, contact, metal = kit.tie_stack[0], kit.tie_stack[1], kit.switch_rules["device_metal"]
    half = kit.device_rules["contact"] // 2
    case = KitSketch(kit, "switch_case")

    def contacted(x, y):
        case.box(contact, x - half, y - half, x + half, y + half)
        case.box(metal, x - 180, y - 180, x + 180, y + 180)

    if transistors:
        case.box(layers["diff"], 0, 0, 2000, 1000)
        case.box(layers["psd"], -100, -100, 2100, 1100)
        case.box(layers["nwell"], -310, -310, 2310, 1310)
        case.box(layers["poly"], 935, -200, 1065, 1200)
        case.box(layers["diff"], 6000, 500, 9000, 1500)
        case.box(layers["poly"], 7435, 300, 7565, 1700)
        for x, y in ((400, 500), (1600, 500), (6400, 1000), (8600, 1000)):
            contacted(x, y)
    if capacitor:
        case.box(kit.capacitor, 3000, 200, 5000, 1200)

    # the implant follows the ring, since inside it the nmos diffusion must stay bare Activ
    left, bottom, right, top = -RING_MARGIN, -RING_MARGIN, 9000 + reach, 1500 + RING_MARGIN
    middle = (bottom + top) // 2
    for side in ((left - RING_WIDTH, bottom - RING_WIDTH, right + RING_WIDTH, bottom),
                 (left - RING_WIDTH, top, right + RING_WIDTH, top + RING_WIDTH),
                 (left - RING_WIDTH, bottom, left, top),
                 (right, bottom, right + RING_WIDTH, middle),
                 (right, middle + gap, right + RING_WIDTH, top)):
        case.box(active, *side)
        case.box(kit.tap_implant, *side)

    x, y = left + 2000, bottom - RING_WIDTH // 2
    contacted(x, y)
    if net:
        case.label(metal, net, x, y)

    if strapped:
        # nmos source down to the ring
        contacted(6400, y)
        case.box(metal, 6250, y - 150, 6550, 1150)

        # both drains up to a strap on vdd
        case.box(metal, 1450, 350, 1750, 2100)
        case.box(metal, 8450, 850, 8750, 2100)
        case.box(metal, 1450, 1800, 8750, 2100)
        case.label(metal, "vdd", 5000, 1950)
    return case.write(path)


# the switch ring cases of both kits, and the option that draws each case without its transistors
SWITCH_CASES = {"sky130": (switch_layout, SWITCH_REPORT, "met1", {"diffusion": False}),
                "sg13g2": (implant_switch_layout, SG13G2_SWITCH_REPORT, "Metal1", {"transistors": False})}


@pytest.mark.parametrize("kit", SWITCH_CASES)
def test_switch_ring_closed_and_tied_passes(tmp_path, kit):
    layout, report, _, _ = SWITCH_CASES[kit]

    assert switch_ring(layout(tmp_path / "switch.gds"), report, kit) == []


@pytest.mark.parametrize("kit", SWITCH_CASES)
def test_switch_ring_with_a_gap_fails(tmp_path, kit):
    layout, report, _, _ = SWITCH_CASES[kit]
    failures = switch_ring(layout(tmp_path / "switch.gds", gap=1), report, kit)

    assert failures == ["the transistors of switch_case, (0.000, 0.000) to (9.000, 1.500) um, lie in no closed "
                        "tap ring"]


@pytest.mark.parametrize("kit", SWITCH_CASES)
@pytest.mark.parametrize("net, reached", [(None, "no labelled {metal}"), ("vdd", "{metal} labelled vdd")])
def test_switch_ring_not_tied_to_vss_fails(tmp_path, kit, net, reached):
    layout, report, metal, _ = SWITCH_CASES[kit]
    failures = switch_ring(layout(tmp_path / "switch.gds", net=net), report, kit)

    assert failures == [f"the tap ring round the transistors of switch_case is not tied to vss, its tap reaches "
                        f"{reached.format(metal=metal)}"]


@pytest.mark.parametrize("kit", SWITCH_CASES)
def test_switch_ring_holding_a_capacitor_fails(tmp_path, kit):
    layout, report, _, _ = SWITCH_CASES[kit]
    failures = switch_ring(layout(tmp_path / "switch.gds", capacitor=True), report, kit)

    assert failures == ["the tap ring round the transistors of switch_case also holds capacitors at (3.000, 0.200) um, "
                        "so it is not the switch row's own"]


# on SG13G2 the block's only Activ is then the ring
@pytest.mark.parametrize("kit", SWITCH_CASES)
def test_switch_ring_refuses_a_block_without_transistors(tmp_path, kit):
    layout, report, _, bare = SWITCH_CASES[kit]
    gds = layout(tmp_path / "switch.gds", **bare)

    with pytest.raises(CheckError, match="holds no transistor diffusion"):
        switch_ring(gds, report, kit)


def test_switch_ring_on_sg13g2_one_nm_clear_of_the_diffusion_passes(tmp_path):
    gds = implant_switch_layout(tmp_path / "switch.gds", reach=1)

    assert switch_ring(gds, SG13G2_SWITCH_REPORT, "sg13g2") == []


# where the ring's Activ meets a transistor's, the two are one diffusion that a gate crosses, so no tap ring is left
@pytest.mark.parametrize("reach", [0, -1])
def test_switch_ring_on_sg13g2_touching_or_inside_the_diffusion_fails(tmp_path, reach):
    gds = implant_switch_layout(tmp_path / "switch.gds", reach=reach)

    assert switch_ring(gds, SG13G2_SWITCH_REPORT, "sg13g2") == [
        "cell switch_case has no tap shapes, so no ring holds its switches"]


def test_switch_ring_on_sg13g2_traces_no_net_through_a_channel(tmp_path):
    # tracing from all of Activ would run from the ring's ground through the nmos channel to the vdd strap
    gds = implant_switch_layout(tmp_path / "switch.gds", strapped=True)

    assert switch_ring(gds, SG13G2_SWITCH_REPORT, "sg13g2") == []


# faults planted in the library's cdac8 array

def test_unit_count_sees_a_unit_erased_from_cdac8(kit, cdac8, tmp_path):
    gds, report = cdac8
    x, y = next(unit["centre_nm"] for unit in report["units"] if unit["side"] == "p" and unit["bit"] == "lsb1a")
    half = kit.unit_side // 2
    # the top-plate vias go too, or on sky130, whose plate ties use the same via layer, they would land on the
    # bottom plate
    case = KitSketch.read(kit, gds, "cdac8_array").erase(kit.capacitor, x, y)
    case.erase_within(kit.capacitor_via, x - half, y - half, x + half, y + half).write(tmp_path / "erased.gds")

    assert unit_count(tmp_path / "erased.gds", report) == ["lsb1a_p: 0 capacitors on the GDS, the vector gives 1"]


def test_dummy_ring_sees_an_untied_dummy_in_cdac8(kit, cdac8, tmp_path):
    gds, report = cdac8
    x, y = report["sides"]["p"]["centroid_nm"]
    x -= (report["size"] // 2 + 1) * report["pitch_nm"][0]
    # the tie vias sit under the strap, between the capacitor's upper edge and the bottom plate's
    low = y + kit.unit_side // 2
    case = KitSketch.read(kit, gds, "cdac8_array")
    case.erase_within(kit.vias[-1], x - kit.tie_strap_half, low, x + kit.tie_strap_half, low + kit.plate_margin)
    case.write(tmp_path / "untied.gds")

    failures = dummy_ring(tmp_path / "untied.gds", report)
    assert len(failures) == 1
    assert "(-4, +0) pitches" in failures[0] and "top plate on an unnamed net" in failures[0]


@pytest.mark.parametrize("net", ["midp", "topn"])
def test_shield_sees_a_plane_erased_from_cdac8(kit, cdac8, tmp_path, net):
    gds, report = cdac8
    case = KitSketch.read(kit, gds, "cdac8_array")
    label = next(shape for shape in case.shapes(f"{kit.top_plate}.label").each() if shape.text_string == net)
    case.erase(kit.shield_plane, label.text_pos.x, label.text_pos.y).write(tmp_path / "bare.gds")

    failures = shield(tmp_path / "bare.gds", report)
    assert len(failures) == 1
    assert failures[0].startswith(f"{net} {kit.top_plate}") and f"no vss {kit.shield_plane} beneath" in failures[0]


# partial reports and layouts

CHECKS = {"centroid": lambda gds, report: centroid(report), "neighbours": lambda gds, report: neighbours(report),
          "unit count": unit_count, "shield": shield, "dummy ring": dummy_ring, "guard ring": guard_ring}


@pytest.mark.parametrize("check", CHECKS)
def test_checks_refuse_a_report_without_side_n(cdac8, check):
    gds, report = cdac8
    del report["sides"]["n"]

    with pytest.raises(CheckError, match="lists no side n"):
        CHECKS[check](gds, report)


@pytest.mark.parametrize("check", CHECKS)
def test_checks_refuse_a_side_missing_a_bit(cdac8, check):
    gds, report = cdac8
    report["sides"]["n"]["bits"] = [bit for bit in report["sides"]["n"]["bits"] if bit["name"] != "lsb1b"]

    with pytest.raises(CheckError, match="side n lists no bit lsb1b"):
        CHECKS[check](gds, report)


@pytest.mark.parametrize("check", CHECKS)
def test_checks_refuse_an_unknown_bit(cdac8, check):
    gds, report = cdac8
    report["sides"]["p"]["bits"].append({"name": "lsb4a"})

    with pytest.raises(CheckError, match="'lsb4a', which vector 8:4:2:1/2/4:2:1 does not have"):
        CHECKS[check](gds, report)


@pytest.mark.parametrize("check", [centroid, neighbours])
def test_placement_checks_fail_a_missing_unit(cdac8, check):
    _, report = cdac8
    report["units"].remove(next(unit for unit in report["units"] if unit["side"] == "n" and unit["bit"] == "msb4a"))

    assert check(report)[0] == "side n bit msb4a: 7 units in the report, the vector gives 8"


def test_shield_fails_a_top_plate_net_unlabelled_in_cdac8(kit, cdac8, tmp_path):
    gds, report = cdac8
    case = KitSketch.read(kit, gds, "cdac8_array")
    doomed = [(shapes, shape) for shapes in map(case.cell.shapes, case.layout.layer_indexes())
              for shape in shapes.each() if shape.is_text() and shape.text_string == "midn"]
    assert doomed
    for shapes, shape in doomed:
        shapes.erase(shape)
    case.write(tmp_path / "unlabelled.gds")

    assert shield(tmp_path / "unlabelled.gds", report) == [
        "midn: no label on cell cdac8_array, so its shield cannot be checked"]


# command line

def test_command_line_passes_the_cdac8_array(kit, cdac8, write_json, capsys):
    gds, report = cdac8
    status = cli.main(["--kit", kit.name, "--gds", str(gds), "--report", str(write_json(report))])

    lines = capsys.readouterr().out.splitlines()
    assert status == 0
    assert lines == ["centroid: pass", "neighbours: pass", "unit count: pass", "shield: pass", "dummy ring: pass",
                     "guard ring: pass"]


def test_command_line_fails_on_a_missing_layout(kit, cdac8, write_json, tmp_path, capsys):
    _, report = cdac8
    report["units"][0]["neighbours"]["n"] = "none"
    status = cli.main(["--kit", kit.name, "--gds", str(tmp_path / "absent.gds"), "--report", str(write_json(report))])

    lines = capsys.readouterr().out.splitlines()
    assert status == 2
    assert lines[0] == "centroid: pass"
    assert lines[1].startswith("neighbours: fail: ")
    assert all(line.endswith("does not exist") for line in lines[2:])
