from dataclasses import dataclass, field

import klayout.db as kdb

from culvert_grid import BuildError
from culvert_grid.blocks.cdac8 import Pin, build_array
from culvert_grid.blocks.plan import GROUND, RESET, SIDES, VECTOR, block_ports, switch_halves, top_net
from culvert_grid.blocks.switches import KINDS, build_switch
from culvert_grid.placement import parse_vector
from culvert_grid.primitives import devices, pcell_devices
from culvert_grid.views import spice
from culvert_grid.views.gds import Layout

# rows of the P side's switch cells from the array down; each reset sits under the route of its node
ROWS = (
    ("reset_a", "lsb1a", "reset_b", "lsb1b"),
    ("lsb3a", "lsb3b", "lsb2a", "lsb2b"),
    ("msb4a", "msb1b"),
    ("msb4b", "msb1a"),
    ("msb3a", "msb2b"),
    ("msb3b", "msb2a"),
)
# each band of tracks serves the row above it and the row below it
BANDS = ((0, 1), (2, 3), (4, 5))
# ports that have a track of their own in the band; every other port is a net shared by the whole band
OWN_TRACKS = ("req", "plate")
SHARED = {"s": "sample", "sample": "sample", "t": "sample_top"}
# shared nets joined from band to band by risers beside the block axis, in order of their offset
AXIS_NETS = ("vinp", "vdd", "vrefp", "sample", "vrefn", "vss", "vinn")


def partner(half):
    """The N side places, at the mirror image of each P cell, the half that the same request moves."""
    if half.startswith(RESET):
        return half
    return half[:-1] + ("b" if half[-1] == "a" else "a")


def track_key(port, half, nets):
    """The band track a cell's port reaches: its own for a request or a plate, else the shared net's."""
    if port in OWN_TRACKS:
        return port, half
    if port == "vin":
        return "vin"
    return SHARED.get(port, nets[port])


@dataclass
class Block:
    name: str
    kit: object
    ports: list
    instances: list
    subcircuits: list
    layout: Layout | None = None
    cell: object = None
    pins: list = field(default_factory=list)
    array: object = None
    switches: list = field(default_factory=list)

    def write_gds(self, path):
        self.layout.write(self.cell, path)


@dataclass(frozen=True)
class Placed:
    row: int
    band: int
    half: str
    side: str
    instance: str
    cell: str
    nets: dict
    transform: kdb.Trans


class Clearance:
    """Boxes drawn so far on one layer, to keep a new box at least a spacing away from all of them."""

    def __init__(self, space):
        self.space = space
        self.boxes = []

    def clear(self, box):
        grown = box.enlarged(self.space - 1, self.space - 1)
        return all(not grown.overlaps(other) for other in self.boxes)

    def add(self, box):
        self.boxes.append(box)


def build_block(kit, vector=VECTOR, name="cdac8"):
    """The capacitor array with its switch rows below it, both sides, in one cell."""
    bits = parse_vector(vector)
    halves = {side: {instance[:-2]: (instance, cell, nets) for instance, cell, nets in switch_halves(bits, side)}
              for side in SIDES}
    cells = {}
    for side in SIDES:
        for _, cell_name, _ in halves[side].values():
            if cell_name not in cells:
                kind, units = cell_name.rsplit("_switch_", 1)
                cells[cell_name] = build_switch(kit, cell_name, (kind, int(units)))
    array = build_array(kit, vector, name=f"{name}_array")

    block = Block(name, kit, block_ports(bits), [], [], array=array)
    block.subcircuits.append(spice.array_netlist(array))
    block.subcircuits += [spice.transistor_netlist(cells[cell_name]) for cell_name in sorted(cells)]
    block.instances.append(("array", array.name, array.ports))
    for side in SIDES:
        for instance, cell_name, nets in halves[side].values():
            ports = KINDS[cell_name.rsplit("_switch_", 1)[0]]["ports"]
            block.instances.append((instance, cell_name, [nets[port] for port in ports]))

    Floorplan(kit, block, array, cells, halves).draw()
    return block


class Floorplan:
    """The block's cell: the array on top, the switch rows under it in a guard ring, and their wiring."""

    def __init__(self, kit, block, array, cells, halves):
        self.kit, self.block, self.array, self.cells, self.halves = kit, block, array, cells, halves
        self.rules = kit.require(kit.block_rules, "the whole block")
        self.layout = Layout(kit)
        self.top = self.layout.create(block.name)
        self.extent = {cell_name: built.cell.bbox() for cell_name, built in cells.items()}
        self.width = array.cell.bbox().right
        self.axis = self.width // 2
        self.lanes = {pin.net: (pin.box[0] + pin.box[2]) // 2 for pin in array.pins
                      if pin.layer == kit.collector and pin.box[0] < self.axis}
        self.lane_right = max(pin.box[2] for pin in array.pins if pin.layer == kit.collector and pin.box[0] < self.axis)
        self.routes = {pin.net: (pin.box[0] + pin.box[2]) // 2 for pin in array.pins if pin.layer == kit.top_plate}
        self.risers = Clearance(self.rules["riser_space"])
        self.landings = Clearance(kit.clearance * 3)
        self.reaches = {}
        self.half_track = self.rules["track_width"] // 2
        self.ring_band = kit.device_rules["contact"] + 2 * kit.device_rules["tap_enclosure"]
        self.inset = kit.device_rules["implant_enclosure"]

    def cell_of(self, side, half):
        return self.halves[side][half if side == SIDES[0] else partner(half)]

    def draw(self):
        slots = self.slots()
        rows, tracks, ring_top = self.rows()
        self.array_y = ring_top + self.rules["array_space"]
        placed = self.place(slots, rows)
        copy = self.layout.db.create_cell(self.array.name)
        copy.copy_tree(self.array.cell)
        self.top.insert(kdb.CellInstArray(copy.cell_index(), kdb.Trans(0, self.array_y)))

        self.node_routes(placed)
        self.axis_risers(tracks)
        self.cell_risers(placed, tracks)
        self.tracks(tracks)
        self.guard_ring(placed, ring_top)

        extent = self.top.bbox()
        if extent.left < 0 or extent.right > self.width:
            raise BuildError(f"{self.block.name} reaches from {extent.left} to {extent.right}, outside its frame")
        self.layout.rect(self.top, self.kit.boundary, 0, 0, self.width, self.array_y + self.array.cell.bbox().top)
        self.block.layout, self.block.cell = self.layout, self.top

    def slots(self):
        """x of each slot's left edge, from the lanes inwards; a reset lies under its node's route."""
        slots = {}
        limit = self.axis - self.rules["axis_space"]
        for row, content in enumerate(ROWS):
            cursor = self.lane_right + self.rules["lane_space"]
            for half in content:
                width = max(self.extent[self.cell_of(side, half)[1]].width() for side in SIDES)
                if half.startswith(RESET):
                    node = top_net(half[-1].upper(), SIDES[0])
                    cell_name = self.cell_of(SIDES[0], half)[1]
                    _, _, low, high = self.cells[cell_name].access["node"]
                    place = self.routes[node] - (low + high) // 2 + self.extent[cell_name].left
                    if place < cursor:
                        raise BuildError(f"the {half} switch under the route of {node} overlaps the cell before it")
                    cursor = place
                cursor = self.on_grid(cursor)
                slots[row, half] = cursor
                cursor += width + self.rules["cell_space"]
            if cursor - self.rules["cell_space"] > limit:
                raise BuildError(f"switch row {row} ends at {cursor - self.rules['cell_space']} nm, past the margin "
                                 "of the block axis")
        return slots

    def rows(self):
        """Row bottoms and track heights from the guard ring up, and the top of the guard ring's frame."""
        height = {row: max(self.extent[self.cell_of(side, half)[1]].height() for side in SIDES for half in content)
                  for row, content in enumerate(ROWS)}
        self.heights = height
        keys = {}
        for band, (upper, lower) in enumerate(BANDS):
            shared, own = set(), {upper: [], lower: []}
            for row in (upper, lower):
                for half in ROWS[row]:
                    for side in SIDES:
                        _, cell_name, nets = self.cell_of(side, half)
                        for port in self.cells[cell_name].access:
                            if port == "node":
                                continue
                            key = track_key(port, half, nets)
                            if port in OWN_TRACKS:
                                if side == SIDES[0]:
                                    own[row].append(key)
                            else:
                                shared.add(key)
            keys[band] = own[upper] + sorted(shared) + own[lower]

        pitch = self.rules["track_pitch"]
        bottoms, tracks = {}, {}
        y = self.inset + self.ring_band + self.rules["ring_space"]
        for band in reversed(range(len(BANDS))):
            upper, lower = BANDS[band]
            y = self.on_grid(y)
            bottoms[lower] = y
            y += height[lower] + self.rules["band_margin"]
            for index, key in enumerate(reversed(keys[band])):
                tracks[band, key] = y + index * pitch + pitch // 2
            y = self.on_grid(y + len(keys[band]) * pitch + self.rules["band_margin"])
            bottoms[upper] = y
            y += height[upper] + (self.rules["row_space"] if band else 0)
        return bottoms, tracks, self.on_grid(y + self.rules["ring_space"] + self.ring_band + self.inset)

    def place(self, slots, bottoms):
        placed = []
        copies = {}
        for cell_name, built in sorted(self.cells.items()):
            copies[cell_name] = self.layout.db.create_cell(cell_name)
            copies[cell_name].copy_tree(built.cell)
        for row, content in enumerate(ROWS):
            band = next(index for index, pair in enumerate(BANDS) if row in pair)
            for half in content:
                for side in SIDES:
                    instance, cell_name, nets = self.cell_of(side, half)
                    box = self.extent[cell_name]
                    dy = bottoms[row] - box.bottom
                    # a reset hangs from the top of its row, to keep its node's route short
                    if half.startswith(RESET):
                        dy = bottoms[row] + self.heights[row] - box.top
                    if side == SIDES[0]:
                        transform = kdb.Trans(slots[row, half] - box.left, dy)
                    else:
                        transform = kdb.Trans(kdb.Trans.M90, self.width - slots[row, half] + box.left, dy)
                    self.top.insert(kdb.CellInstArray(copies[cell_name].cell_index(), transform))
                    corner = transform * box
                    self.block.switches.append({"instance": instance, "cell": cell_name, "row": row,
                                                "x_nm": corner.left, "y_nm": corner.bottom})
                    placed.append(Placed(row, band, half, side, instance, cell_name, nets, transform))
        return placed

    def node_routes(self, placed):
        """Each node's route carried down from the array onto its reset's strap, shielded down to the cell."""
        kit = self.kit
        riser = kit.top_plate
        half = kit.route_width // 2
        inner = half + kit.shield_gap
        outer = inner + kit.shield_width
        via = kit.vias[-1]
        size = kit.via_size[via]
        for cell in placed:
            if not cell.half.startswith(RESET):
                continue
            node = cell.nets["node"]
            x = self.routes[node]
            strap = self.cells[cell.cell].access["node"][1] + cell.transform.disp.y
            stop = self.extent[cell.cell].top + cell.transform.disp.y + kit.clearance * 5
            self.layout.rect(self.top, riser, x - half, strap - half, x + half, self.array_y)
            self.drop(x, strap)
            if riser == self.rules["riser_layer"]:
                self.risers.add(kdb.Box(x - half, strap - half, x + half, self.array_y))

            # shield plane and lines, joined by vias along each line
            self.layout.rect(self.top, kit.shield_plane, x - outer, stop, x + outer, self.array_y)
            for sign in (-1, 1):
                low, high = sorted((x + sign * inner, x + sign * outer))
                self.layout.rect(self.top, riser, low, stop, high, self.array_y)
                if riser == self.rules["riser_layer"]:
                    self.risers.add(kdb.Box(low, stop, high, self.array_y))
                position = stop + kit.shield_via_margin + size // 2
                while position + size // 2 + kit.shield_via_margin <= self.array_y:
                    self.via(via, (low + high) // 2, position)
                    position += kit.shield_via_pitch

            # node B is no port, but its label names the net for the benches
            if node in self.block.ports:
                self.pin(node, riser, x - half, stop, x + half, self.array_y)
            else:
                self.layout.label(self.top, f"{riser}.label", node, x, (stop + self.array_y) // 2)

    def drop(self, x, y):
        """Vias and pads from the top plate down to the switch cells' track layer, where a node meets its strap.

        The pads on the way down are kept in the riser clearance, so that no riser passes through them.
        """
        kit = self.kit
        stack = self.rules["node_drop"]
        for upper, via, lower in zip(stack[0::2], stack[1::2], stack[2::2]):
            self.via(via, x, y)
            if lower == stack[-1]:
                continue
            pad = kit.via_size[via] // 2 + kit.device_rules["via_metal_enclosure"]
            self.layout.rect(self.top, lower, x - pad, y - pad, x + pad, y + pad)
            if lower == self.rules["riser_layer"]:
                self.risers.add(kdb.Box(x - pad, y - pad, x + pad, y + pad))

    def axis_risers(self, tracks):
        """Shared nets joined from band to band on risers beside the block axis."""
        pitch, riser = self.rules["track_pitch"], self.rules["riser_layer"]
        for index, net in enumerate(AXIS_NETS):
            key = "vin" if net.startswith("vin") else net
            ys = [tracks[band, key] for band in range(len(BANDS)) if (band, key) in tracks]
            if len(ys) < 2:
                continue
            x = self.axis + (index - len(AXIS_NETS) // 2) * pitch
            box = kdb.Box(x - self.half_track, min(ys) - self.half_track, x + self.half_track, max(ys) + self.half_track)
            self.layout.rect(self.top, riser, box.left, box.bottom, box.right, box.top)
            self.risers.add(box)
            for at in ys:
                self.via(self.rules["riser_via"], x, at)

    def cell_risers(self, placed, tracks):
        """A riser from each port's line in a cell to its band's track, in the first free column."""
        kit, riser = self.kit, self.rules["riser_layer"]
        landing = self.rules["landing"] // 2
        for cell in placed:
            for port, (layer, line_y, low, high) in sorted(self.cells[cell.cell].access.items()):
                if port == "node":
                    continue
                key = track_key(port, cell.half, cell.nets)
                target = tracks[cell.band, key]
                start, end = cell.transform * kdb.Point(low, line_y), cell.transform * kdb.Point(high, line_y)
                stacked = layer == kit.switch_rules["riser_metal"]
                x = self.free_column(min(start.x, end.x), max(start.x, end.x), start.y, target, stacked)
                if x is None:
                    raise BuildError(f"no free column takes {cell.instance} port {port} to its track")
                box = kdb.Box(x - self.half_track, min(start.y, target) - self.half_track, x + self.half_track,
                              max(start.y, target) + self.half_track)
                self.layout.rect(self.top, riser, box.left, box.bottom, box.right, box.top)
                self.risers.add(box)

                # a met2 line climbs to the riser through a met3 landing
                if stacked:
                    self.via(self.rules["band_via"], x, start.y)
                    pad = kdb.Box(x - landing, start.y - landing, x + landing, start.y + landing)
                    self.layout.rect(self.top, self.rules["band_layer"], pad.left, pad.bottom, pad.right, pad.top)
                    self.landings.add(pad)
                self.via(self.rules["riser_via"], x, start.y)
                self.via(self.rules["riser_via"], x, target)
                self.reaches.setdefault((cell.band, key, cell.side), []).append(x)

    def free_column(self, left, right, line_y, track_y, stacked):
        """The first x along a line where a riser to its track keeps clear of every other riser."""
        half, landing, step = self.rules["riser_width"] // 2, self.rules["landing"] // 2, self.kit.clearance * 2
        low, high = sorted((line_y, track_y))
        x = self.on_grid(left + max(landing, half) + self.kit.clearance)
        while x + landing + self.kit.clearance <= right:
            riser = kdb.Box(x - half, low - half, x + half, high + half)
            pad = kdb.Box(x - landing, line_y - landing, x + landing, line_y + landing)
            if self.risers.clear(riser) and (not stacked or self.landings.clear(pad)):
                return x
            x += step
        return None

    def tracks(self, tracks):
        """Request and shared tracks across the block, and plate tracks out to their array collectors."""
        kit, layer, pitch = self.kit, self.rules["band_layer"], self.rules["track_pitch"]
        half = self.half_track
        landing = kit.via_size[self.rules["band_via"]] // 2 + kit.device_rules["via_metal_enclosure"]
        end = kit.via_size[self.rules["band_via"]] // 2 + self.rules["track_end"]
        for (band, key), at in sorted(tracks.items(), key=lambda item: item[1]):
            own = key[0] if isinstance(key, tuple) else None
            if own == "req":
                net = self.cell_of(SIDES[0], key[1])[2]["req"]
                self.layout.rect(self.top, layer, 0, at - half, self.width, at + half)
                self.pin(net, layer, 0, at - half, pitch, at + half)
            elif own == "plate":
                for side in SIDES:
                    net = self.cell_of(side, key[1])[2]["plate"]
                    lane = self.lanes[f"{net[:-2]}_{SIDES[0]}"]
                    reach = self.reaches[band, key, side]
                    if side == SIDES[0]:
                        low, high = lane - end, max(reach) + landing
                    else:
                        lane = self.width - lane
                        low, high = min(reach) - landing, lane + end
                    self.layout.rect(self.top, layer, low, at - half, high, at + half)
                    self.lane(lane, at)
            elif key == "vin":
                gap = 3 * pitch // 2
                for side, (low, high) in zip(SIDES, ((0, self.axis - gap), (self.axis + gap, self.width))):
                    self.layout.rect(self.top, layer, low, at - half, high, at + half)
                    edge = low if side == SIDES[0] else high - pitch
                    self.pin(f"vin{side}", layer, edge, at - half, edge + pitch, at + half)
            else:
                self.layout.rect(self.top, layer, 0, at - half, self.width, at + half)
                self.pin(key, layer, 0, at - half, pitch, at + half)
                if key == GROUND:
                    self.lane(self.lanes[GROUND], at)
                    self.lane(self.width - self.lanes[GROUND], at)

    def lane(self, x, y):
        """A collector carried down from the array to a track, met1 to met3 through a met2 landing.

        The landing is narrow across the lane, so that the outermost lane's stays inside the block.
        """
        kit = self.kit
        half = kit.collector_width // 2
        across, along = self.rules["lane_landing"]
        lane = self.rules["lane_layer"]
        if lane != kit.collector:
            # a collector on the band layer drops to the lane layer inside its pin, and climbs back at its track
            via = self.rules["band_via"]
            reach = kit.via_size[via] // 2 + kit.device_rules["via_metal_enclosure"]
            joint = self.array_y + kit.pin_length // 2
            self.layout.rect(self.top, lane, x - half, y - reach, x + half, joint + reach)
            self.via(via, x, y)
            self.via(via, x, joint)
            return
        bottom = y - kit.via_size[kit.vias[0]] // 2 - kit.device_rules["via_metal_enclosure"]
        self.layout.rect(self.top, kit.collector, x - half, bottom, x + half, self.array_y)
        self.layout.rect(self.top, kit.bottom_route, x - across // 2, y - along // 2, x + across // 2, y + along // 2)
        self.via(kit.vias[0], x, y)
        self.via(self.rules["band_via"], x, y)

    def guard_ring(self, placed, ring_top):
        """A substrate ring round both switch rows, tied up to the ground rail of the lowest row's first cells."""
        kit = self.kit
        ring = (pcell_devices if kit.devices == "pcells" else devices).guard_ring
        self.layout.place(self.top, ring(kit, self.width, ring_top, self.inset, None), 0, 0)
        rail = kit.logic_rules["rail_tap"]
        metal = kit.switch_rules["device_metal"]
        middle = self.inset + kit.device_rules["tap_enclosure"] + kit.device_rules["contact"] // 2
        # where the ring's contacts land on local interconnect, an mcon takes the tie up to the first metal
        mcon = kit.device_rules.get("mcon", kit.device_rules["contact"])
        pad = mcon // 2 + kit.device_rules["via_metal_enclosure"]
        for cell in placed:
            if cell.row != len(ROWS) - 1 or cell.half != ROWS[-1][0]:
                continue
            x = (cell.transform * kdb.Point(rail_column(self.cells[cell.cell]), 0)).x
            if "mcon" in kit.device_layers:
                self.layout.rect(self.top, kit.device_layers["mcon"], x - mcon // 2, middle - mcon // 2,
                                 x + mcon // 2, middle + mcon // 2)
            self.layout.rect(self.top, metal, x - pad, middle - pad, x + pad, cell.transform.disp.y + rail // 2)

    def via(self, name, x, y):
        half = self.kit.via_size[name] // 2
        self.layout.rect(self.top, name, x - half, y - half, x + half, y + half)

    def pin(self, net, layer, x1, y1, x2, y2):
        """A labelled pin shape; the first one of a net is the abstract's."""
        self.layout.rect(self.top, f"{layer}.pin", x1, y1, x2, y2)
        self.layout.label(self.top, f"{layer}.label", net, (x1 + x2) // 2, (y1 + y2) // 2)
        if all(pin.net != net for pin in self.block.pins):
            self.block.pins.append(Pin(net, layer, (x1, y1, x2, y2)))

    def on_grid(self, value):
        """value rounded up to the placement grid, on which a mirrored copy stays on grid too."""
        step = self.rules["grid"]
        return -(-value // step) * step


def rail_column(built):
    """x of the first column of a switch cell's driver row, where its ground rail is labelled."""
    layer = built.layout.layer(f"{built.kit.switch_rules['device_metal']}.label")
    for shape in built.cell.shapes(layer).each():
        if shape.is_text() and shape.text.string == GROUND:
            return shape.text.trans.disp.x
    raise BuildError(f"cell {built.name} has no {GROUND} label on its ground rail")
