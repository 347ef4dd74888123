import dataclasses

import pytest

from culvert_grid import BuildError, build, kits
from culvert_grid.blocks.cdac8 import build_array
from culvert_grid.views import report, spice

SG13G2 = kits.load("sg13g2")


def entries(kit):
    return {entry.name: getattr(kit, entry.name) for entry in dataclasses.fields(kits.Kit)}


def without_layer(kit, name):
    return {**entries(kit), "layers": {layer: value for layer, value in kit.layers.items() if layer != name}}


def test_kit_loads_whole(kit):
    assert kits.make(**entries(kit)) == kit


@pytest.mark.parametrize("name", ["plate_space", "track_pitch", "layers"])
def test_kit_without_an_entry_stops_the_load(kit, name):
    given = entries(kit)
    del given[name]

    with pytest.raises(BuildError, match=f"kit {kit.name} lacks entries: {name}$"):
        kits.make(**given)


def test_kit_with_an_unknown_entry_stops_the_load(kit):
    with pytest.raises(BuildError, match=f"kit {kit.name} has unknown entries: plate_spacing$"):
        kits.make(**entries(kit), plate_spacing=1200)


def test_kit_naming_an_undefined_layer_stops_the_load(kit):
    # capm on sky130, MIM on sg13g2
    with pytest.raises(BuildError, match=f"kit {kit.name} names layers it does not define: {kit.capacitor}$"):
        kits.make(**without_layer(kit, kit.capacitor))


def test_kit_sized_below_its_own_minimum_stops_the_load(kit):
    with pytest.raises(BuildError, match="below its own minimum"):
        kits.make(**{**entries(kit), "unit_side": kit.unit_side_min - 1})


def test_kit_taking_devices_from_an_unknown_source_stops_the_load(kit):
    with pytest.raises(BuildError, match=f"kit {kit.name} takes its devices from 'foundry'; "
                                         "known sources: drawn, pcells$"):
        kits.make(**{**entries(kit), "devices": "foundry"})


def test_pcell_kit_without_a_capacitor_pcell_stops_the_load():
    with pytest.raises(BuildError, match="kit sg13g2 takes its devices from PCells but names no capacitor PCell$"):
        kits.make(**{**entries(SG13G2), "capacitor_pcell": ""})


def test_tie_stack_ending_below_the_collector_stops_the_load(kit):
    # mcon, not met1, on sky130, and Via2, not Metal3, on sg13g2
    with pytest.raises(BuildError, match=f"kit {kit.name} ends its tie stack on {kit.tie_stack[-2]}, "
                                         f"not on {kit.collector}$"):
        kits.make(**{**entries(kit), "tie_stack": kit.tie_stack[:-1]})


def test_kit_naming_an_undefined_tie_layer_stops_the_load(kit):
    # the tap's contact, licon1 on sky130 and Cont on sg13g2
    contact = kit.tie_stack[1]

    with pytest.raises(BuildError, match=f"kit {kit.name} names tie layers it does not define: {contact}$"):
        kits.make(**without_layer(kit, contact))


@pytest.mark.parametrize("layer", ["pSD", "Vmim"])
def test_undefined_tap_implant_or_capacitor_via_stops_the_load(layer):
    with pytest.raises(BuildError, match=f"kit sg13g2 names tie layers it does not define: {layer}$"):
        kits.make(**without_layer(SG13G2, layer))


def test_wide_line_spaces_on_an_undefined_layer_stop_the_load():
    with pytest.raises(BuildError, match="kit sg13g2 measures wide-line spaces on layers it does not define: "
                                         "TopMetal2$"):
        kits.make(**without_layer(SG13G2, "TopMetal2"))


@pytest.mark.parametrize("lengths", [(390, 0, 1000), (390, 240), (390, 240.0, 1000), (390, True, 1000)])
def test_a_wide_line_space_without_a_positive_width_space_and_run_stops_the_load(lengths):
    with pytest.raises(BuildError, match="kit sg13g2 gives a wide-line space that is not a positive width"):
        kits.make(**{**entries(SG13G2), "wide_spaces": ((("Metal5",), *lengths),)})


def test_tile_pitch_follows_the_unit_side(kit):
    # a 6 um unit keeps the gap between plates and shrinks the pitch by what it loses, 2 um on sky130
    assert kit.tile(6000).pitch == kit.tile().pitch - (kit.unit_side - 6000)
    assert kit.tile(6000).capacitor[1] - kit.tile(6000).capacitor[0] == 6000


def test_smaller_unit_side_builds_a_smaller_array(kit):
    array = build_array(kit, unit_side=6000)
    placed = report.placement(array)

    assert placed["unit_um"] == 6.0
    assert placed["pitch_nm"] == [kit.tile(6000).pitch] * 2
    # sky130 sizes its capacitor in bare um, sg13g2 with the u suffix
    assert f" w=6{kit.spice_unit} l=6{kit.spice_unit}" in spice.array_netlist(array)
    default = build_array(kit)
    extent, default_extent = array.cell.bbox(), default.cell.bbox()
    assert extent.width() < default_extent.width() and extent.height() < default_extent.height()


@pytest.mark.parametrize("mode", [[], ["--placement-only"]], ids=["views", "placement"])
@pytest.mark.parametrize("side, message", [
    # 1 nm below the kit's minimum, 3.999 um on sky130
    ("{below}", "a unit side of {below} um is below the {kit} minimum of {minimum} um"),
    ("0", "the unit side must be positive, not 0 um"),
    ("-8", "the unit side must be positive, not -8 um"),
    ("8.0005", "a unit side of 8.0005 um is not a whole number of 1 nm steps"),
], ids=["below-minimum", "zero", "negative", "off-grid"])
def test_bad_unit_side_stops_the_build_and_writes_nothing(kit, mode, side, message, tmp_path, capsys):
    limits = {"kit": kit.name, "below": f"{(kit.unit_side_min - 1) * kit.dbu_um:g}",
              "minimum": f"{kit.unit_side_min * kit.dbu_um:g}"}
    out = tmp_path / "out"
    out.mkdir()

    status = build.main(["--kit", kit.name, "--unit-side", side.format(**limits), "--out", str(out)] + mode)

    assert status == 2
    assert message.format(**limits) in capsys.readouterr().err
    assert list(out.iterdir()) == []
