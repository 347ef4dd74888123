import dataclasses

import pytest

from culvert_grid import BuildError, kits
from culvert_grid.blocks import switches
from culvert_grid.blocks.devices import DEVICE_CELLS, build_device_cell
from culvert_grid.primitives import devices, logic
from culvert_grid.views import spice

KIT = kits.load("sky130")


def shapes(template, layer):
    return [element for element in template.generate().native_elements.values() if element.layer[0] == layer]


def test_transistor_has_a_column_on_each_side_of_every_finger():
    template, finger = devices.transistor(KIT, "nfet", 1000, 3)

    assert len(finger.columns) == 4
    assert len(finger.gates) == 3
    assert len(shapes(template, KIT.device_layers["poly"])) == 4
    assert finger.gate_bar[0] - finger.width == KIT.device_rules["gate_bar_gap"]


def test_contacts_keep_their_distance_from_every_gate():
    rules = KIT.device_rules
    template, _ = devices.transistor(KIT, "pfet", 1000, 2)
    gates = [element.xy for element in shapes(template, KIT.device_layers["poly"])
             if element.xy[1][0] - element.xy[0][0] == rules["gate_length"]]
    contacts = [element.xy for element in shapes(template, KIT.device_layers["licon"]) if element.xy[1][1] <= 1000]

    gaps = [min(abs(contact[0][0] - gate[1][0]), abs(gate[0][0] - contact[1][0])) for contact in contacts
            for gate in gates]
    assert min(gaps) == rules["contact_to_gate"]


@pytest.mark.parametrize("kind, fingers, message", [("jfet", 1, "unknown transistor kind"),
                                                    ("nfet", 0, "at least one finger")])
def test_transistor_refuses_a_bad_request(kind, fingers, message):
    with pytest.raises(ValueError, match=message):
        devices.transistor(KIT, kind, 1000, fingers)


def test_kit_without_a_device_rule_stops_the_load():
    rules = dict(KIT.device_rules)
    del rules["contact_to_gate"]

    with pytest.raises(BuildError, match="lacks device entries: contact_to_gate"):
        dataclasses.replace(KIT, device_rules=rules)


@pytest.mark.parametrize("name", sorted(DEVICE_CELLS))
def test_device_cell_netlist_lists_one_instance_a_finger(name):
    netlist = spice.transistor_netlist(build_device_cell(KIT, name))

    kind, _, _, fingers, body = DEVICE_CELLS[name]
    model = KIT.nfet_model if kind == "nfet" else KIT.pfet_model
    assert netlist.count(f" d g s {body} {model} w=1 l=0.15") == fingers
    assert f".subckt {name} d g s {body}" in netlist


@pytest.mark.parametrize("kind, pins", [("inv", {"a", "y", "vdd", "vss"}), ("nor2", {"a", "b", "y", "vdd", "vss"}),
                                        ("nand2", {"a", "b", "y", "vdd", "vss"}),
                                        ("tgate", {"en", "en_b", "a", "b", "vdd", "vss"})])
def test_logic_cell_has_its_pins_and_one_transistor_a_gate_and_row(kind, pins):
    _, gate = logic.gate(KIT, kind, 420, 840)

    assert set(gate.pins) == pins
    assert len(gate.devices) == 2 * len(logic.GATES[kind]["gates"])


def test_nor2_puts_its_p_devices_in_series_and_n_devices_in_parallel():
    _, gate = logic.gate(KIT, "nor2", 420, 840)

    n_devices = [device for device in gate.devices if device[0] == KIT.nfet_model]
    p_devices = [device for device in gate.devices if device[0] == KIT.pfet_model]
    assert all({device[1], device[3]} == {"y", "vss"} for device in n_devices)
    assert {frozenset((device[1], device[3])) for device in p_devices} == {frozenset(("vdd", "mid")),
                                                                           frozenset(("mid", "y"))}


def test_kit_without_a_logic_rule_stops_the_load():
    rules = dict(KIT.logic_rules)
    del rules["gate_band"]

    with pytest.raises(BuildError, match="lacks logic and switch cell entries: gate_band"):
        dataclasses.replace(KIT, logic_rules=rules)


@pytest.mark.parametrize("name", sorted(switches.SWITCH_CELLS))
def test_switch_cell_netlist_scales_the_switches_with_the_units(name):
    netlist = spice.transistor_netlist(switches.build_switch(KIT, name))

    kind, units = switches.SWITCH_CELLS[name]
    spec = switches.KINDS[kind]
    for device, gate, source in spec["switches"]:
        model, body, width = ((KIT.nfet_model, "vss", 0.42) if device == "nfet" else (KIT.pfet_model, "vdd", 1))
        assert netlist.count(f" {spec['drain']} {gate} {source} {body} {model} w={width:g} l=0.15") == units
    assert f".subckt {name} {' '.join(spec['ports'])}" in netlist


def test_driver_waits_for_each_switch_gate_through_the_other():
    driven = {nets["y"]: (kind, nets) for _, kind, nets in switches.DRIVER}

    # the n gate's NOR listens to the p gate through three inverters, the p enable to the n gate through two
    for start, source, stages in (("gn", "gp", 3), ("pen", "gn", 2)):
        chain, net = [], driven[start][1]["b"]
        while net != source:
            assert driven[net][0] == "inv", net
            chain.append(net)
            net = driven[net][1]["a"]
        assert len(chain) == stages


def settle(driver, inputs):
    """Steady values of a driver's nets for fixed inputs, iterated from all low."""
    functions = {"inv": lambda pins: not pins["a"], "nor2": lambda pins: not (pins["a"] or pins["b"]),
                 "nand2": lambda pins: not (pins["a"] and pins["b"])}
    values = dict(inputs)
    for _ in range(4 * len(driver)):
        for _, kind, nets in driver:
            values[nets["y"]] = functions[kind]({pin: values.get(net, False) for pin, net in nets.items() if pin != "y"})
    return values


def switched_on(values):
    states = {"input": values.get("gin", False) and not values.get("gin_b", True), "vrefp": not values["gp"],
              "vrefn": values["gn"]}
    return [name for name, state in states.items() if state]


@pytest.mark.parametrize("kind, sample, asked, on", [
    ("msb_a", True, False, "input"), ("msb_a", True, True, "input"), ("msb_a", False, False, "vrefp"),
    ("msb_a", False, True, "vrefn"), ("msb_b", True, True, "input"), ("msb_b", False, False, "vrefn"),
    ("msb_b", False, True, "vrefp"),
    ("lsb_a", False, False, "vrefp"), ("lsb_a", False, True, "vrefn"), ("lsb_a", True, True, "vrefp"),
    ("lsb_b", False, False, "vrefn"), ("lsb_b", False, True, "vrefp"), ("lsb_b", True, True, "vrefn"),
])
def test_each_half_turns_on_exactly_the_switch_of_its_state(kind, sample, asked, on):
    # an LSB half holds its recycling state while sample is high, whatever its request
    inputs = {"req": asked, "sample": sample, "s": sample}

    assert switched_on(settle(switches.KINDS[kind]["driver"], inputs)) == [on]


def test_kit_whose_device_layer_is_undefined_stops_the_load():
    layers = {**KIT.device_layers, "tap": "tap2"}

    with pytest.raises(BuildError, match="names device layers it does not define: tap2"):
        dataclasses.replace(KIT, device_layers=layers)
