from culvert_grid.blocks.devices import TransistorCell
from culvert_grid.primitives import devices, logic, pcell_devices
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
# the driver of an MSB half: the input switch samples while s is high, and each switch waits for the others
MSB_DRIVER = (
    ("sb", "inv", {"a": "s", "y": "sb"}),
    ("cb", "inv", {"a": "c", "y": "cb"}),
    ("x1", "nand2", {"a": "sb", "b": "c", "y": "x1"}),
    ("x2", "nand2", {"a": "poff", "b": "inoff", "y": "x2"}),
    ("n", "nor2", {"a": "x1", "b": "x2", "y": "gn"}),
    ("x3", "nand2", {"a": "sb", "b": "cb", "y": "x3"}),
    ("x4", "nand2", {"a": "noff", "b": "inoff", "y": "x4"}),
    ("p", "nor2", {"a": "x3", "b": "x4", "y": "pen"}),
    ("gp", "inv", {"a": "pen", "y": "gp"}),
    ("x5", "nand2", {"a": "poff", "b": "noff", "y": "x5"}),
    ("in", "nor2", {"a": "sb", "b": "x5", "y": "gin"}),
    ("inb", "inv", {"a": "gin", "y": "gin_b"}),
    ("p1", "inv", {"a": "gp", "y": "poff1"}),
    ("p2", "inv", {"a": "poff1", "y": "poff"}),
    ("n1", "inv", {"a": "gn", "y": "noff1"}),
    ("n2", "inv", {"a": "noff1", "y": "noff2"}),
    ("n3", "inv", {"a": "noff2", "y": "noff"}),
    ("i1", "inv", {"a": "gin_b", "y": "inoff1"}),
    ("i2", "inv", {"a": "inoff1", "y": "inoff"}),
)
# a half's request logic: an a half rests at vrefp and its request moves it to vrefn, a b half the other way;
# an LSB half stays in the recycling state while sample is high, whatever its request
REQUESTS = {
    "lsb_a": (("rb", "inv", {"a": "req", "y": "req_b"}), ("rc", "nor2", {"a": "req_b", "b": "sample", "y": "c"})),
    "lsb_b": (("sa", "inv", {"a": "sample", "y": "sample_b"}), ("rc", "nand2", {"a": "req", "b": "sample_b", "y": "c"})),
    "msb_a": (("rb", "inv", {"a": "req", "y": "req_b"}), ("rc", "inv", {"a": "req_b", "y": "c"})),
    "msb_b": (("rc", "inv", {"a": "req", "y": "c"}),),
}
LSB_SWITCHES = (("nfet", "gn", "vrefn"), ("pfet", "gp", "vrefp"))
MSB_SWITCHES = LSB_SWITCHES + (("nfet", "gin", "vin"), ("pfet", "gin_b", "vin"))
# switches as (kind, gate net, source net)
KINDS = {
    "lsb_a": {"driver": REQUESTS["lsb_a"] + DRIVER, "switches": LSB_SWITCHES, "drain": "plate",
              "ports": ("req", "sample", "plate", "vrefp", "vrefn", "vdd", "vss")},
    "lsb_b": {"driver": REQUESTS["lsb_b"] + DRIVER, "switches": LSB_SWITCHES, "drain": "plate",
              "ports": ("req", "sample", "plate", "vrefp", "vrefn", "vdd", "vss")},
    "msb_a": {"driver": REQUESTS["msb_a"] + MSB_DRIVER, "switches": MSB_SWITCHES, "drain": "plate",
              "ports": ("req", "s", "vin", "plate", "vrefp", "vrefn", "vdd", "vss")},
    "msb_b": {"driver": REQUESTS["msb_b"] + MSB_DRIVER, "switches": MSB_SWITCHES, "drain": "plate",
              "ports": ("req", "s", "vin", "plate", "vrefp", "vrefn", "vdd", "vss")},
    # a top-plate node held at vcm while t, sample_top in the block, is high
    "reset": {"driver": (("tb", "inv", {"a": "t", "y": "tb"}),), "switches": (("nfet", "t", "vcm"), ("pfet", "tb", "vcm")),
              "drain": "node", "ports": ("t", "node", "vcm", "vdd", "vss")},
}
SWITCH_CELLS = {"lsb_a_switch_1": ("lsb_a", 1), "lsb_b_switch_4": ("lsb_b", 4), "msb_a_switch_8": ("msb_a", 8),
                "msb_b_switch_1": ("msb_b", 1), "reset_switch_8": ("reset", 8)}


class Channel:
    """Horizontal met3 tracks above the driver row, one a net, reached from each pin by a met2 riser.

    A port's track runs the whole width of the cell, from left to right, so that the block can drop onto it
    anywhere; other nets' tracks end at their last pins, and a net with one pin needs none.
    """

    def __init__(self, kit, layout, cell, bottom, ports=(), span=None):
        self.kit, self.layout, self.cell = kit, layout, cell
        self.bottom = bottom
        self.ports, self.span = set(ports), span
        self.pins = {}
        self.tracks = {}

    def add(self, net, x, y):
        self.pins.setdefault(net, []).append((x, y))

    def draw(self):
        rules, kit = self.kit.switch_rules, self.kit
        via1, via2 = rules["device_via"], rules["track_via"]
        metal1, metal2 = rules["device_metal"], rules["riser_metal"]
        size1, size2 = kit.via_size[via1], kit.via_size[via2]
        riser, reach = rules["riser_width"] // 2, rules["track_width"] // 2
        side, end = rules["landing_side"], rules["landing_end"]
        landing2 = size2 // 2 + kit.device_rules["via_metal_enclosure"]
        self.pins = {net: pins for net, pins in self.pins.items() if len(pins) > 1 or net in self.ports}
        for index, net in enumerate(self.order()):
            y = self.bottom + index * rules["track_pitch"] + rules["track_pitch"] // 2
            xs = [x for x, _ in self.pins[net]]
            low, high = min(xs) - landing2, max(xs) + landing2
            if net in self.ports:
                low, high = min(low, self.span[0]), max(high, self.span[1])
            self.layout.rect(self.cell, rules["track_layer"], low, y - reach, high, y + reach)
            self.tracks[net] = (y, low, high)
            for x, pin_y in self.pins[net]:
                low, high = sorted((pin_y, y))
                self.layout.rect(self.cell, metal2, x - riser, low, x + riser, high)
                for via, size, at in ((via1, size1, pin_y), (via2, size2, y)):
                    self.layout.rect(self.cell, metal2, x - size // 2 - side, at - size // 2 - end, x + size // 2 + side,
                                     at + size // 2 + end)
                    self.layout.rect(self.cell, via, x - size // 2, at - size // 2, x + size // 2, at + size // 2)
                # a kit whose pins are not ready for a via gets a first-metal landing under it
                if rules["pin_landing"]:
                    self.layout.rect(self.cell, metal1, x - size1 // 2 - side, pin_y - size1 // 2 - end,
                                     x + size1 // 2 + side, pin_y + size1 // 2 + end)

    def order(self):
        return sorted(net for net, pins in self.pins.items() if len(pins) > 1 or net in self.ports)

    def height(self):
        return len(self.order()) * self.kit.switch_rules["track_pitch"]


def _landing(kit, layout, cell, layer, x, y):
    """A first-metal landing over a pin on local interconnect, through an mcon, for the via above it; a kit
    without local interconnect has its pins on the first metal already."""
    rules = kit.device_rules
    if "li" not in kit.device_layers or layer != kit.device_layers["li"]:
        return
    mcon = rules["mcon"]
    pad = mcon // 2 + rules["metal_enclosure_end"]
    layout.rect(cell, kit.device_layers["mcon"], x - mcon // 2, y - mcon // 2, x + mcon // 2, y + mcon // 2)
    layout.rect(cell, kit.switch_rules["device_metal"], x - pad, y - pad, x + pad, y + pad)


def device_modules(kit):
    """The transistor and logic templates of a kit: drawn by the library, or wrapped from the kit's PCells."""
    if kit.devices != "pcells":
        return devices, logic
    from culvert_grid.primitives import pcell_logic
    return pcell_devices, pcell_logic


def build_switch(kit, name, half=None):
    """The switches of a half with their break-before-make driver.

    half is (kind, units), that of the named cell by default. The driver is one row of logic cells. A channel
    of met3 tracks above it carries the driver's nets and the switch gates, and the switches sit above the
    channel, mirrored so that their gate bars face it.
    """
    kind_name, units = half or SWITCH_CELLS[name]
    spec = KINDS[kind_name]
    rules, srules = kit.device_rules, kit.require(kit.switch_rules, "switch cells")
    kit.require(kit.logic_rules, "logic cells")
    device_kit, logic_kit = device_modules(kit)
    metal1, metal2, via1 = srules["device_metal"], srules["riser_metal"], srules["device_via"]
    layout = Layout(kit)
    cell = layout.create(name)
    channel_pins = []
    netlist = []

    # driver row
    x = 0
    height = 0
    gates = [logic_kit.gate(kit, kind, srules["logic_n"], srules["logic_p"]) for _, kind, _ in spec["driver"]]
    supply = gates[0][1].supply_x
    if supply is None:
        raise ValueError(f"the driver of {name} must begin with a cell whose first column is a supply's")
    for (instance, kind, nets), (template, gate) in zip(spec["driver"], gates):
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

    # supply risers from the ground rail in the first cell's supply column, and from the supply rail carried on
    # past the end of the row
    rail = kit.logic_rules["rail_tap"]
    riser_x = row_width + srules["switch_left"] // 2
    layout.rect(cell, metal1, row_width - supply, height - rail, riser_x + supply, height)
    channel_pins.append(("vdd", riser_x, height - rail // 2))
    # where the first cell's input pin lies too near its supply column, the ground rail is carried on past the
    # row's left end and rises there
    if srules["ground_riser"] == "column":
        channel_pins.append(("vss", supply, rail // 2))
    else:
        ground_x = -srules["switch_left"] // 2
        layout.rect(cell, metal1, ground_x - supply, 0, supply, rail)
        channel_pins.append(("vss", ground_x, rail // 2))

    # switches over the channel, gate bars down, their diffusions' far edges level
    channel_nets = ({net for net, _, _ in channel_pins} | {gate_net for _, gate_net, _ in spec["switches"]}
                    | {"vss", "vdd"})
    channel_bottom = height + srules["channel_gap"]
    channel_top = channel_bottom + len(channel_nets) * srules["track_pitch"]
    width_of = {"nfet": srules["unit_n"], "pfet": srules["unit_p"]}
    built = {kind: device_kit.transistor(kit, kind, width_of[kind], units) for kind in width_of}
    base = channel_top + srules["channel_gap"] + max(finger.gate_bar[1] for _, finger in built.values())
    left = row_width + srules["switch_left"]
    drains, sources = [], {}
    for kind, gate_net, reference in spec["switches"]:
        body, tap_kind = ("vss", "substrate") if kind == "nfet" else ("vdd", "well")
        template, finger = built[kind]
        # a tap shorter than the kit's least is centred on its switch's diffusion
        length = max(finger.width, srules["tap_length_min"])
        tap, tap_width = device_kit.tap(kit, tap_kind, length)
        tap_left = left if kind == "nfet" else left + finger.extent[2] + rules["tap_space"]
        device_left = left + tap_width + rules["tap_space"] if kind == "nfet" else left
        layout.place(cell, template, device_left, base, mirror=True)
        tap_bottom = base - finger.width // 2 - length // 2
        layout.place(cell, tap, tap_left, tap_bottom)
        channel_pins.append((body, tap_left + tap_width // 2, base - finger.width // 2))
        channel_pins.append((gate_net, device_left + finger.gates[0] + srules["gate_pin_offset"],
                             base - sum(finger.gate_bar) // 2))
        columns = [device_left + column for column in finger.columns]
        drains += columns[1::2]
        sources.setdefault(reference, []).extend(columns[0::2])
        if kind == "pfet":
            layout.rect(cell, kit.device_layers["nwell"], *_well(kit, template, tap, device_left, tap_left, base,
                                                                  tap_bottom, finger, tap_width))
        model = kit.nfet_model if kind == "nfet" else kit.pfet_model
        netlist += [(model, spec["drain"], gate_net, reference, body, finger.width)] * units
        left = max(device_left + finger.extent[2], tap_left + tap_width) + srules["switch_space"]

    # sources join on met1 beyond the far diffusion edge, drains on a met2 strap across both switches
    strip = rules["contact"] // 2 + rules["metal_enclosure"]
    bar_low = base + srules["source_bar_gap"]
    bar_high = bar_low + srules["source_bar"]
    right = left - srules["switch_space"]
    access = {}
    for reference, columns in sources.items():
        for column in columns:
            layout.rect(cell, metal1, column - strip, base - rules["metal_length"] // 2, column + strip, bar_high)
        layout.rect(cell, metal1, columns[0] - strip, bar_low, columns[-1] + strip, bar_high)
        layout.label(cell, f"{metal1}.label", reference, columns[0], (bar_low + bar_high) // 2)

    # each reference rises from its bar to a line of its own above the switches, across the whole cell
    line_half = srules["track_width"] // 2
    via_half = kit.via_size[via1] // 2
    riser_pad = via_half + rules["via_metal_enclosure"]
    for index, (reference, columns) in enumerate(sources.items()):
        y = bar_high + srules["reference_gap"] + index * srules["track_pitch"]
        column = columns[0]
        layout.rect(cell, metal1, column - strip, bar_low, column + strip, y)
        layout.rect(cell, metal1, column - riser_pad, y - riser_pad, column + riser_pad, y + riser_pad)
        layout.rect(cell, via1, column - via_half, y - via_half, column + via_half, y + via_half)
        layout.rect(cell, metal2, 0, y - line_half, right, y + line_half)
        access[reference] = (metal2, int(y), 0, int(right))
    via = via1
    size = kit.via_size[via]
    landing = size // 2 + rules["via_metal_enclosure"]
    strap_y = base - srules["unit_n"] // 2 + srules["strap_lift"]
    # the strap runs on the track layer, over the taps' met2 risers between the switches
    upper = srules["track_via"]
    upper_size = kit.via_size[upper]
    upper_landing = upper_size // 2 + rules["via_metal_enclosure"]
    strap = srules["track_layer"]
    for column in drains:
        layout.rect(cell, via, column - size // 2, strap_y - size // 2, column + size // 2, strap_y + size // 2)
        layout.rect(cell, metal1, column - landing, strap_y - landing, column + landing, strap_y + landing)
        layout.rect(cell, metal2, column - upper_landing, strap_y - upper_landing, column + upper_landing,
                    strap_y + upper_landing)
        layout.rect(cell, upper, column - upper_size // 2, strap_y - upper_size // 2, column + upper_size // 2,
                    strap_y + upper_size // 2)
    # the strap runs on to the left edge, over the channel's end of the cell, for the block to reach
    layout.rect(cell, strap, 0, strap_y - upper_landing, max(drains) + upper_landing, strap_y + upper_landing)
    layout.label(cell, f"{strap}.label", spec["drain"], min(drains), strap_y)
    access[spec["drain"]] = (strap, int(strap_y), 0, int(max(drains) + upper_landing))

    channel = Channel(kit, layout, cell, channel_bottom, ports=set(spec["ports"]) - set(access), span=(0, right))
    for net, pin_x, pin_y in channel_pins:
        channel.add(net, pin_x, pin_y)
    channel.draw()
    for net, (y, low, high) in channel.tracks.items():
        if net in spec["ports"]:
            access[net] = (srules["track_layer"], int(y), int(low), int(high))

    # ports on the driver row
    metal = f"{metal1}.label"
    for port in set(spec["ports"]) & {net for net, _, _ in channel_pins} - {"vdd", "vss"}:
        first = next(((pin_x, pin_y) for net, pin_x, pin_y in channel_pins if net == port), None)
        if first is not None:
            layout.label(cell, metal, port, *first)
    layout.label(cell, metal, "vss", supply, rail // 2)
    layout.label(cell, metal, "vdd", supply, height - rail // 2)
    missing = set(spec["ports"]) - set(access)
    if missing:
        raise ValueError(f"{name} gives the block no way onto {', '.join(sorted(missing))}")
    return TransistorCell(name, kit, spec["ports"], netlist, layout, cell, access)


def _well(kit, template, tap, device_left, tap_left, base, tap_bottom, finger, tap_width):
    """The n-well round a p-channel switch placed mirrored at base and its well tap beside it."""
    if kit.devices != "pcells":
        well = kit.device_rules["nwell_enclosure"]
        return device_left - well, base - finger.width - well, tap_left + tap_width + well, base + well
    nwell = kit.device_layers["nwell"]
    boxes = []
    for element in template.generate().native_elements.values():
        if element.layer[0] == nwell:
            (left, bottom), (right, top) = element.xy
            boxes.append((device_left + left, base - top, device_left + right, base - bottom))
    for element in tap.generate().native_elements.values():
        if element.layer[0] == nwell:
            (left, bottom), (right, top) = element.xy
            boxes.append((tap_left + left, tap_bottom + bottom, tap_left + right, tap_bottom + top))
    return (min(item[0] for item in boxes), min(item[1] for item in boxes), max(item[2] for item in boxes),
            max(item[3] for item in boxes))
