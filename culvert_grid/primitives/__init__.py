import numpy as np
from laygo2.object.physical import Pin, VirtualInstance
from laygo2.object.template import UserDefinedTemplate


def tile_frame(kit):
    """Edges of the bottom plate, capacitor and top plate inside one pitch cell."""
    plate = kit.GAP // 2
    capacitor = plate + kit.PLATE_MARGIN
    return {
        "plate": (plate, plate + kit.UNIT_SIDE + 2 * kit.PLATE_MARGIN),
        "capacitor": (capacitor, capacitor + kit.UNIT_SIDE),
        "top": (capacitor + kit.TOP_INSET, capacitor + kit.UNIT_SIDE - kit.TOP_INSET),
        "centre": capacitor + kit.UNIT_SIDE // 2,
    }


def unit_tile_template(kit):
    """laygo2 template of the unit tile: one pitch cell with the top-plate pin in its centre."""
    frame = tile_frame(kit)
    low, high = frame["top"]

    def bbox(params=None):
        return np.array([[0, 0], [kit.PITCH, kit.PITCH]])

    def pins(params=None):
        return {"top": Pin(xy=np.array([[low, low], [high, high]]), layer=[kit.TOP_PLATE, "pin"], netname="top")}

    def generate(name=None, shape=None, pitch=None, transform="R0", params=None):
        return VirtualInstance(name=name, xy=np.array([0, 0]), libname="culvert_grid", cellname="unit_tile",
                               native_elements={}, transform=transform, pins=pins(params))

    return UserDefinedTemplate(name="unit_tile", bbox_func=bbox, pins_func=pins, generate_func=generate)


def draw_unit_tile(drawing, kit, x0, y0, stubs=(), tie=False, exit_y=None, exit_side="left"):
    """One capacitor tile at (x0, y0); a tied tile has both plates on one net (a dummy)."""
    frame = tile_frame(kit)
    plate_low, plate_high = frame["plate"]
    cap_low, cap_high = frame["capacitor"]
    top_low, top_high = frame["top"]
    centre = frame["centre"]
    drawing.rect(kit.BOTTOM_PLATE, x0 + plate_low, y0 + plate_low, x0 + plate_high, y0 + plate_high)
    drawing.rect(kit.CAPACITOR, x0 + cap_low, y0 + cap_low, x0 + cap_high, y0 + cap_high)
    drawing.rect(kit.TOP_PLATE, x0 + top_low, y0 + top_low, x0 + top_high, y0 + top_high)

    # top-plate contacts
    via = kit.RULES["via3.size"]
    reach = (kit.UNIT_SIDE - 2 * kit.TOP_INSET - 2 * 300 - via) // kit.VIA3_PITCH
    for i in range(-(reach // 2), reach // 2 + 1):
        for j in range(-(reach // 2), reach // 2 + 1):
            x = x0 + centre + i * kit.VIA3_PITCH
            y = y0 + centre + j * kit.VIA3_PITCH
            drawing.rect("via3", x - via // 2, y - via // 2, x + via // 2, y + via // 2)

    # joins to the neighbouring tiles
    half = kit.STUB_WIDTH // 2
    for side in stubs:
        if side == "left":
            drawing.rect(kit.TOP_PLATE, x0, y0 + centre - half, x0 + top_low, y0 + centre + half)
        elif side == "right":
            drawing.rect(kit.TOP_PLATE, x0 + top_high, y0 + centre - half, x0 + kit.PITCH, y0 + centre + half)
        elif side == "bottom":
            drawing.rect(kit.TOP_PLATE, x0 + centre - half, y0, x0 + centre + half, y0 + top_low)
        elif side == "top":
            drawing.rect(kit.TOP_PLATE, x0 + centre - half, y0 + top_high, x0 + centre + half, y0 + kit.PITCH)
        else:
            raise ValueError(f"unknown stub side {side}")

    # dummy tie: top plate down to the bottom plate in the upper margin
    if tie:
        y_via = y0 + cap_high + kit.TIE_VIA_OFFSET
        for x in (centre - 2000, centre, centre + 2000):
            drawing.rect("via3", x0 + x - via // 2, y_via, x0 + x + via // 2, y_via + via)
        drawing.rect(kit.TOP_PLATE, x0 + centre - 2200, y0 + top_high - 100, x0 + centre + 2200, y_via + via + 100)

    # bottom-plate exit onto its track
    if exit_y is not None:
        size = kit.RULES["via2.size"]
        if exit_side == "left":
            x = x0 + plate_low + kit.EXIT_VIA_OFFSET
        else:
            x = x0 + plate_high - kit.EXIT_VIA_OFFSET - size
        drawing.rect("via2", x, exit_y - size // 2, x + size, exit_y + size // 2)
        return x, x + size
    return None


def draw_shielded_route(drawing, kit, x_centre, y_top, y_bottom, shield_top):
    """A vertical top-plate route with a shield line on each side and a shield plane under it."""
    half = kit.ROUTE_WIDTH // 2
    inner = half + kit.SHIELD_GAP
    outer = inner + kit.SHIELD_WIDTH
    drawing.rect(kit.TOP_PLATE, x_centre - half, y_bottom, x_centre + half, y_top)
    drawing.rect(kit.SHIELD_PLANE, x_centre - outer, y_bottom, x_centre + outer, shield_top)
    via = kit.RULES["via3.size"]
    for sign in (-1, 1):
        left, right = sorted((x_centre + sign * inner, x_centre + sign * outer))
        drawing.rect(kit.TOP_PLATE, left, y_bottom, right, shield_top)
        middle = (left + right) // 2
        y = shield_top - 300 - via
        while y >= y_bottom + 300:
            drawing.rect("via3", middle - via // 2, y, middle + via // 2, y + via)
            y -= kit.SHIELD_VIA_PITCH
    return x_centre - outer, x_centre + outer
