import pytest

from culvert_grid import BuildError, build
from culvert_grid.blocks.cdac8 import build_array, plan_array
from culvert_grid.blocks.routing import pieces
from culvert_grid.checks.cli import CHECKS
from culvert_grid.views.report import placement

# three splits and several resolutions, odd attenuation counts and odd MSB halves among them
VECTORS = [
    "1/1/1",
    "2:1/3/2:1",
    "4:2:1/2/4:2:1",
    "4:2:1/1/8:4:2:1",
    "8:4:2:1/2/4:2:1",
    "8:4:2:1/3/4:2:1",
    "8:5:3:1/2/4:2:1",
    "16:8:4:2:1/3/4:2:1",
    "16:8:4:2:1/2/8:4:2:1",
    "32:16:8:4:2:1/4/16:8:4:2:1",
]


class Arguments:
    def __init__(self, folder, kit):
        self.kit = kit
        self.gds = str(folder / "gds" / "cdac8_array.gds")
        self.report = str(folder / "views" / "cdac8_array.placement.json")


@pytest.mark.parametrize("vector", VECTORS)
def test_vector_builds_and_holds_every_check(kit, vector, tmp_path):
    build.write(tmp_path, build.views(kit.name, "cdac8_array", vector=vector))

    # unit count also finds a node in two pieces, as capacitors whose top plate is on an unnamed net
    results = {name: run(Arguments(tmp_path, kit.name)) for name, run in CHECKS}

    assert results == {name: [] for name, _ in CHECKS}


@pytest.mark.parametrize("vector", VECTORS)
def test_routes_join_each_node_in_one_piece(kit, vector):
    array = build_array(kit, vector=vector)
    joins = {(kind, column, row) for (column, row), tile in array.tiles.items()
             for kind in ("h", "v") if ("right" if kind == "h" else "up") in tile.joins}
    for route in array.routes:
        tapped = {(join[1], join[2]) for join, _ in route.taps}
        found = pieces(array.tiles, joins, route.node)
        assert all(group & tapped for group in found), (route.node, [min(group) for group in found])


# a tile of the kit's unit holds 12 bottom-plate tracks on sky130 and 14 on sg13g2, so each kit runs out at its
# own vector
PAST_A_LIMIT = {
    "tracks": {
        "sky130": ("64:32:16:8:4:2:1/2/4:2:1", "row 7 needs 13 bottom-plate tracks, a tile of {unit} um holds 12"),
        "sg13g2": ("128:64:32:16:8:4:2:1/2/4:2:1", "row 10 needs 15 bottom-plate tracks, a tile of {unit} um holds 14"),
    },
    "odd_units": dict.fromkeys(["sky130", "sg13g2"], (
        "1:1:1:1:1:1:1:1:1:1/2/1:1:1:1:1", "no free position within one pitch of the centre for the odd unit of lsb1b")),
}


@pytest.mark.parametrize("limit", PAST_A_LIMIT)
def test_vector_past_a_limit_stops_the_build_and_writes_nothing(kit, limit, tmp_path, capsys):
    vector, message = PAST_A_LIMIT[limit][kit.name]
    out = tmp_path / "out"
    out.mkdir()

    status = build.main(["--kit", kit.name, "--vector", vector, "--out", str(out)])

    assert status == 2
    assert message.format(unit=f"{kit.unit_side * kit.dbu_um:g}") in capsys.readouterr().err
    assert list(out.iterdir()) == []


def test_gradient_error_matches_a_hand_calculation(kit):
    # in cdac8 one node B unit is half an LSB (lsb1a and lsb1b make one LSB), and a node A unit is 16 / 2 times
    # that, 4 LSB; msb1a sits one pitch below the centre, so a gradient of 1e-5 per um in y moves it by
    # 4 x 13.6e-5 = 5.44e-4 LSB on sky130, and a gradient in x leaves it; lsb1b sits one pitch above the centre
    report = placement(plan_array(kit))
    pitch = kit.tile().pitch * kit.dbu_um
    msb1a = 4 * pitch * 1e-5

    for side in ("p", "n"):
        bits = {bit["name"]: bit for bit in report["sides"][side]["bits"]}
        assert bits["msb1a"]["gradient_lsb"][0] == pytest.approx(0.0, abs=1e-12)
        assert bits["msb1a"]["gradient_lsb"][1] == pytest.approx(-msb1a, rel=1e-6)
        assert bits["lsb1b"]["gradient_lsb"][1] == pytest.approx(0.5 * pitch * 1e-5, rel=1e-6)
        assert bits["msb1a"]["distance_pitches"] == 1.0

    # msb1b sits one pitch left of the centre on side p, and so one pitch right of it on the mirrored side n
    assert report["sides"]["p"]["bits"][7]["name"] == "msb1b"
    assert report["sides"]["p"]["bits"][7]["gradient_lsb"][0] == pytest.approx(-msb1a, rel=1e-6)
    assert report["sides"]["n"]["bits"][7]["gradient_lsb"][0] == pytest.approx(msb1a, rel=1e-6)


@pytest.mark.xfail(strict=True, raises=BuildError,
                   reason="node A of a single MSB pair is two units beside the centre, so no point-symmetric pair "
                          "of places lies next to it for the attenuation units, whose bottom plates tie to node A")
@pytest.mark.parametrize("vector", ["1/2/4:2:1", "2:1/4/2:1"])
def test_attenuation_units_find_node_a_beside_a_small_msb_segment(kit, vector):
    build_array(kit, vector=vector)
