from dataclasses import dataclass, field

from culvert_grid.primitives import devices, logic, pcell_devices, pcell_logic
from culvert_grid.views.gds import Layout

# cells that try each device template alone in sign-off before a block uses it
DEVICE_CELLS = {
    "nfet_test": ("nfet", "substrate", 1000, 2, "vss"),
    "pfet_test": ("pfet", "well", 1000, 2, "vdd"),
}
LOGIC_CELLS = {"inv_test": ("inv", 420, 840), "nor2_test": ("nor2", 420, 840), "nand2_test": ("nand2", 420, 840),
               "tgate_test": ("tgate", 840, 840)}


@dataclass
class TransistorCell:
    """A built cell of kit transistors, each as (model, drain, gate, source, body, width in nm).

    access gives, for each port a block wires, the line it may drop onto: (layer, y, x from, x to).
    """

    name: str
    kit: object
    ports: tuple
    devices: list
    layout: Layout
    cell: object
    access: dict = field(default_factory=dict)

    def write_gds(self, path):
        self.layout.write(self.cell, path)


def build_device_cell(kit, name):
    if kit.devices == "pcells":
        return _build_pcell_device_cell(kit, name)
    kind, tap_kind, width, fingers, body = DEVICE_CELLS[name]
    rules = kit.device_rules
    layout = Layout(kit)
    cell = layout.create(name)
    transistor, finger = devices.transistor(kit, kind, width, fingers)
    layout.place(cell, transistor, 0, 0)

    # body tap to the left of the diffusion
    tap, tap_width = devices.tap(kit, tap_kind, width)
    tap_left = -rules["tap_space"] - tap_width
    layout.place(cell, tap, tap_left, 0)
    if kind == "pfet":
        well = rules["nwell_enclosure"]
        layout.rect(cell, kit.device_layers["nwell"], tap_left - well, -well, finger.extent[2], width + well)

    # sources joined on met2 below the drains' vias
    via, strap = kit.vias[0], kit.bottom_route
    size = kit.via_size[via]
    sources = finger.columns[0::2]
    y = width // 2
    for x in sources:
        layout.rect(cell, via, x - size // 2, y - size // 2, x + size // 2, y + size // 2)
    reach = size // 2 + rules["via_metal_enclosure"]
    layout.rect(cell, strap, sources[0] - reach, y - reach, sources[-1] + reach, y + reach)

    metal = f"{kit.collector}.label"
    layout.label(cell, metal, "s", sources[0], width // 2)
    layout.label(cell, metal, "d", finger.columns[1], width // 2)
    layout.label(cell, metal, "g", finger.gates[0], sum(finger.gate_bar) // 2)
    layout.label(cell, metal, body, tap_left + tap_width // 2, width // 2)
    model = kit.nfet_model if kind == "nfet" else kit.pfet_model
    return TransistorCell(name, kit, ("d", "g", "s", body), [(model, "d", "g", "s", body, width)] * fingers, layout, cell)


def _build_pcell_device_cell(kit, name):
    kind, tap_kind, width, fingers, body = DEVICE_CELLS[name]
    rules = kit.device_rules
    layout = Layout(kit)
    cell = layout.create(name)
    transistor, finger = pcell_devices.transistor(kit, kind, width, fingers)
    layout.place(cell, transistor, 0, 0)

    # body tap to the left of the diffusion, in one n-well with a p-channel device
    tap, tap_width = pcell_devices.tap(kit, tap_kind, width)
    tap_left = -rules["tap_space"] - tap_width
    layout.place(cell, tap, tap_left, 0)
    if kind == "pfet":
        well = pcell_devices.well(kit, [(transistor, 0, 0), (tap, tap_left, 0)])
        layout.rect(cell, kit.device_layers["nwell"], *well)

    # sources joined on the second metal, over a first metal pad at each via
    metal, via, strap = kit.tie_stack[2:5]
    half = kit.via_size[via] // 2
    reach = half + rules["via_metal_enclosure"]
    sources = finger.columns[0::2]
    y = width // 2
    for x in sources:
        layout.rect(cell, metal, x - reach, y - reach, x + reach, y + reach)
        layout.rect(cell, via, x - half, y - half, x + half, y + half)
    layout.rect(cell, strap, sources[0] - reach, y - reach, sources[-1] + reach, y + reach)

    label = f"{metal}.label"
    layout.label(cell, label, "s", sources[0], y)
    layout.label(cell, label, "d", finger.columns[1], y)
    layout.label(cell, label, "g", finger.gates[0], sum(finger.gate_bar) // 2)
    layout.label(cell, label, body, tap_left + tap_width // 2, y)
    model = kit.nfet_model if kind == "nfet" else kit.pfet_model
    return TransistorCell(name, kit, ("d", "g", "s", body), [(model, "d", "g", "s", body, width)] * fingers, layout, cell)


def build_logic_cell(kit, name):
    kind, n_width, p_width = LOGIC_CELLS[name]
    layout = Layout(kit)
    cell = layout.create(name)
    draw = pcell_logic.gate if kit.devices == "pcells" else logic.gate
    template, gate = draw(kit, kind, n_width, p_width)
    layout.place(cell, template, 0, 0)
    for pin, (layer, x, y) in gate.pins.items():
        layout.label(cell, f"{layer}.label", pin, x, y)
    return TransistorCell(name, kit, tuple(sorted(gate.pins)), list(gate.devices), layout, cell)
