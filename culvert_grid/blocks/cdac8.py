from dataclasses import dataclass, field

from culvert_grid import BuildError
from culvert_grid.placement import parse_vector, place
from culvert_grid.primitives import draw_shielded_route, draw_unit_tile, tile_frame, unit_tile_template
from culvert_grid.views.drawing import Drawing

VECTOR = "8:4:2:1/2/4:2:1"
SIDES = ("p", "n")


@dataclass
class Tile:
    column: int
    row: int
    bit: str | None
    top: str
    bottom: str
    stubs: list = field(default_factory=list)

    @property
    def dummy(self):
        return self.bit is None


@dataclass
class Route:
    net: str
    gap: int
    row: int


@dataclass
class Array:
    kit: object
    bits: list
    size: int
    intent: str
    tiles: dict
    routes: list
    drawing: Drawing
    ports: list
    collectors: list
    centres: dict
    vector: str


def top_net(node, side):
    return f"{'top' if node == 'A' else 'mid'}{side}"


def plan_array(kit, vector=VECTOR, size=None, intent="common-centroid", name="cdac8_array"):
    """Tiles, ports and unit centres of the array, without drawing it."""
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
            tiles[column, row] = Tile(column, row, None, "vss", "vss")
        else:
            bottom = "top" if bit == "atten" else bit
            tiles[column, row] = Tile(column, row, bit, "top" if node_of[bit] == "A" else "mid", bottom)
    for column in range(full):
        for row in range(full):
            if column in (0, full - 1) or row in (0, full - 1):
                tiles[column, row] = Tile(column, row, None, "vss", "vss")

    collectors = ["vss", "top"] + [bit.name for bit in bits if bit.name != "atten"]
    left, bottom = frame_origin(kit, collectors)
    axis_x2 = 2 * (full * kit.PITCH) + kit.SIDE_SEPARATION
    centre = tile_frame(kit)["centre"]
    centres = {}
    for column, row in tiles:
        x = column * kit.PITCH + centre
        y = row * kit.PITCH + centre
        centres["p", column, row] = (x - left, y - bottom)
        centres["n", column, row] = (axis_x2 - x - left, y - bottom)

    ports = []
    for side in SIDES:
        ports += [f"top{side}", f"mid{side}"] + [f"{bit.name}_{side}" for bit in bits if bit.name != "atten"]
    ports.append("vss")
    return Array(kit, bits, size, intent, tiles, [], Drawing(name, kit), ports, collectors, centres, vector)


def frame_origin(kit, collectors):
    """Lower left corner of the cell, in the frame of the P array's lower left tile."""
    return (-(kit.COLLECTOR_FIRST + kit.COLLECTOR_PITCH * (len(collectors) - 1) + kit.COLLECTOR_WIDTH // 2),
            -kit.EDGE_MARGIN)


def build_array(kit, vector=VECTOR, size=None, intent="common-centroid", name="cdac8_array"):
    array = plan_array(kit, vector, size, intent, name)
    tiles = array.tiles
    full = array.size + 2

    joins = find_joins(tiles)
    array.routes = exit_routes(tiles, joins, full)
    for route in array.routes:
        for row in range(route.row):
            joins.discard(("h", route.gap, row))
    for node in ("top", "mid"):
        _assert_connected(tiles, joins, node)
    for kind, column, row in joins:
        if kind == "h":
            tiles[column, row].stubs.append("right")
            tiles[column + 1, row].stubs.append("left")
        else:
            tiles[column, row].stubs.append("top")
            tiles[column, row + 1].stubs.append("bottom")

    half_side = _draw_side(kit, tiles, array.routes, array.collectors, full)
    drawing = array.drawing
    drawing.merge(half_side)
    axis_x2 = 2 * (full * kit.PITCH) + kit.SIDE_SEPARATION
    drawing.merge(half_side.mirrored(axis_x2, _mirror_net))
    left, bottom, right, top = drawing.bbox()
    if (left, bottom) != frame_origin(kit, array.collectors):
        raise BuildError(f"the drawn array starts at ({left}, {bottom}), not at its planned frame origin")
    drawing.translate(-left, -bottom)
    drawing.rect("boundary", 0, 0, right - left, top - bottom)
    return array


def _mirror_net(net):
    return net[:-1] + "n" if net.endswith("p") and net != "vss" else net


def find_joins(tiles):
    joins = set()
    for (column, row), tile in tiles.items():
        if tile.dummy:
            continue
        right = tiles.get((column + 1, row))
        if right is not None and not right.dummy and right.top == tile.top:
            joins.add(("h", column, row))
        above = tiles.get((column, row + 1))
        if above is not None and not above.dummy and above.top == tile.top:
            joins.add(("v", column, row))
    return joins


def exit_routes(tiles, joins, full):
    """Node B leaves from its lowest horizontal join, node A from one in the lowest unit row."""
    middle = (full - 2) / 2

    def candidates(node, rows):
        found = [(row, abs(column - middle), column) for kind, column, row in joins
                 if kind == "h" and tiles[column, row].top == node and row in rows]
        return sorted(found)

    inner = candidates("mid", range(full))
    if not inner:
        raise BuildError("node B has no pair of side-by-side tiles to leave the array from")
    row_b, _, gap_b = inner[0]
    outer = [entry for entry in candidates("top", [1]) if abs(entry[2] - gap_b) >= 2]
    if not outer:
        raise BuildError("node A has no join in the lowest unit row away from the node B exit")
    _, _, gap_a = outer[0]
    return [Route("mid", gap_b, row_b), Route("top", gap_a, 1)]


def _assert_connected(tiles, joins, node):
    members = [key for key, tile in tiles.items() if not tile.dummy and tile.top == node]
    parent = {key: key for key in members}

    def root(key):
        while parent[key] != key:
            parent[key] = parent[parent[key]]
            key = parent[key]
        return key

    for kind, column, row in joins:
        first = (column, row)
        second = (column + 1, row) if kind == "h" else (column, row + 1)
        if first in parent and second in parent:
            parent[root(first)] = root(second)
    pieces = {root(key) for key in members}
    if len(pieces) > 1:
        raise BuildError(f"the {node} plates fall into {len(pieces)} pieces; the placement leaves no join between them")


def _draw_side(kit, tiles, routes, collectors, full):
    """The P side with the array's lower left tile at the origin; the N side is its mirror image."""
    side = Drawing("side", kit)
    grid = kit.placement_grid()
    template = unit_tile_template(kit)
    tracks = kit.track_grid()
    lanes = kit.collector_grid(len(collectors))
    bottom_edge = -kit.EDGE_MARGIN
    via1 = kit.RULES["via1.size"]
    track_half = kit.TRACK_WIDTH // 2
    lane_half = kit.COLLECTOR_WIDTH // 2
    lane_x = {net: -int(lanes[index][0]) for index, net in enumerate(collectors)}
    lane_top = {net: bottom_edge + kit.PIN_LENGTH for net in collectors}

    for row in range(full):
        in_row = sorted({tiles[column, row].bottom for column in range(full) if (column, row) in tiles},
                        key=collectors.index)
        if len(in_row) > len(tracks.elements):
            raise BuildError(f"row {row} needs {len(in_row)} bottom-plate tracks, the tile holds {len(tracks.elements)}")
        reach = {}
        for column in range(full):
            tile = tiles.get((column, row))
            if tile is None:
                continue
            instance = grid.place(template.generate(name=f"tile_{column}_{row}"), [column, row])
            x0, y0 = (int(value) for value in instance.xy)
            track_y = y0 + int(tracks[in_row.index(tile.bottom)][0])
            _, via_right = draw_unit_tile(side, kit, x0, y0, stubs=tile.stubs, tie=tile.dummy, exit_y=track_y)
            reach[tile.bottom] = max(reach.get(tile.bottom, via_right), via_right)
        for net, right in reach.items():
            y = row * kit.PITCH + int(tracks[in_row.index(net)][0])
            x = lane_x[net]
            side.rect(kit.BOTTOM_ROUTE, x - lane_half, y - track_half, right + 100, y + track_half)
            side.rect("via1", x - via1 // 2, y - via1 // 2, x + via1 // 2, y + via1 // 2)
            lane_top[net] = max(lane_top[net], y + via1 // 2 + 100)

    # vss rail over the top of the array, joined to its mirror image on the block axis
    rail_y = full * kit.PITCH
    axis = full * kit.PITCH + kit.SIDE_SEPARATION // 2
    side.rect(kit.BOTTOM_ROUTE, lane_x["vss"] - lane_half, rail_y, axis, rail_y + kit.TRACK_WIDTH)
    side.rect("via1", lane_x["vss"] - via1 // 2, rail_y + track_half - via1 // 2,
              lane_x["vss"] + via1 // 2, rail_y + track_half + via1 // 2)
    lane_top["vss"] = rail_y + kit.TRACK_WIDTH + 100

    for net in collectors:
        x = lane_x[net]
        side.rect(kit.COLLECTOR, x - lane_half, bottom_edge, x + lane_half, lane_top[net])
        pin = f"{net}p" if net in ("top", "vss") else f"{net}_p"
        side.pin("vss" if net == "vss" else pin, kit.COLLECTOR, x - lane_half, bottom_edge,
                 x + lane_half, bottom_edge + kit.PIN_LENGTH)

    frame = tile_frame(kit)
    stub_half = kit.STUB_WIDTH // 2
    for route in routes:
        x_centre = (route.gap + 1) * kit.PITCH
        strap_bottom = route.row * kit.PITCH + frame["centre"] - stub_half
        shield_top = strap_bottom - kit.RULES["met4.wide_space"]
        low, high = draw_shielded_route(side, kit, x_centre, route.row * kit.PITCH + frame["centre"],
                                        bottom_edge, shield_top)
        half = kit.ROUTE_WIDTH // 2
        side.pin(f"{route.net}p", kit.TOP_PLATE, x_centre - half, bottom_edge, x_centre + half,
                 bottom_edge + kit.PIN_LENGTH)

        # shield lines tie into the dummy tiles of the lowest row
        top_low, top_high = frame["top"]
        for column, x_from, x_to in ((route.gap, route.gap * kit.PITCH + top_high, low),
                                     (route.gap + 1, high, (route.gap + 1) * kit.PITCH + top_low)):
            tile = tiles.get((column, 0))
            if tile is not None and tile.dummy:
                side.rect(kit.TOP_PLATE, x_from, frame["centre"] - stub_half, x_to, frame["centre"] + stub_half)
    return side
