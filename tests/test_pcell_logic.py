import dataclasses

import pytest

from culvert_grid import BuildError, kits
from culvert_grid.primitives import logic, pcell_logic

KIT = kits.load("sg13g2")
METAL = "Metal1"

# (drain, gate, source) of the n and the p devices
TOPOLOGY = {
    "inv": ({("y", "a", "vss")}, {("y", "a", "vdd")}),
    "nor2": ({("y", "a", "vss"), ("vss", "b", "y")}, {("mid", "a", "vdd"), ("y", "b", "mid")}),
    "nand2": ({("mid", "a", "vss"), ("y", "b", "mid")}, {("y", "a", "vdd"), ("vdd", "b", "y")}),
    "tgate": ({("b", "en", "a")}, {("b", "en_b", "a")}),
}


def boxes(template, layer):
    return [element.xy.tolist() for element in template.generate().native_elements.values()
            if element.layer[0] == layer]


def covered(template, layer, x, y):
    return any(left <= x <= right and bottom <= y <= top for (left, bottom), (right, top) in boxes(template, layer))


@pytest.mark.parametrize("kind", list(logic.GATES))
def test_each_gate_gives_the_sky130_interface(kind):
    template, gate = pcell_logic.gate(KIT, kind, 500, 1000)
    _, reference = logic.gate(kits.load("sky130"), kind, 840, 2000)

    assert set(gate.pins) == set(reference.pins)
    for name, (layer, x, y) in gate.pins.items():
        assert layer == METAL
        assert 0 < x < gate.width and 0 < y < gate.height
        assert covered(template, METAL, x, y), name
    assert (gate.supply_x is None) == (reference.supply_x is None) == (kind == "tgate")
    if gate.supply_x is not None:
        assert covered(template, METAL, gate.supply_x, KIT.logic_rules["rail_tap"] + 1)

    # rails run the whole width at the bottom and the top
    rail = KIT.logic_rules["rail_tap"]
    assert [[0, 0], [gate.width, rail]] in boxes(template, METAL)
    assert [[0, gate.height - rail], [gate.width, gate.height]] in boxes(template, METAL)


@pytest.mark.parametrize("kind", list(logic.GATES))
def test_devices_are_one_a_transistor_in_their_stacks(kind):
    _, gate = pcell_logic.gate(KIT, kind, 500, 1000)
    n_devices = [device for device in gate.devices if device[0] == KIT.nfet_model]
    p_devices = [device for device in gate.devices if device[0] == KIT.pfet_model]

    assert len(gate.devices) == len(n_devices) + len(p_devices) == 2 * len(logic.GATES[kind]["gates"])
    assert {device[1:4] for device in n_devices} == TOPOLOGY[kind][0]
    assert {device[1:4] for device in p_devices} == TOPOLOGY[kind][1]
    assert {device[4] for device in n_devices} == {"vss"} and {device[4] for device in p_devices} == {"vdd"}


@pytest.mark.parametrize("n_width, p_width", [(500, 1000), (1000, 500)])
def test_unequal_widths_go_to_their_own_rows(n_width, p_width):
    template, gate = pcell_logic.gate(KIT, "nor2", n_width, p_width)
    rules = KIT.logic_rules

    assert {device[5] for device in gate.devices if device[0] == KIT.nfet_model} == {n_width}
    assert {device[5] for device in gate.devices if device[0] == KIT.pfet_model} == {p_width}
    assert gate.height == 2 * (rules["rail_tap"] + rules["tap_to_diff"]) + rules["gate_band"] + n_width + p_width

    # the tallest diffusion of each row is that row's finger width
    middle = rules["rail_tap"] + rules["tap_to_diff"] + n_width + rules["gate_band"] // 2
    rows = [box for box in boxes(template, "Activ") if rules["rail_tap"] < box[0][1] and box[1][1] < gate.height
            - rules["rail_tap"]]
    assert max(top - bottom for (_, bottom), (_, top) in rows if top < middle) == n_width
    assert max(top - bottom for (_, bottom), (_, top) in rows if bottom > middle) == p_width


@pytest.mark.parametrize("n_width, p_width", [(425, 1000), (500, 995)])
def test_a_finger_off_the_grid_stops(n_width, p_width):
    with pytest.raises(BuildError, match="finger grid"):
        pcell_logic.gate(KIT, "inv", n_width, p_width)


def test_a_missing_logic_rule_stops():
    rules = {key: value for key, value in KIT.logic_rules.items() if key != "pad_offset"}
    with pytest.raises(BuildError, match="pad_offset"):
        pcell_logic.gate(dataclasses.replace(KIT, logic_rules=rules), "inv", 500, 1000)


def test_a_band_just_short_of_two_pad_levels_stops():
    rules = KIT.logic_rules
    least = 2 * rules["pad"] + 3 * rules["pad_offset"]
    fitting = dataclasses.replace(KIT, logic_rules={**rules, "gate_band": least})
    assert pcell_logic.gate(fitting, "tgate", 500, 1000)[1].height

    narrow = dataclasses.replace(KIT, logic_rules={**rules, "gate_band": least - 10})
    with pytest.raises(BuildError, match="gate band"):
        pcell_logic.gate(narrow, "tgate", 500, 1000)


def test_an_unknown_cell_stops():
    with pytest.raises(BuildError, match="known cells"):
        pcell_logic.gate(KIT, "xor2", 500, 1000)
