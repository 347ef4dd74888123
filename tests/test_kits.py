import dataclasses

import pytest

from culvert_grid import BuildError, build, kits
from culvert_grid.blocks.cdac8 import build_array
from culvert_grid.views import report, spice

KIT = kits.load("sky130")


def entries():
    return {entry.name: getattr(KIT, entry.name) for entry in dataclasses.fields(kits.Kit)}


def test_kit_loads_whole():
    assert kits.make(**entries()) == KIT


@pytest.mark.parametrize("name", ["plate_space", "track_pitch", "layers"])
def test_kit_without_an_entry_stops_the_load(name):
    given = entries()
    del given[name]

    with pytest.raises(BuildError, match=f"kit sky130 lacks entries: {name}$"):
        kits.make(**given)


def test_kit_with_an_unknown_entry_stops_the_load():
    with pytest.raises(BuildError, match="kit sky130 has unknown entries: plate_spacing$"):
        kits.make(**entries(), plate_spacing=1200)


def test_kit_naming_an_undefined_layer_stops_the_load():
    given = entries()
    given["layers"] = {name: value for name, value in KIT.layers.items() if name != "capm"}

    with pytest.raises(BuildError, match="kit sky130 names layers it does not define: capm"):
        kits.make(**given)


def test_kit_sized_below_its_own_minimum_stops_the_load():
    with pytest.raises(BuildError, match="below its own minimum"):
        kits.make(**{**entries(), "unit_side": KIT.unit_side_min - 1})


def test_tile_pitch_follows_the_unit_side():
    # a 6 um unit keeps the gap between plates and shrinks the pitch by the 2 um it loses
    assert KIT.tile(6000).pitch == KIT.tile().pitch - 2000
    assert KIT.tile(6000).capacitor[1] - KIT.tile(6000).capacitor[0] == 6000


def test_smaller_unit_side_builds_a_smaller_array():
    array = build_array(KIT, unit_side=6000)
    placed = report.placement(array)

    assert placed["unit_um"] == 6.0
    assert placed["pitch_nm"] == [KIT.tile(6000).pitch] * 2
    assert " w=6 l=6" in spice.array_netlist(array)
    default = build_array(KIT)
    extent, default_extent = array.cell.bbox(), default.cell.bbox()
    assert extent.width() < default_extent.width() and extent.height() < default_extent.height()


@pytest.mark.parametrize("mode", [[], ["--placement-only"]], ids=["views", "placement"])
@pytest.mark.parametrize("side, message", [
    ("3.999", "a unit side of 3.999 um is below the sky130 minimum of 4 um"),
    ("0", "the unit side must be positive, not 0 um"),
    ("-8", "the unit side must be positive, not -8 um"),
    ("8.0005", "a unit side of 8.0005 um is not a whole number of 1 nm steps"),
], ids=["below-minimum", "zero", "negative", "off-grid"])
def test_bad_unit_side_stops_the_build_and_writes_nothing(mode, side, message, tmp_path, capsys):
    out = tmp_path / "out"
    out.mkdir()

    status = build.main(["--kit", "sky130", "--unit-side", side, "--out", str(out)] + mode)

    assert status == 2
    assert message in capsys.readouterr().err
    assert list(out.iterdir()) == []
