import dataclasses
import importlib
from dataclasses import dataclass

import numpy as np
from laygo2.object.grid import OneDimGrid, PlacementGrid

from culvert_grid import BuildError

KNOWN = {"sky130": "culvert_grid.kits.sky130", "sg13g2": "culvert_grid.kits.sg13g2"}


@dataclass(frozen=True)
class Tile:
    """Edges of the bottom plate, capacitor and top plate inside one pitch cell, in database units."""

    unit_side: int
    pitch: int
    plate: tuple
    capacitor: tuple
    top: tuple
    centre: int


@dataclass(frozen=True)
class Kit:
    """Every layer, rule, grid and dimension that the library draws with on one process; lengths in nm."""

    name: str
    signoff_kit: str
    dbu_um: float
    layers: dict
    lef_layers: dict

    # roles of the metal stack in the capacitor array
    top_plate: str
    bottom_plate: str
    shield_plane: str
    bottom_route: str
    collector: str
    capacitor: str
    vias: tuple
    capacitor_via: str
    boundary: str
    capacitor_model: str
    capacitor_pcell: str
    # suffix of lengths in the kit's SPICE models: sky130 scales by 1e-6 itself, sg13g2 takes metres
    spice_unit: str

    # rules
    via_size: dict
    via_enclosure: int
    plate_space: int
    top_plate_wide_space: int
    clearance: int

    # capacitor tile
    unit_side: int
    unit_side_min: int
    plate_margin: int
    top_inset: int
    top_via_pitch: int
    top_via_margin: int
    stub_width: int
    exit_via_offset: int
    tie_via_offset: int
    tie_via_pitch: int
    tie_strap_half: int
    tie_strap_overlap: int
    tie_strap_offset: int
    fence_overhang: int

    # shielded top-plate route
    route_width: int
    shield_gap: int
    shield_width: int
    shield_via_pitch: int
    shield_via_margin: int

    # bottom-plate tracks, collectors and the cell frame
    track_width: int
    track_pitch: int
    track_first: int
    track_count: int
    collector_width: int
    collector_pitch: int
    collector_first: int
    edge_margin: int
    pin_length: int
    side_separation: int
    underpass_margin: int
    underpass_space: int

    # wide-line spaces that the project measures itself, each (layers, width, space, run): a line wider than
    # width keeps space from other metal on its layer wherever the two run side by side for more than run
    wide_spaces: tuple

    # transistors, taps and their contacts; "drawn" by the library or taken from the kit's "pcells"
    devices: str
    tie_stack: tuple
    tap_implant: str
    device_layers: dict
    device_rules: dict
    nfet_model: str
    pfet_model: str
    guard_ring_inset: int
    logic_rules: dict
    switch_rules: dict
    block_rules: dict

    DEVICE_SOURCES = ("drawn", "pcells")
    PCELL_DEVICE_LAYERS = ("diff", "poly", "cont", "nwell", "psd")
    PCELL_DEVICE_RULES = ("gate_length", "contact", "contact_pitch", "tap_enclosure", "implant_enclosure",
                          "metal_enclosure_end", "via_metal_enclosure", "finger_grid", "grid", "contact_to_diff",
                          "gate_bar_enclosure", "metal_space", "metal_area", "tap_space", "substrate_tap_width",
                          "well_tap_width")

    DEVICE_LAYERS = ("diff", "tap", "poly", "licon", "li", "mcon", "nwell", "nsdm", "psdm", "npc")
    DEVICE_RULES = ("gate_length", "contact", "contact_pitch", "contact_to_gate", "diff_enclosure",
                    "diff_enclosure_end", "tap_enclosure", "endcap", "gate_bar_gap", "gate_bar_enclosure",
                    "li_enclosure", "li_length", "mcon", "mcon_pitch", "metal_enclosure", "metal_enclosure_end",
                    "metal_length", "implant_enclosure", "npc_enclosure", "nwell_enclosure", "tap_space",
                    "via_metal_enclosure")

    LOGIC_RULES = ("rail_tap", "tap_to_diff", "gate_band", "contact_to_gate", "side_margin", "band_metal",
                   "pad_offset", "pad_enclosure")
    SWITCH_RULES = ("device_metal", "riser_metal", "device_via", "track_via", "landing_side", "landing_end",
                    "pin_landing", "ground_riser", "tap_length_min", "gate_pin_offset", "strap_lift",
                    "logic_n", "logic_p", "unit_n", "unit_p", "track_layer", "track_pitch", "track_width",
                    "riser_width", "channel_gap", "switch_left", "switch_space", "source_bar_gap", "source_bar",
                    "reference_gap")
    BLOCK_RULES = ("band_layer", "riser_layer", "band_via", "riser_via", "lane_layer", "node_drop", "track_end",
                   "track_pitch", "track_width", "riser_width", "riser_space",
                   "band_margin", "row_space", "cell_space", "lane_space", "axis_space", "ring_space", "array_space",
                   "grid", "landing", "lane_landing")

    def __post_init__(self):
        roles = [self.top_plate, self.bottom_plate, self.shield_plane, self.bottom_route, self.collector,
                 self.capacitor, self.boundary, *self.vias, *self.lef_layers]
        missing = sorted({layer for layer in roles if layer not in self.layers})
        if missing:
            raise BuildError(f"kit {self.name} names layers it does not define: {', '.join(missing)}")
        missing = sorted(set(self.vias) - set(self.via_size))
        if missing:
            raise BuildError(f"kit {self.name} gives no size for {', '.join(missing)}")
        if self.devices not in self.DEVICE_SOURCES:
            raise BuildError(f"kit {self.name} takes its devices from '{self.devices}'; known sources: "
                             f"{', '.join(self.DEVICE_SOURCES)}")
        drawn = self.devices == "drawn"
        missing = sorted(set(self.DEVICE_LAYERS if drawn else self.PCELL_DEVICE_LAYERS) - set(self.device_layers))
        missing += sorted(set(self.DEVICE_RULES if drawn else self.PCELL_DEVICE_RULES) - set(self.device_rules))
        if missing:
            raise BuildError(f"kit {self.name} lacks device entries: {', '.join(missing)}")
        if drawn:
            missing = sorted(set(self.LOGIC_RULES) - set(self.logic_rules))
            missing += sorted(set(self.SWITCH_RULES) - set(self.switch_rules))
            missing += sorted(set(self.BLOCK_RULES) - set(self.block_rules))
            if missing:
                raise BuildError(f"kit {self.name} lacks logic and switch cell entries: {', '.join(missing)}")
        if not drawn and not self.capacitor_pcell:
            raise BuildError(f"kit {self.name} takes its devices from PCells but names no capacitor PCell")
        missing = sorted({layer for layer in (*self.tie_stack, self.capacitor_via) if layer not in self.layers})
        if self.tap_implant and self.tap_implant not in self.layers:
            missing.append(self.tap_implant)
        if missing:
            raise BuildError(f"kit {self.name} names tie layers it does not define: {', '.join(missing)}")
        if self.tie_stack and self.tie_stack[-1] != self.collector:
            raise BuildError(f"kit {self.name} ends its tie stack on {self.tie_stack[-1]}, not on {self.collector}")
        missing = sorted(set(self.device_layers.values()) - set(self.layers))
        if missing:
            raise BuildError(f"kit {self.name} names device layers it does not define: {', '.join(missing)}")
        for layers, *lengths in self.wide_spaces:
            missing = sorted(set(layers) - set(self.layers))
            if missing:
                raise BuildError(f"kit {self.name} measures wide-line spaces on layers it does not define: "
                                 f"{', '.join(missing)}")
            if len(lengths) != 3 or any(isinstance(length, bool) or not isinstance(length, int) or length <= 0
                                        for length in lengths):
                raise BuildError(f"kit {self.name} gives a wide-line space that is not a positive width, space "
                                 f"and run in nm: {lengths}")
        if self.unit_side < self.unit_side_min:
            raise BuildError(f"kit {self.name} sizes its unit below its own minimum side")

    def require(self, entries, what):
        """The kit's entries for a cell kind, or a stop that names the cell kind the kit cannot draw yet."""
        if not entries:
            raise BuildError(f"kit {self.name} has no entries for {what}, so it cannot draw them")
        return entries

    def layer(self, name):
        if name not in self.layers:
            raise BuildError(f"layer {name} is not in kit {self.name}")
        return self.layers[name]

    @property
    def shield_span(self):
        return self.route_width + 2 * (self.shield_gap + self.shield_width)

    @property
    def gap(self):
        """Space between bottom plates: a shielded route with its plane, clear of the plate spacing rule."""
        return self.shield_span + 2 * (self.plate_space + self.clearance)

    def tile(self, unit_side=None):
        """Tile frame for a capacitor of the given side in nm, the kit's sized unit by default."""
        side = self.unit_side if unit_side is None else unit_side
        if isinstance(side, bool) or not isinstance(side, int):
            raise BuildError(f"the unit side must be a whole number of nm, not {side!r}")
        if side < self.unit_side_min:
            raise BuildError(f"a unit side of {side * self.dbu_um:g} um is below the {self.name} minimum of "
                             f"{self.unit_side_min * self.dbu_um:g} um")
        plate = self.gap // 2
        capacitor = plate + self.plate_margin
        return Tile(unit_side=side, pitch=side + 2 * self.plate_margin + self.gap,
                    plate=(plate, plate + side + 2 * self.plate_margin), capacitor=(capacitor, capacitor + side),
                    top=(capacitor + self.top_inset, capacitor + side - self.top_inset),
                    centre=capacitor + side // 2)

    def placement_grid(self, pitch):
        horizontal = OneDimGrid(name="tile_x", scope=[0, pitch], elements=[0])
        vertical = OneDimGrid(name="tile_y", scope=[0, pitch], elements=[0])
        return PlacementGrid(name=f"{self.name}_tiles", vgrid=horizontal, hgrid=vertical)

    def track_grid(self, tile):
        """Bottom-plate track positions of one tile, as many as keep their exit vias inside the plate."""
        reach = tile.plate[1] - self.via_size[self.vias[1]] // 2 - self.via_enclosure
        positions = [self.track_first + self.track_pitch * index for index in range(self.track_count)]
        return OneDimGrid(name=f"{self.name}_{self.bottom_route}_tracks", scope=[0, tile.pitch],
                          elements=np.array([position for position in positions if position <= reach]))

    def collector_grid(self, count):
        span = self.collector_first + self.collector_pitch * count
        return OneDimGrid(name=f"{self.name}_{self.collector}_collectors", scope=[0, span],
                          elements=np.array([self.collector_first + self.collector_pitch * index
                                             for index in range(count)]))


def make(**entries):
    """A kit from its entries; a missing or unknown entry stops the load."""
    names = {entry.name for entry in dataclasses.fields(Kit)}
    kit_name = entries.get("name", "unnamed")
    missing = sorted(names - set(entries))
    if missing:
        raise BuildError(f"kit {kit_name} lacks entries: {', '.join(missing)}")
    unknown = sorted(set(entries) - names)
    if unknown:
        raise BuildError(f"kit {kit_name} has unknown entries: {', '.join(unknown)}")
    return Kit(**entries)


def load(name):
    if name not in KNOWN:
        raise BuildError(f"unknown kit '{name}'; known kits: {', '.join(sorted(KNOWN))}")
    return importlib.import_module(KNOWN[name]).KIT
