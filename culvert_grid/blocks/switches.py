from dataclasses import dataclass

from culvert_grid.primitives import devices, logic
from culvert_grid.views.gds import Layout

# the driver of an LSB half, left to right: (instance, cell, {pin: net})
DRIVER = (
    ("cb", "inv", {"a": "c", "y": "cb"}),
    ("n", "nor2", {"a": "cb", "b": "dp", "y": "gn"}),
    ("p", "nor2", {"a": "c", "b": "dn", "y": "pen"}),
    ("gp", "inv", {"a": "pen", "y": "gp"}),
    ("d1", "inv", {"a": "gn", "y": "dn1"}),
    ("d2", "inv", {"a": "dn1", "y": "dn"}),
    ("d3", "inv", {"a": "gp", "y": "dp1"}),
    ("d4", "inv", {"a": "dp1", "y": "dp2"}),
    ("d5", "inv", {"a": "dp2", "y": "dp"}),
)
LSB_SWITCHES = {"lsb_switch_1": 1, "lsb_switch_4": 4}
PORTS = ("c", "plate", "vrefp", "vrefn", "vdd", "vss")


@dataclass
class SwitchCell:
    name: str
    kit: object
    units: int
    devices: list
    layout: Layout
    cell: object

    @property
    def ports(self):
        return list(PORTS)

    def write_gds(self, path):
        self.layout.write(self.cell, path)


class Channel:
    """Horizontal met3 tracks above the driver row, one a net, reached from each pin by a met2 riser."""

    def __init__(self, kit, layout, cell, bottom):
        self.kit, self.layout, self.cell = kit, layout, cell
        self.bottom = bottom
        self.pins = {}

    def add(self, net, x, y):
        self.pins.setdefault(net, []).append((x, y))

    def top(self):
        return self.bottom + len(self.pins) * self.kit.switch_rules["track_pitch"]

    def draw(self):
        rules, kit = self.kit.switch_rules, self.kit
        via1, via2 = kit.vias[0], kit.vias[1]
        size1, size2 = kit.via_size[via1], kit.via_size[via2]
        riser, reach = rules["riser_width"] // 2, rules["track_width"] // 2
        landing1 = size1 // 2 + kit.device_rules["via_metal_enclosure"]
        landing2 = size2 // 2 + kit.device_rules["via_metal_enclosure"]
        for index, net in enumerate(sorted(self.pins)):
            y = self.bottom + index * rules["track_pitch"] + rules["track_pitch"] // 2
            xs = [x for x, _ in self.pins[net]]
            self.layout.rect(self.cell, rules["track_layer"], min(xs) - landing2, y - reach, max(xs) + landing2, y + reach)
            for x, pin_y in self.pins[net]:
                low, high = sorted((pin_y, y))
                self.layout.rect(self.cell, kit.bottom_route, x - riser, low, x + riser, high)
                for via, size, landing, at in ((via1, size1, landing1, pin_y), (via2, size2, landing2, y)):
                    self.layout.rect(self.cell, kit.bottom_route, x - landing, at - landing, x + landing, at + landing)
                    self.layout.rect(self.cell, via, x - size // 2, at - size // 2, x + size // 2, at + size // 2)
                self.layout.rect(self.cell, kit.collector, x - landing1, pin_y - landing1, x + landing1, pin_y + landing1)
        return {net: self.bottom + index * rules["track_pitch"] + rules["track_pitch"] // 2
                for index, net in enumerate(sorted(self.pins))}


def _landing(kit, layout, cell, layer, x, y):
    """A met1 landing over an li1 pin, through an mcon, for a via1 above it."""
    rules = kit.device_rules
    if layer != kit.device_layers["li"]:
        return
    mcon = rules["mcon"]
    pad = mcon // 2 + rules["metal_enclosure_end"]
    layout.rect(cell, kit.device_layers["mcon"], x - mcon // 2, y - mcon // 2, x + mcon // 2, y + mcon // 2)
    layout.rect(cell, kit.collector, x - pad, y - pad, x + pad, y + pad)


def build_lsb_switch(kit, name):
    """The two switches of an LSB half with their break-before-make driver.

    The driver is one row of logic cells. A channel of met3 tracks above it carries the driver's nets and the
    switch gates, and the switches sit above the channel, mirrored so that their gate bars face it.
    """
    units = LSB_SWITCHES[name]
    rules, srules = kit.device_rules, kit.switch_rules
    layout = Layout(kit)
    cell = layout.create(name)
    channel_pins = []
    netlist = []

    # driver row
    x = 0
    height = 0
    for instance, kind, nets in DRIVER:
        template, gate = logic.gate(kit, kind, srules["logic_n"], srules["logic_p"])
        layout.place(cell, template, x, 0)
        height = gate.height
        for pin, (layer, pin_x, pin_y) in gate.pins.items():
            if pin in nets:
                _landing(kit, layout, cell, layer, x + pin_x, pin_y)
                channel_pins.append((nets[pin], x + pin_x, pin_y))
        local = {**nets, "vdd": "vdd", "vss": "vss", "mid": f"mid_{instance}"}
        netlist += [(model, local[drain], local[gate_net], local[source], body, width)
                    for model, drain, gate_net, source, body, width in gate.devices]
        x += gate.width
    row_width = x

    # supply risers from the rails, in the supply columns of the first two cells
    logic_rules = kit.logic_rules
    supply = logic_rules["side_margin"] + rules["diff_enclosure_end"] + rules["contact"] // 2
    first_width = logic.gate(kit, DRIVER[0][1], srules["logic_n"], srules["logic_p"])[1].width
    channel_pins.append(("vss", supply, logic_rules["rail_tap"] // 2))
    channel_pins.append(("vdd", first_width + supply, height - logic_rules["rail_tap"] // 2))

    # switches over the channel, gate bars down, their diffusions' far edges level
    channel_nets = {net for net, _, _ in channel_pins} | {"gn", "gp"}
    channel_bottom = height + srules["channel_gap"]
    channel_top = channel_bottom + len(channel_nets) * srules["track_pitch"]
    built = {kind: devices.transistor(kit, kind, width, units)
             for kind, width in (("nfet", srules["unit_n"]), ("pfet", srules["unit_p"]))}
    base = channel_top + srules["channel_gap"] + max(finger.gate_bar[1] for _, finger in built.values())
    left = row_width + srules["switch_left"]
    drains, sources = [], {}
    for kind, gate_net, reference, body, tap_kind in (("nfet", "gn", "vrefn", "vss", "substrate"),
                                                      ("pfet", "gp", "vrefp", "vdd", "well")):
        template, finger = built[kind]
        tap, tap_width = devices.tap(kit, tap_kind, finger.width)
        tap_left = left if kind == "nfet" else left + finger.extent[2] + rules["tap_space"]
        device_left = left + tap_width + rules["tap_space"] if kind == "nfet" else left
        layout.place(cell, template, device_left, base, mirror=True)
        layout.place(cell, tap, tap_left, base - finger.width)
        channel_pins.append((body, tap_left + tap_width // 2, base - finger.width // 2))
        channel_pins.append((gate_net, device_left + finger.gates[0], base - sum(finger.gate_bar) // 2))
        columns = [device_left + column for column in finger.columns]
        drains += columns[1::2]
        sources[reference] = columns[0::2]
        if kind == "pfet":
            well = rules["nwell_enclosure"]
            layout.rect(cell, kit.device_layers["nwell"], device_left - well, base - finger.width - well,
                        tap_left + tap_width + well, base + well)
        for _ in range(units):
            model = kit.nfet_model if kind == "nfet" else kit.pfet_model
            netlist.append((model, "plate", gate_net, reference, body, finger.width))
        left = max(device_left + finger.extent[2], tap_left + tap_width) + srules["switch_space"]

    # sources join on met1 beyond the far diffusion edge, drains on a met2 strap across both switches
    strip = rules["contact"] // 2 + rules["metal_enclosure"]
    bar_low = base + srules["source_bar_gap"]
    bar_high = bar_low + srules["source_bar"]
    for reference, columns in sources.items():
        for column in columns:
            layout.rect(cell, kit.collector, column - strip, base - rules["metal_length"] // 2, column + strip, bar_high)
        layout.rect(cell, kit.collector, columns[0] - strip, bar_low, columns[-1] + strip, bar_high)
        layout.label(cell, f"{kit.collector}.label", reference, columns[0], (bar_low + bar_high) // 2)
    via = kit.vias[0]
    size = kit.via_size[via]
    landing = size // 2 + rules["via_metal_enclosure"]
    strap_y = base - srules["unit_n"] // 2
    for column in drains:
        layout.rect(cell, via, column - size // 2, strap_y - size // 2, column + size // 2, strap_y + size // 2)
        layout.rect(cell, kit.collector, column - landing, strap_y - landing, column + landing, strap_y + landing)
    layout.rect(cell, kit.bottom_route, min(drains) - landing, strap_y - landing, max(drains) + landing,
                strap_y + landing)
    layout.label(cell, f"{kit.bottom_route}.label", "plate", min(drains), strap_y)

    channel = Channel(kit, layout, cell, channel_bottom)
    for net, pin_x, pin_y in channel_pins:
        channel.add(net, pin_x, pin_y)
    channel.draw()

    # ports on the driver row
    metal = f"{kit.collector}.label"
    c_pin = next((pin_x, pin_y) for net, pin_x, pin_y in channel_pins if net == "c")
    layout.label(cell, metal, "c", *c_pin)
    layout.label(cell, metal, "vss", supply, logic_rules["rail_tap"] // 2)
    layout.label(cell, metal, "vdd", supply, height - logic_rules["rail_tap"] // 2)
    return SwitchCell(name, kit, units, netlist, layout, cell)


def switch_netlist(built):
    dbu = built.kit.dbu_um
    length = built.kit.device_rules["gate_length"] * dbu
    lines = [f"* {built.name}: generated by culvert_grid.blocks.switches; edit the generator, not this file",
             f".subckt {built.name} {' '.join(built.ports)}"]
    lines += [f"X{index} {drain} {gate} {source} {body} {model} w={width * dbu:g} l={length:g}"
              for index, (model, drain, gate, source, body, width) in enumerate(built.devices)]
    return "\n".join(lines + [f".ends {built.name}"]) + "\n"
