import dataclasses

import pytest

from culvert_grid import BuildError, kits
from culvert_grid.blocks.devices import DEVICE_CELLS, build_device_cell
from culvert_grid.kits import pcells
from culvert_grid.primitives import pcell_devices
from culvert_grid.views import spice

KIT = kits.load("sg13g2")


def shapes(template, layer):
    return [element.xy for element in template.generate().native_elements.values() if element.layer[0] == layer]


@pytest.mark.parametrize("width", [995, 1001])
def test_a_finger_off_the_grid_stops(width):
    with pytest.raises(BuildError, match="finger grid"):
        pcell_devices.transistor(KIT, "nfet", width, 2)


def test_a_finger_on_the_grid_builds_with_a_contact_in_every_column():
    template, finger = pcell_devices.transistor(KIT, "nfet", 1000, 2)

    assert len(finger.columns) == 3
    contacts = shapes(template, KIT.device_layers["cont"])
    for column in finger.columns:
        assert any(left <= column <= right and top <= finger.width for (left, _), (right, top) in contacts)


def test_a_column_without_a_contact_stops(monkeypatch):
    drawn = pcells.draw(KIT, "nmos", w="2u", l="0.13u", ng="2")
    first = min(shape for shape in drawn.shapes if shape[0] == "Cont")
    broken = dataclasses.replace(drawn, shapes=tuple(shape for shape in drawn.shapes
                                                     if not (shape[0] == "Cont" and shape[1] == first[1])))
    monkeypatch.setattr(pcells, "draw", lambda *args, **params: broken)

    with pytest.raises(BuildError, match="no contact"):
        pcell_devices.transistor(KIT, "nfet", 1000, 2)


@pytest.mark.parametrize("pcell, params", [("nmos_missing", {"w": "1u"}),
                                           ("nmos", {"w": "1u", "width": "1u"})])
def test_an_unknown_pcell_or_parameter_stops(monkeypatch, tmp_path, pcell, params):
    monkeypatch.setattr(pcells, "CACHE", tmp_path)
    with pytest.raises(BuildError, match="klayout could not draw"):
        pcells.draw(KIT, pcell, **params)


def test_a_kit_without_a_device_rule_stops():
    rules = {key: value for key, value in KIT.device_rules.items() if key != "well_tap_width"}
    with pytest.raises(BuildError, match="well_tap_width"):
        dataclasses.replace(KIT, device_rules=rules)


@pytest.mark.parametrize("fingers", [1, 3])
def test_the_gate_bar_joins_every_gate_and_meets_the_metal_area(fingers):
    rules = KIT.device_rules
    template, finger = pcell_devices.transistor(KIT, "pfet", 500, fingers)
    bar_low, bar_high = finger.gate_bar

    bars = [xy for xy in shapes(template, KIT.tie_stack[2]) if xy[0][1] == bar_low and xy[1][1] == bar_high]
    assert len(bars) == 1
    (left, _), (right, _) = bars[0]
    assert left < finger.gates[0] and finger.gates[-1] < right
    assert (right - left) * (bar_high - bar_low) >= rules["metal_area"]
    poly = [xy for xy in shapes(template, KIT.device_layers["poly"]) if xy[1][1] > bar_low]
    assert all(any(xy[0][0] <= gate <= xy[1][0] for xy in poly) for gate in finger.gates)


@pytest.mark.parametrize("order", [(1, 3), (3, 1)])
def test_the_well_covers_transistors_of_unequal_fingers_in_either_order(order):
    placed, wells, x = [], {}, 0
    for fingers in order:
        template, finger = pcell_devices.transistor(KIT, "pfet", 500, fingers)
        # the wider device sits higher, so that the lowest and highest edges come from different devices
        y = 100 * fingers
        placed.append((template, x, y))
        (left, bottom), (right, top) = shapes(template, KIT.device_layers["nwell"])[0]
        wells[fingers] = (left + x, bottom + y, right + x, top + y)
        x += finger.extent[2] - finger.extent[0] + 1000

    first, last = wells[order[0]], wells[order[1]]
    assert pcell_devices.well(KIT, placed) == (first[0], wells[1][1], last[2], wells[3][3])


def test_the_well_stops_without_a_well():
    template, _ = pcell_devices.transistor(KIT, "nfet", 1000, 2)
    with pytest.raises(BuildError, match="n-well"):
        pcell_devices.well(KIT, [(template, 0, 0)])


@pytest.mark.parametrize("kind", ["substrate", "well"])
def test_a_tap_runs_along_y(kind):
    template, width = pcell_devices.tap(KIT, kind, 1000)
    (left, bottom), (right, top) = max(shapes(template, KIT.device_layers["diff"]),
                                       key=lambda xy: (xy[1][1] - xy[0][1]) * (xy[1][0] - xy[0][0]))
    assert (left, bottom, right, top) == (0, 0, width, 1000)


@pytest.mark.parametrize("name, model", [("nfet_test", "sg13_lv_nmos"), ("pfet_test", "sg13_lv_pmos")])
def test_the_device_cell_holds_one_instance_a_finger(name, model):
    _, _, width, fingers, body = DEVICE_CELLS[name]
    netlist = spice.transistor_netlist(build_device_cell(KIT, name))

    instances = [line.split() for line in netlist.splitlines() if line.startswith("X")]
    assert len(instances) == fingers
    assert all(words[1:6] == ["d", "g", "s", body, model] for words in instances)
    assert all(words[6:] == [f"w={width * KIT.dbu_um:g}u", "l=0.13u"] for words in instances)


def test_pcells_without_a_pdk_root_stop(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    monkeypatch.setattr(pcells, "CACHE", tmp_path)

    with pytest.raises(BuildError, match="PDK_ROOT is not set"):
        pcells.draw(KIT, "cmim", w="10u", l="10u")


def test_pcells_from_a_garbled_table_stop(monkeypatch, tmp_path):
    monkeypatch.setattr(pcells, "CACHE", tmp_path)
    pcells.draw(KIT, "ptap1", w="1u", l="1u")
    table = next(tmp_path.rglob("table.json"))
    table.write_text("{\"ptap1\": ")

    with pytest.raises(BuildError, match="unreadable"):
        pcells.draw(KIT, "ptap1", w="1u", l="1u")
