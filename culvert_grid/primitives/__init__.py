import klayout.db as kdb
import numpy as np
from laygo2.object.physical import Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

from culvert_grid.kits import pcells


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


def plates(kit, tile):
    plate_low, plate_high = tile.plate
    cap_low, cap_high = tile.capacitor
    top_low, top_high = tile.top
    shapes = [box(kit.bottom_plate, plate_low, plate_low, plate_high, plate_high),
              box(kit.top_plate, top_low, top_low, top_high, top_high)]
    if kit.capacitor_pcell:
        side = f"{tile.unit_side * kit.dbu_um:g}u"
        capacitor = pcells.draw(kit, kit.capacitor_pcell, w=side, l=side)
        return shapes + [box(layer, cap_low + left, cap_low + bottom, cap_low + right, cap_low + top)
                         for layer, left, bottom, right, top in capacitor.shapes]
    shapes.append(box(kit.capacitor, cap_low, cap_low, cap_high, cap_high))

    # top-plate contacts
    via = kit.capacitor_via
    size = kit.via_size[via]
    reach = (tile.unit_side - 2 * kit.top_inset - 2 * kit.top_via_margin - size) // kit.top_via_pitch
    for i in range(-(reach // 2), reach // 2 + 1):
        for j in range(-(reach // 2), reach // 2 + 1):
            x = tile.centre + i * kit.top_via_pitch
            y = tile.centre + j * kit.top_via_pitch
            shapes.append(box(via, x - size // 2, y - size // 2, x + size // 2, y + size // 2))
    return shapes


def top_plate_edges(kit, tile):
    """Lowest and highest extent of the top-plate metal that the capacitor itself carries, on either axis."""
    if not kit.capacitor_pcell:
        return tile.top
    side = f"{tile.unit_side * kit.dbu_um:g}u"
    capacitor = pcells.draw(kit, kit.capacitor_pcell, w=side, l=side)
    edges = [(left, bottom, right, top) for layer, left, bottom, right, top in capacitor.shapes
             if layer == kit.top_plate]
    low = tile.capacitor[0] + min(min(left, bottom) for left, bottom, _, _ in edges)
    high = tile.capacitor[0] + max(max(right, top) for _, _, right, top in edges)
    return min(low, tile.top[0]), max(high, tile.top[1])


def unit_tile(kit, tile):
    """One unit capacitor in its pitch cell, with the top-plate pin over the capacitor.

    A stub runs from the top plate to the bottom plate's edge on every side, joined or not, so that every
    unit has the same top plate over its own bottom plate whatever its neighbours are.
    """
    low, high = tile.top
    half = kit.stub_width // 2
    edge_low, edge_high = tile.plate
    stubs = [box(kit.top_plate, high, tile.centre - half, edge_high, tile.centre + half),
             box(kit.top_plate, edge_low, tile.centre - half, low, tile.centre + half),
             box(kit.top_plate, tile.centre - half, high, tile.centre + half, edge_high),
             box(kit.top_plate, tile.centre - half, edge_low, tile.centre + half, low)]
    return template("unit_tile", [[0, 0], [tile.pitch, tile.pitch]], plates(kit, tile) + stubs,
                    pins={"top": (kit.top_plate, [[low, low], [high, high]])})


def dummy_tile(kit, tile):
    """A unit capacitor whose top plate is strapped down to its bottom plate in the upper margin."""
    shapes = plates(kit, tile)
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
    # the tiles' own stubs reach their plate edges, so the strap spans the gap between them
    low, high = tile.plate
    if direction == "right":
        strap = box(kit.top_plate, high, tile.centre - half, tile.pitch + low, tile.centre + half)
    elif direction == "up":
        strap = box(kit.top_plate, tile.centre - half, high, tile.centre + half, tile.pitch + low)
    else:
        raise ValueError(f"unknown join direction {direction}")
    return template(f"join_{direction}", [[0, 0], [tile.pitch, tile.pitch]], [strap])


def _tie_via(kit, tile):
    """Inner edge of a bottom tie's via, which keeps the strap the wide top-plate space from the tile's own top
    plate, the other node."""
    own_edge = max(top_plate_edges(kit, tile)[1], tile.top[1])
    return max(tile.capacitor[1] + kit.tie_via_offset, own_edge + kit.top_plate_wide_space + kit.via_enclosure)


def tie_tab(kit, tile):
    """How far a bottom tie's bottom-plate tab reaches past the plate, zero where the via lands on the plate."""
    reach = _tie_via(kit, tile) + kit.via_size[kit.vias[-1]] + kit.device_rules["via_metal_enclosure"]
    return max(0, reach - tile.plate[1])


def _tab_space(kit):
    """The space that a tab's end, a strap's width long, keeps from other bottom-plate metal under the
    wide-line rules, zero where none applies."""
    return max((space for layers, width, space, run in kit.wide_spaces
                if kit.bottom_plate in layers and kit.route_width > max(width, run)), default=0)


def bottom_tie(kit, tile, direction):
    """A narrow top-plate strap from the neighbouring tile in the given direction down onto this tile's
    bottom plate.

    The strap leaves the neighbour's top plate near its corner, clear of the fence on the gap between the
    tiles, and ends over the bottom-plate margin beside the capacitor, where a via takes it down.
    """
    half = kit.route_width // 2
    via = kit.vias[-1]
    size = kit.via_size[via]
    middle = tile.top[0] + kit.tie_strap_offset
    # drawn for a neighbour on the right, then turned
    via_low = _tie_via(kit, tile)
    # the strap runs on into the neighbour's stub on the tile's centre line, so that where it passes below
    # the neighbour's top plate no neck or notch forms
    end = tile.pitch + tile.centre - kit.stub_width // 2
    shapes = [(kit.top_plate, via_low - kit.via_enclosure, middle - half, end, middle + half),
              (via, via_low, middle - size // 2, via_low + size, middle + size // 2)]

    # a bottom-plate tab under the strap reaches the via where it lies beyond the plate
    tab = tie_tab(kit, tile)
    if tab:
        shapes.append((kit.bottom_plate, tile.plate[1] - size, middle - half, tile.plate[1] + tab, middle + half))
    turn = {"right": lambda x, y: (x, y), "left": lambda x, y: (tile.pitch - x, y),
            "up": lambda x, y: (y, x), "down": lambda x, y: (y, tile.pitch - x)}
    if direction not in turn:
        raise ValueError(f"unknown tie direction {direction}")
    rects = []
    for layer, x1, y1, x2, y2 in shapes:
        (a, b), (c, d) = turn[direction](x1, y1), turn[direction](x2, y2)
        rects.append(box(layer, a, b, c, d))
    return template(f"bottom_tie_{direction}", [[0, 0], [tile.pitch, tile.pitch]], rects)


def fence(kit, tile, kind, drop):
    """A ground bar in the gap between facing stubs of node A and node B, over a ground plane that runs to
    the ground track of a row and drops onto it.

    A vertical fence is placed at the gap line's crossing with the bottom of its row, and drop is that row's
    ground track. A horizontal fence is placed at the left end of its gap line segment, and drop is the
    ground track of the row below, which the plane reaches down the gap line at the segment's left end.
    """
    half = kit.shield_width // 2
    reach = kit.stub_width // 2 + kit.fence_overhang
    # the plane stops short of a tie's tab by the wide-line space, because the tab's end runs a strap's width
    # beside it
    plane = kit.shield_span // 2
    tab = tie_tab(kit, tile)
    if tab:
        plane = min(plane, kit.gap // 2 - tab - _tab_space(kit))
    via3, via2 = kit.vias[-1], kit.vias[-2]
    size3, size2 = kit.via_size[via3], kit.via_size[via2]
    if kit.shield_via_pitch < size3 + kit.shield_gap:
        raise ValueError("the shield via pitch leaves no room between vias")
    if kind == "vertical":
        bar = (-half, tile.centre - reach, half, tile.centre + reach)
        planes = [(-plane, min(bar[1], drop - plane), plane, max(bar[3], drop + plane))]
        landing = (0, drop)
    elif kind == "horizontal":
        bar = (tile.centre - reach, -half, tile.centre + reach, half)
        planes = [(-plane, -plane, bar[2], plane), (-plane, drop - tile.pitch - plane, plane, plane)]
        landing = (0, drop - tile.pitch)
    else:
        raise ValueError(f"unknown fence kind {kind}")

    shapes = [box(kit.top_plate, *bar)] + [box(kit.shield_plane, *piece) for piece in planes]
    shapes.append(box(via2, landing[0] - size2 // 2, landing[1] - size2 // 2, landing[0] + size2 // 2,
                      landing[1] + size2 // 2))
    along = (bar[1], bar[3]) if kind == "vertical" else (bar[0], bar[2])
    position = along[0] + kit.shield_via_margin
    while position + size3 + kit.shield_via_margin <= along[1]:
        if kind == "vertical":
            shapes.append(box(via3, -size3 // 2, position, size3 // 2, position + size3))
        else:
            shapes.append(box(via3, position, -size3 // 2, position + size3, size3 // 2))
        position += kit.shield_via_pitch
    extent = [min(shape.xy[0][0] for shape in shapes), min(shape.xy[0][1] for shape in shapes),
              max(shape.xy[1][0] for shape in shapes), max(shape.xy[1][1] for shape in shapes)]
    return template(f"fence_{kind}_{drop}", [extent[:2], extent[2:]], shapes)


def via(kit, name):
    """One via cut centred on the origin."""
    half = kit.via_size[name] // 2
    return template(f"{name}_cut", [[-half, -half], [half, half]], [box(name, -half, -half, half, half)])


def _stretch(start, end, side, before, after):
    """A box along the axis from start to end, widened by side and lengthened by before and after."""
    (x1, y1), (x2, y2) = start, end
    if x1 == x2:
        sign = 1 if y2 >= y1 else -1
        low, high = sorted((y1 - sign * before, y2 + sign * after))
        return kdb.Box(x1 - side, low, x1 + side, high)
    sign = 1 if x2 >= x1 else -1
    low, high = sorted((x1 - sign * before, x2 + sign * after))
    return kdb.Box(low, y1 - side, high, y1 + side)


def _boxes(region):
    return [polygon.bbox() for polygon in region.decompose_trapezoids_to_region().each()]


def route_tree(kit, tile, route, bottom_edge, cell):
    """A node's route along the gap lines, with a shield line each side and a shield plane under it.

    The shield stops short of each strap that the route ends on, and is open at the bottom edge.
    """
    pitch = tile.pitch
    half = kit.route_width // 2
    inner = half + kit.shield_gap
    outer = inner + kit.shield_width
    trim = kit.stub_width // 2 + kit.top_plate_wide_space
    wire, cover, clear = kdb.Region(), kdb.Region(), kdb.Region()

    for kind, i, j in sorted(route.edges):
        start = (i * pitch, j * pitch)
        end = (i * pitch, (j + 1) * pitch) if kind == "up" else ((i + 1) * pitch, j * pitch)
        wire.insert(_stretch(start, end, half, half, half))
        cover.insert(_stretch(start, end, outer, outer, outer))
        clear.insert(_stretch(start, end, inner, inner, inner))

    start, end = (route.exit * pitch, pitch), (route.exit * pitch, bottom_edge)
    wire.insert(_stretch(start, end, half, half, 0))
    cover.insert(_stretch(start, end, outer, outer, 0))
    clear.insert(_stretch(start, end, inner, inner, outer))

    for (kind, column, row), (i, j) in route.taps:
        middle = (((column + 1) * pitch, row * pitch + tile.centre) if kind == "h"
                  else (column * pitch + tile.centre, (row + 1) * pitch))
        start = (i * pitch, j * pitch)
        wire.insert(_stretch(start, middle, half, half, 0))
        cover.insert(_stretch(start, middle, outer, outer, -trim))
        clear.insert(_stretch(start, middle, inner, inner, trim + outer))

    wire.merge()
    cover.merge()
    lines = cover - clear
    shapes = [box(kit.top_plate, item.left, item.bottom, item.right, item.top) for item in _boxes(wire)]
    shapes += [box(kit.shield_plane, item.left, item.bottom, item.right, item.top) for item in _boxes(cover)]

    # shield vias along each straight piece of line, down to the plane
    via = kit.vias[-1]
    size = kit.via_size[via]
    for item in _boxes(lines):
        shapes.append(box(kit.top_plate, item.left, item.bottom, item.right, item.top))
        vertical = item.width() == kit.shield_width and item.height() > item.width()
        horizontal = item.height() == kit.shield_width and item.width() > item.height()
        if not (vertical or horizontal):
            continue
        low, high = (item.bottom, item.top) if vertical else (item.left, item.right)
        middle = (item.left + item.right) // 2 if vertical else (item.bottom + item.top) // 2
        position = low + kit.shield_via_margin
        while position + size + kit.shield_via_margin <= high:
            if vertical:
                shapes.append(box(via, middle - size // 2, position, middle + size // 2, position + size))
            else:
                shapes.append(box(via, position, middle - size // 2, position + size, middle + size // 2))
            position += kit.shield_via_pitch

    extent = (wire + cover).bbox()
    return template(cell, [[extent.left, extent.bottom], [extent.right, extent.top]], shapes)
