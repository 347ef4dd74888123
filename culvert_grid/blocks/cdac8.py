from dataclasses import dataclass, field

import klayout.db as kdb

from culvert_grid import BuildError, primitives
from culvert_grid.primitives import devices, pcell_devices
from culvert_grid.blocks.plan import ATTENUATION, GROUND, VECTOR, array_ports, net, switched
from culvert_grid.blocks.routing import join_between, route_array, strap_edge
from culvert_grid.placement import parse_vector, place
from culvert_grid.views.gds import Layout


TIE_DIRECTIONS = (("left", (-1, 0)), ("right", (1, 0)), ("down", (0, -1)), ("up", (0, 1)))


@dataclass
class Tile:
    """One position of a side; top and bottom are roles: a node, a bit or ground."""

    column: int
    row: int
    bit: str | None
    top: str
    bottom: str
    joins: list = field(default_factory=list)
    tie: str | None = None

    @property
    def dummy(self):
        return self.bit is None


@dataclass
class Pin:
    net: str
    layer: str
    box: tuple


@dataclass
class Array:
    name: str
    kit: object
    tile: object
    bits: list
    size: int
    intent: str
    vector: str
    tiles: dict
    collectors: list
    centres: dict
    routes: list = field(default_factory=list)
    layout: Layout | None = None
    cell: object = None
    pins: list = field(default_factory=list)

    @property
    def ports(self):
        return array_ports(self.bits)

    def write_gds(self, path):
        self.layout.write(self.cell, path)


def plan_array(kit, vector=VECTOR, size=None, intent="common-centroid", name="cdac8_array", unit_side=None):
    """Tiles and unit centres of the array, without drawing it."""
    tile = kit.tile(unit_side)
    bits = parse_vector(vector)
    units = place(bits, size, intent)
    size = max(dx for dx, _ in units) * 2 + 1
    half = size // 2
    full = size + 2
    node_of = {bit.name: bit.node for bit in bits}

    tiles = {}
    for (dx, dy), bit in units.items():
        column, row = dx + half + 1, dy + half + 1
        if bit is None:
            tiles[column, row] = Tile(column, row, None, GROUND, GROUND)
        else:
            tiles[column, row] = Tile(column, row, bit, node_of[bit], "A" if bit == ATTENUATION else bit)
    for column in range(full):
        for row in range(full):
            if column in (0, full - 1) or row in (0, full - 1):
                tiles[column, row] = Tile(column, row, None, GROUND, GROUND)

    # the attenuation capacitor's bottom plate is node A, tied to the top plate of a node A neighbour
    for (column, row), here in sorted(tiles.items()):
        if here.bit == ATTENUATION:
            here.tie = next((direction for direction, (dx, dy) in TIE_DIRECTIONS
                             if not tiles[column + dx, row + dy].dummy and tiles[column + dx, row + dy].top == "A"),
                            None)
            if here.tie is None:
                raise BuildError(f"the attenuation unit at column {column}, row {row} has no node A neighbour "
                                 "to tie its bottom plate to")

    collectors = [GROUND] + [bit.name for bit in switched(bits)]
    left, bottom = frame_origin(kit, collectors)
    axis_x2 = 2 * (full * tile.pitch) + kit.side_separation
    centres = {}
    for column, row in tiles:
        x = column * tile.pitch + tile.centre
        y = row * tile.pitch + tile.centre
        centres["p", column, row] = (x - left, y - bottom)
        centres["n", column, row] = (axis_x2 - x - left, y - bottom)
    return Array(name, kit, tile, bits, size, intent, vector, tiles, collectors, centres)


def frame_origin(kit, collectors):
    """Lower left corner of the cell, in the frame of the P array's lower left tile."""
    return (-(kit.collector_first + kit.collector_pitch * (len(collectors) - 1) + kit.collector_width // 2),
            -kit.edge_margin)


def build_array(kit, vector=VECTOR, size=None, intent="common-centroid", name="cdac8_array", unit_side=None):
    array = plan_array(kit, vector, size, intent, name, unit_side)
    tiles = array.tiles
    full = array.size + 2

    # a tie crosses the gap towards its node A neighbour, where no route may run
    steps = dict(TIE_DIRECTIONS)
    ties = {strap_edge(join_between(column, row, *steps[here.tie])) for (column, row), here in tiles.items()
            if here.tie is not None}
    array.routes, joins = route_array(tiles, full, ties)
    for kind, column, row in sorted(joins):
        tiles[column, row].joins.append("right" if kind == "h" else "up")

    layout = Layout(kit)
    side, pins = _draw_side(layout, array, f"{name}_side")
    top = layout.create(name)
    pitch = array.tile.pitch
    axis_x2 = 2 * (full * pitch) + kit.side_separation
    extent = side.bbox()
    left, bottom = extent.left, extent.bottom
    if (left, bottom) != frame_origin(kit, array.collectors):
        raise BuildError(f"the drawn array starts at ({left}, {bottom}), not at its planned frame origin")

    # the N side is the P side mirrored about the block's vertical axis
    top.insert(kdb.CellInstArray(side.cell_index(), kdb.Trans(-left, -bottom)))
    top.insert(kdb.CellInstArray(side.cell_index(), kdb.Trans(kdb.Trans.M90, axis_x2 - left, -bottom)))
    for pin in pins:
        x1, y1, x2, y2 = pin.box
        for side_name, (low, high) in (("p", (x1 - left, x2 - left)), ("n", (axis_x2 - x2 - left, axis_x2 - x1 - left))):
            placed = Pin(net(pin.net, side_name), pin.layer, (low, y1 - bottom, high, y2 - bottom))
            layout.rect(top, f"{pin.layer}.pin", *placed.box)
            layout.label(top, f"{pin.layer}.label", placed.net, (placed.box[0] + placed.box[2]) // 2,
                         (placed.box[1] + placed.box[3]) // 2)
            array.pins.append(placed)
    layout.rect(top, kit.boundary, 0, 0, axis_x2 - 2 * left, extent.top - bottom)
    array.layout, array.cell = layout, top
    return array


def _draw_side(layout, array, name):
    """The P side with its lower left tile at the origin, and its pins by role; the N side mirrors it."""
    kit, tile, tiles, collectors = array.kit, array.tile, array.tiles, array.collectors
    full = array.size + 2
    side = layout.create(name)
    pins = []
    grid = kit.placement_grid(tile.pitch)
    tracks = kit.track_grid(tile)
    lanes = kit.collector_grid(len(collectors))
    unit, dummy = primitives.unit_tile(kit, tile), primitives.dummy_tile(kit, tile)
    join = {direction: primitives.join(kit, tile, direction) for direction in ("right", "up")}
    lane_via, exit_via = (primitives.via(kit, name) for name in kit.vias[:2])
    exit_size = kit.via_size[kit.vias[1]]
    lane_size = kit.via_size[kit.vias[0]]
    bottom_edge = -kit.edge_margin
    track_half = kit.track_width // 2
    lane_half = kit.collector_width // 2
    lane_x = {role: -int(lanes[index][0]) for index, role in enumerate(collectors)}
    lane_top = {role: bottom_edge + kit.pin_length for role in collectors}

    ground_track = {}
    for row in range(full):
        in_row = sorted({tiles[column, row].bottom for column in range(full)
                         if (column, row) in tiles and tiles[column, row].tie is None}, key=collectors.index)
        if len(in_row) > len(tracks.elements):
            raise BuildError(f"row {row} needs {len(in_row)} bottom-plate tracks, a tile of "
                             f"{tile.unit_side * kit.dbu_um:g} um holds {len(tracks.elements)}")

        track_of = {role: int(tracks[in_row.index(role)][0]) for role in in_row}
        if GROUND in track_of:
            ground_track[row] = track_of[GROUND]
        reach = {}
        for column in range(full):
            here = tiles.get((column, row))
            if here is None:
                continue
            x0, y0 = (int(value) for value in grid[column, row])
            layout.place(side, dummy if here.dummy else unit, x0, y0)
            for direction in here.joins:
                layout.place(side, join[direction], x0, y0)
            if here.tie is not None:
                layout.place(side, primitives.bottom_tie(kit, tile, here.tie), x0, y0)
                continue

            # bottom-plate exit onto the row's track of its net
            track_y = y0 + track_of[here.bottom]
            via_left = x0 + tile.plate[0] + kit.exit_via_offset
            layout.place(side, exit_via, via_left + exit_size // 2, track_y)
            reach[here.bottom] = max(reach.get(here.bottom, 0), via_left + exit_size)

        # a ground shield covers the track layer under each tied bottom plate, which is node A
        shields = []
        for column in range(full):
            if (column, row) in tiles and tiles[column, row].tie is not None:
                low = column * tile.pitch + tile.plate[0] - kit.underpass_margin
                high = column * tile.pitch + tile.plate[1] + kit.underpass_margin
                if shields and low <= shields[-1][1] + 2 * kit.underpass_space:
                    low = shields.pop()[0]
                shields.append((low, high))
        for low, high in shields:
            layout.rect(side, kit.bottom_route, low, row * tile.pitch + tile.plate[0], high,
                        row * tile.pitch + tile.plate[1])

        for role, right in reach.items():
            y = row * tile.pitch + track_of[role]
            x = lane_x[role]
            start = x - lane_half
            for low, high in shields:
                if role == GROUND or right < low:
                    continue
                end, resume = low - kit.underpass_space, high + kit.underpass_space
                before = end - kit.clearance - lane_size // 2
                after = resume + kit.clearance + lane_size // 2
                layout.rect(side, kit.bottom_route, start, y - track_half, end, y + track_half)
                layout.place(side, lane_via, before, y)
                layout.place(side, lane_via, after, y)
                layout.rect(side, kit.collector, before - lane_size // 2 - kit.clearance, y - track_half,
                            after + lane_size // 2 + kit.clearance, y + track_half)
                start = resume
            layout.rect(side, kit.bottom_route, start, y - track_half, right + kit.clearance, y + track_half)
            layout.place(side, lane_via, x, y)
            lane_top[role] = max(lane_top[role], y + lane_size // 2 + kit.clearance)

    # substrate guard ring round the tiles, tied to the lowest ground track; a side without any has lost its
    # dummy ring, and its ring stays untied for the checks to find
    tie = next((row * tile.pitch + ground_track[row] for row in sorted(ground_track)), None)
    ring = (pcell_devices if kit.devices == "pcells" else devices).guard_ring
    layout.place(side, ring(kit, full * tile.pitch, full * tile.pitch, kit.guard_ring_inset, tie), 0, 0)

    # ground rail over the top of the array, joined to its mirror image on the block axis
    rail_y = full * tile.pitch
    axis = full * tile.pitch + kit.side_separation // 2
    layout.rect(side, kit.bottom_route, lane_x[GROUND] - lane_half, rail_y, axis, rail_y + kit.track_width)
    layout.place(side, lane_via, lane_x[GROUND], rail_y + track_half)
    lane_top[GROUND] = rail_y + kit.track_width + kit.clearance

    for role in collectors:
        x = lane_x[role]
        layout.rect(side, kit.collector, x - lane_half, bottom_edge, x + lane_half, lane_top[role])
        pins.append(Pin(role, kit.collector, (x - lane_half, bottom_edge, x + lane_half, bottom_edge + kit.pin_length)))

    stub_half = kit.stub_width // 2
    top_low, top_high = tile.top
    for route in array.routes:
        x_centre = route.exit * tile.pitch
        tree = primitives.route_tree(kit, tile, route, bottom_edge, f"{name}_route_{route.node.lower()}")
        layout.place(side, tree, 0, 0)
        half = kit.route_width // 2
        pins.append(Pin(route.node, kit.top_plate, (x_centre - half, bottom_edge, x_centre + half,
                                                    bottom_edge + kit.pin_length)))

        # shield lines tie into the dummy tiles of the lowest row
        outer = half + kit.shield_gap + kit.shield_width
        low, high = x_centre - outer, x_centre + outer
        for column, x_from, x_to in ((route.exit - 1, (route.exit - 1) * tile.pitch + top_high, low),
                                     (route.exit, high, route.exit * tile.pitch + top_low)):
            neighbour = tiles.get((column, 0))
            if neighbour is not None and neighbour.dummy:
                layout.rect(side, kit.top_plate, x_from, tile.centre - stub_half, x_to, tile.centre + stub_half)

    # ground between every pair of facing node A and node B stubs that no shielded route separates
    occupied = set()
    for route in array.routes:
        occupied |= route.edges | {strap_edge(join) for join, _ in route.taps}
    for (column, row), here in sorted(tiles.items()):
        if here.dummy:
            continue
        for kind, (dx, dy) in (("vertical", (1, 0)), ("horizontal", (0, 1))):
            other = tiles.get((column + dx, row + dy))
            edge = strap_edge(join_between(column, row, dx, dy))
            # a row without a ground track has lost its dummy ring, which the dummy ring check reports
            if other is None or other.dummy or other.top == here.top or edge in occupied or row not in ground_track:
                continue
            if kind == "vertical":
                layout.place(side, primitives.fence(kit, tile, kind, ground_track[row]),
                             (column + 1) * tile.pitch, row * tile.pitch)
            else:
                layout.place(side, primitives.fence(kit, tile, kind, ground_track[row]),
                             column * tile.pitch, (row + 1) * tile.pitch)
    return side, pins
