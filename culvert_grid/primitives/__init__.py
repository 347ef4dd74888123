import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate


def box(layer, x1, y1, x2, y2):
    left, right = sorted((int(x1), int(x2)))
    bottom, top = sorted((int(y1), int(y2)))
    if left == right or bottom == top:
        raise ValueError(f"empty rectangle on {layer} at ({left}, {bottom})")
    return Rect(xy=np.array([[left, bottom], [right, top]]), layer=[layer, "drawing"])


def template(cell, extent, shapes, pins=None):
    """A laygo2 template whose instances carry their rectangles as native elements of one cell."""
    pins = pins or {}

    def bbox(params=None):
        return np.array(extent)

    def pin_map(params=None):
        return {name: Pin(xy=np.array(xy), layer=[layer, "pin"], netname=name) for name, (layer, xy) in pins.items()}

    def generate(name=None, shape=None, pitch=None, transform="R0", netmap=None, params=None):
        elements = {f"{index}_{rect.layer[0]}": rect for index, rect in enumerate(shapes)}
        return VirtualInstance(name=name, xy=np.array([0, 0]), libname="culvert_grid", cellname=cell,
                               native_elements=elements, transform=transform, pins=pin_map(params))

    return UserDefinedTemplate(name=cell, bbox_func=bbox, pins_func=pin_map, generate_func=generate)


def _plates(kit, tile):
    plate_low, plate_high = tile.plate
    cap_low, cap_high = tile.capacitor
    top_low, top_high = tile.top
    shapes = [box(kit.bottom_plate, plate_low, plate_low, plate_high, plate_high),
              box(kit.capacitor, cap_low, cap_low, cap_high, cap_high),
              box(kit.top_plate, top_low, top_low, top_high, top_high)]

    # top-plate contacts
    via = kit.vias[-1]
    size = kit.via_size[via]
    reach = (tile.unit_side - 2 * kit.top_inset - 2 * kit.top_via_margin - size) // kit.top_via_pitch
    for i in range(-(reach // 2), reach // 2 + 1):
        for j in range(-(reach // 2), reach // 2 + 1):
            x = tile.centre + i * kit.top_via_pitch
            y = tile.centre + j * kit.top_via_pitch
            shapes.append(box(via, x - size // 2, y - size // 2, x + size // 2, y + size // 2))
    return shapes


def unit_tile(kit, tile):
    """One unit capacitor in its pitch cell, with the top-plate pin over the capacitor."""
    low, high = tile.top
    return template("unit_tile", [[0, 0], [tile.pitch, tile.pitch]], _plates(kit, tile),
                    pins={"top": (kit.top_plate, [[low, low], [high, high]])})


def dummy_tile(kit, tile):
    """A unit capacitor whose top plate is strapped down to its bottom plate in the upper margin."""
    shapes = _plates(kit, tile)
    via = kit.vias[-1]
    size = kit.via_size[via]
    strap_half = min(kit.tie_strap_half, (tile.top[1] - tile.top[0]) // 2)
    count = (strap_half - size // 2 - kit.via_enclosure) // kit.tie_via_pitch
    y_via = tile.capacitor[1] + kit.tie_via_offset
    for k in range(-count, count + 1):
        x = tile.centre + k * kit.tie_via_pitch
        shapes.append(box(via, x - size // 2, y_via, x + size // 2, y_via + size))
    shapes.append(box(kit.top_plate, tile.centre - strap_half, tile.top[1] - kit.tie_strap_overlap,
                      tile.centre + strap_half, y_via + size + kit.tie_strap_overlap))
    return template("dummy_tile", [[0, 0], [tile.pitch, tile.pitch]], shapes)


def join(kit, tile, direction):
    """Top-plate strap from a tile to its right or upper neighbour, placed at the first tile's origin."""
    half = kit.stub_width // 2
    low, high = tile.top
    if direction == "right":
        strap = box(kit.top_plate, high, tile.centre - half, tile.pitch + low, tile.centre + half)
    elif direction == "up":
        strap = box(kit.top_plate, tile.centre - half, high, tile.centre + half, tile.pitch + low)
    else:
        raise ValueError(f"unknown join direction {direction}")
    return template(f"join_{direction}", [[0, 0], [tile.pitch, tile.pitch]], [strap])


def via(kit, name):
    """One via cut centred on the origin."""
    half = kit.via_size[name] // 2
    return template(f"{name}_cut", [[-half, -half], [half, half]], [box(name, -half, -half, half, half)])


def shielded_route(kit, length, shield_length):
    """A vertical top-plate route up from the origin, a shield line each side and a shield plane under it.

    The shield reaches shield_length, which may stop short of the route's own end where the route meets
    a strap.
    """
    half = kit.route_width // 2
    inner = half + kit.shield_gap
    outer = inner + kit.shield_width
    shapes = [box(kit.top_plate, -half, 0, half, length),
              box(kit.shield_plane, -outer, 0, outer, shield_length)]
    via = kit.vias[-1]
    size = kit.via_size[via]
    for sign in (-1, 1):
        left, right = sorted((sign * inner, sign * outer))
        shapes.append(box(kit.top_plate, left, 0, right, shield_length))
        middle = (left + right) // 2
        y = shield_length - kit.shield_via_margin - size
        while y >= kit.shield_via_margin:
            shapes.append(box(via, middle - size // 2, y, middle + size // 2, y + size))
            y -= kit.shield_via_pitch
    return template(f"shielded_route_{length}_{shield_length}", [[-outer, 0], [outer, max(length, shield_length)]],
                    shapes, pins={"route": (kit.top_plate, [[-half, 0], [half, length]])})
