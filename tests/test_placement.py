import pytest

from culvert_grid import build
from culvert_grid.blocks.cdac8 import plan_array
from culvert_grid.blocks.plan import VECTOR
from culvert_grid.placement import parse_vector, place
from culvert_grid.views.report import placement

ODD_ATTENUATION = "8:4:2:1/3/4:2:1"
ODD_MSB_HALVES = "8:5:3:1/2/4:2:1"


def ring(position):
    return max(abs(position[0]), abs(position[1]))


def symmetric(positions):
    return {(-x, -y) for x, y in positions} == set(positions)


def odd_unit(positions):
    """The unit next to the centre whose removal leaves the rest point-symmetric, or None."""
    for position in positions:
        rest = [other for other in positions if other != position]
        if ring(position) <= 1 and symmetric(rest):
            return position
    return None


def placed(vector):
    bits = parse_vector(vector)
    groups = {bit.name: [] for bit in bits}
    for position, name in place(bits).items():
        if name is not None:
            groups[name].append(position)
    return bits, groups


@pytest.mark.parametrize("vector", [
    VECTOR,
    ODD_ATTENUATION,
    pytest.param(ODD_MSB_HALVES, marks=pytest.mark.xfail(
        strict=True, reason="six odd MSB units fill the centre ring and their node A escorts take ring 2, "
                            "so node B spills into ring 3 while MSB pairs sit in ring 2")),
])
def test_node_b_takes_the_innermost_positions(vector):
    bits, groups = placed(vector)
    node_b = {position: bit.name for bit in bits if bit.node == "B" for position in groups[bit.name]}
    msb_pairs = {}
    for bit in bits:
        if bit.node == "A":
            single = odd_unit(groups[bit.name]) if bit.units % 2 else None
            msb_pairs.update({position: bit.name for position in groups[bit.name] if position != single})

    outer_b = max(node_b, key=ring)
    inner_msb = min(msb_pairs, key=ring)
    assert ring(outer_b) <= ring(inner_msb), (
        f"{node_b[outer_b]} sits at {outer_b} in ring {ring(outer_b)}, "
        f"outside {msb_pairs[inner_msb]} at {inner_msb} in ring {ring(inner_msb)}")


@pytest.mark.parametrize("vector, odd", [
    (ODD_ATTENUATION, {"atten", "msb1a", "msb1b", "lsb1a", "lsb1b"}),
    (ODD_MSB_HALVES, {"msb3a", "msb3b", "msb2a", "msb2b", "msb1a", "msb1b", "lsb1a", "lsb1b"}),
])
def test_odd_bits_place_their_last_unit_next_to_the_centre(vector, odd):
    bits, groups = placed(vector)

    assert {bit.name for bit in bits if bit.units % 2} == odd
    for bit in bits:
        positions = groups[bit.name]
        assert len(positions) == bit.units
        if bit.units % 2:
            assert odd_unit(positions) is not None, f"{bit.name} at {sorted(positions)}"
        else:
            assert symmetric(positions), f"{bit.name} at {sorted(positions)}"


# the first tile's corner lies right of the cell origin by the first collector's offset, six collector pitches and
# half a collector: 1.0 + 0.7 x 6 + 0.17 = 5.37 um on sky130 and 1.0 + 0.6 x 6 + 0.15 = 4.75 um on sg13g2
CORNER_NM = {"sky130": 5370, "sg13g2": 4750}


def test_report_offsets_match_a_hand_calculation(kit):
    # 10 units per side give a 5 x 5 array, in which the placement rules put lsb1a in the centre, lsb1b at (0, 1),
    # msb1a at (0, -1), msb1b at (-1, -1), atten on the pair (-1, 0) and (1, 0), msb2a on (-1, 1) and (1, -1)
    # and msb2b on (1, -2) and (-1, 2)
    offsets_p = {"msb2a": (0, 0), "msb2b": (0, 0), "msb1a": (0, -1), "msb1b": (-1, -1),
                 "atten": (0, 0), "lsb1a": (0, 0), "lsb1b": (0, 1)}
    # the middle tile (3, 3) has its centre 3.5 pitches (3 x 13.6 + 6.8 = 47.6 um on sky130) from the first
    # tile's corner, which lies 1.0 um above the cell origin, and side N mirrors side P about 7 pitches and
    # 2.0 um (97.2 um on sky130) in the tile frame, which puts the side centroids at (52.97, 48.6) um and
    # (152.17, 48.6) um on sky130
    pitch = kit.tile().pitch
    centre = 3 * pitch + pitch // 2
    axis = 7 * pitch + 2000
    corner = CORNER_NM[kit.name]
    centroid_p = (centre + corner, centre + 1000)
    centroid_n = (2 * axis - centre + corner, centre + 1000)

    report = placement(plan_array(kit, "2:1/2/1"))

    assert report["size"] == 5
    assert report["sides"]["p"]["centroid_nm"] == list(centroid_p)
    assert report["sides"]["n"]["centroid_nm"] == list(centroid_n)
    for side, centre, mirror in (("p", centroid_p, 1), ("n", centroid_n, -1)):
        for bit in report["sides"][side]["bits"]:
            x, y = offsets_p[bit["name"]]
            assert bit["offset_pitches"] == [mirror * x, y], (side, bit["name"])
            assert bit["centroid_nm"] == [centre[0] + mirror * x * pitch, centre[1] + y * pitch], (side, bit["name"])


@pytest.mark.parametrize("mode", [[], ["--placement-only"]], ids=["views", "placement"])
@pytest.mark.parametrize("arguments, message", [
    (["--kit", "nokit"], "unknown kit 'nokit'; known kits: sg13g2, sky130"),
    (["--vector", "8:4:2:1/2"], "malformed weight vector '8:4:2:1/2'"),
    (["--size", "5"], "46 units do not fit a 5 x 5 array"),
    (["--intent", "spiral"], "unknown intent 'spiral'; known intents: "),
], ids=["kit", "vector", "size", "intent"])
def test_bad_input_stops_the_build_and_writes_nothing(kit, mode, arguments, message, tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()

    # a second --kit in the arguments overrides the kit under test
    status = build.main(["--kit", kit.name] + arguments + mode + ["--out", str(out)])

    assert status == 2
    assert message in capsys.readouterr().err
    assert list(out.iterdir()) == []
