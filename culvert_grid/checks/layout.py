from collections import Counter
from fractions import Fraction

import klayout.db as kdb

from culvert_grid.blocks.plan import GROUND, SIDES, bottom_net, top_net, top_nets
from culvert_grid.checks.inputs import CheckError, bits, field, kit_of, load_cell, load_report, pair, pitch, sides, size, text
from culvert_grid.checks.nets import Nets, inner_point

# a shield line lies within the kit's shield gap and this much more of the node
SHIELD_MARGIN_UM = 0.6


def _expected_units(report):
    """{bottom-plate net: (units, top-plate net)} of every bit on both sides."""
    return {bottom_net(bit.name, side): (bit.units, top_net(bit.node, side))
            for side in SIDES for bit in bits(report)}


def _net(name):
    return name or "an unnamed net"


def _capacitors(count):
    return f"{count} capacitor{'' if count == 1 else 's'}"


def unit_count(gds, report, kit=None):
    """Capacitors counted on the GDS by bottom-plate net against the report's weight vector."""
    report = load_report(report)
    sides(report)
    expected = _expected_units(report)
    nets = Nets(gds, report, kit)
    nets.require(nets.capacitor, nets.bottom_plate)

    failures = []
    counts = Counter()
    wrong_top = Counter()
    stray = Counter()
    for capacitor in nets.capacitors():
        if not capacitor.plate:
            failures.append(f"{nets.capacitor} at {nets.box(capacitor.box)} has no {nets.bottom_plate} bottom plate")
        elif capacitor.bottom in expected:
            counts[capacitor.bottom] += 1
            if capacitor.top != expected[capacitor.bottom][1]:
                wrong_top[capacitor.bottom, capacitor.top] += 1
        elif capacitor.bottom == GROUND:
            if capacitor.top != GROUND:
                stray[GROUND, capacitor.top] += 1
        else:
            stray[capacitor.bottom, capacitor.top] += 1

    for bottom, (units, _) in expected.items():
        if counts[bottom] != units:
            failures.append(f"{bottom}: {_capacitors(counts[bottom])} on the GDS, the vector gives {units}")
    for (bottom, top), count in sorted(wrong_top.items(), key=str):
        failures.append(f"{bottom}: {_capacitors(count)} with the top plate on {_net(top)}, "
                        f"not {expected[bottom][1]}")
    for (bottom, top), count in sorted(stray.items(), key=str):
        failures.append(f"{_capacitors(count)} with the bottom plate on {_net(bottom)} "
                        f"and the top plate on {_net(top)}, which no bit of the vector uses")
    return failures


def _footprints(nets):
    """Bottom plates under capacitors, each with the names of the nets on its plates.

    A plate under capacitors whose top plates differ carries no top-plate name.
    """
    plates = nets.flat(nets.bottom_plate).overlapping(nets.flat(nets.capacitor))
    capacitors = nets.capacitors()
    found = []
    for polygon in plates.each():
        under = [capacitor for capacitor in capacitors if polygon.inside(capacitor.box.center())]
        tops = {capacitor.top for capacitor in under}
        names = ({tops.pop()} if len(tops) == 1 else set()) | {capacitor.bottom for capacitor in under}
        found.append((polygon.bbox(), names - {None}))
    return plates, found


def _join_windows(plates, footprints, name):
    """Gaps between facing bottom plates whose tiles both carry the named net, on either plate."""
    windows = kdb.Region()
    windows.merged_semantics = False
    ours = [box for box, names in footprints if name in names]
    for first in ours:
        for second in ours:
            low_x, high_x = max(first.left, second.left), min(first.right, second.right)
            low_y, high_y = max(first.bottom, second.bottom), min(first.top, second.top)
            if first.right < second.left and low_y < high_y:
                windows.insert(kdb.Box(first.right, low_y, second.left, high_y))
            if first.top < second.bottom and low_x < high_x:
                windows.insert(kdb.Box(low_x, first.top, high_x, second.bottom))

    # a window with another plate inside it does not face two plates directly
    facing = windows.not_overlapping(plates)
    facing.merged_semantics = True
    return facing.merged()


def _uncovered(intervals, low, high):
    gaps = []
    reach = low
    for start, end in sorted(intervals):
        if start > reach:
            gaps.append((reach, min(start, high)))
        reach = max(reach, end)
        if reach >= high:
            break
    if reach < high:
        gaps.append((reach, high))
    return [(start, end) for start, end in gaps if start < end]


def _turn(first, corner, second):
    return (corner.x - first.x) * (second.y - corner.y) - (corner.y - first.y) * (second.x - corner.x)


def _outside(start, end):
    """Unit normal on the outside of a clockwise hull edge, which is its left."""
    dx, dy = end.x - start.x, end.y - start.y
    return (-(dy > 0) + (dy < 0), (dx > 0) - (dx < 0))


def _edges(piece):
    """Each hull edge of a piece, whether it is a cap, and its inward corners at start and end.

    A cap is an edge between two outward corners that is shorter than both edges next to it, such as the
    end of a straight route.
    """
    points = list(piece.each_point_hull())
    count = len(points)
    for index in range(count):
        before, start, end, after = (points[(index + offset) % count] for offset in (-1, 0, 1, 2))
        length = start.distance(end)
        # hulls run clockwise, so an outward corner turns right and an inward one left
        cap = (_turn(before, start, end) < 0 and _turn(start, end, after) < 0
               and length < before.distance(start) and length < end.distance(after))
        inward = {}
        if _turn(before, start, end) > 0:
            inward[start] = _outside(before, start)
        if _turn(start, end, after) > 0:
            inward[end] = _outside(end, after)
        yield kdb.Edge(start, end), cap, inward


def _reaches(box, corner, direction, reach):
    """Whether a box touches the far side of a corner square in one direction."""
    if direction[0]:
        return (box.right if direction[0] > 0 else box.left) == corner.x + reach * direction[0]
    return (box.top if direction[1] > 0 else box.bottom) == corner.y + reach * direction[1]


def _corner_closed(lines, corner, normal, other, reach):
    """Whether one line turns through the square outside an inward corner, joining the lines of both edges."""
    square = kdb.Region(kdb.Box(corner, kdb.Point(corner.x + reach * (normal[0] + other[0]),
                                                  corner.y + reach * (normal[1] + other[1]))))
    for part in (lines & square).merged().each():
        box = part.bbox()
        if _reaches(box, corner, normal, reach) and _reaches(box, corner, other, reach):
            return True
    return False


def _side_gaps(piece, lines, reach, cut):
    """Stretches of the sides of a piece with no shield line within reach, as (side, low, high).

    An edge where the piece was cut from a tile or a join window, or where it meets the cell's edge, is an
    end rather than a side and needs no line, as is a cap. Next to an inward corner the line turns with the
    route, so the last reach of an edge there is shielded when a line fills the corner's square.
    """
    gaps = []
    for edge, cap, inward in _edges(piece):
        if edge.dx() == 0:
            low, high = sorted((edge.p1.y, edge.p2.y))
            x = edge.p1.x
            side, strip, rim = (("left", kdb.Box(x - reach, low, x, high), kdb.Box(x - 1, low, x, high))
                                if edge.dy() > 0 else
                                ("right", kdb.Box(x, low, x + reach, high), kdb.Box(x, low, x + 1, high)))
        elif edge.dy() == 0:
            low, high = sorted((edge.p1.x, edge.p2.x))
            y = edge.p1.y
            side, strip, rim = (("above", kdb.Box(low, y, high, y + reach), kdb.Box(low, y, high, y + 1))
                                if edge.dx() > 0 else
                                ("below", kdb.Box(low, y - reach, high, y), kdb.Box(low, y - 1, high, y)))
        else:
            raise CheckError(f"a top-plate shape has an edge at an angle, from {edge.p1} to {edge.p2}")
        if cap or (kdb.Region(rim) - cut).is_empty():
            continue
        vertical = edge.dx() == 0
        spans = [(part.bbox().bottom, part.bbox().top) if vertical else (part.bbox().left, part.bbox().right)
                 for part in (lines & kdb.Region(strip)).each()]
        normal = _outside(edge.p1, edge.p2)
        for corner, other in inward.items():
            if _corner_closed(lines, corner, normal, other, reach):
                position = corner.y if vertical else corner.x
                spans.append((position - reach, position) if position == high else (position, position + reach))
        gaps += [(side, start, end) for start, end in _uncovered(spans, low, high)]
    return gaps


def shield(gds, report, kit=None):
    """Every shape of node A or node B outside the unit tiles is top plate that runs between ground lines
    over a ground plane.

    The unit tiles are the bottom-plate footprints and the join windows, the gaps between two facing
    bottom plates whose tiles both carry the net of the shape. A node without a label fails.
    """
    report = load_report(report)
    sides(report)
    nets = Nets(gds, report, kit)
    nets.require(nets.top_plate)
    expected = top_nets()
    routes = nets.named(lambda name: any(part in expected for part in name.split("+")))
    routed = nets.region_of(routes, nets.top_plate)
    if routed.is_empty():
        raise CheckError(f"cell {nets.name} has no {nets.top_plate} shape on a top-plate net")

    ground = nets.named(lambda name: name == GROUND)
    plane = nets.region_of(ground, nets.bottom_plate)
    lines = nets.region_of(ground, nets.top_plate)
    plates, footprints = _footprints(nets)
    # a line whose near edge lies exactly at the limit only touches the strip, so the strip reaches 1 dbu further
    reach_um = nets.kit.shield_gap * nets.kit.dbu_um + SHIELD_MARGIN_UM
    reach = round(reach_um / nets.dbu) + 1

    # a net that lost its label is invisible to the shape checks below, so it fails here
    labelled = nets.label_names()
    failures = [f"{name}: no label on cell {nets.name}, so its shield cannot be checked"
                for name in expected if name not in labelled]
    # beyond the cell's edge lies the pin end of a route
    frame = kdb.Region(nets.cell.bbox().enlarged(1, 1)) - kdb.Region(nets.cell.bbox())
    for net in sorted(routes, key=nets.net_name):
        name = nets.net_name(net)
        tiles = plates + _join_windows(plates, footprints, name)
        outside = nets.region_of([net], nets.top_plate) - tiles
        ends = tiles + frame
        for layer in nets.metals:
            if layer == nets.top_plate:
                continue
            for piece in (nets.region_of([net], layer) - plates).each():
                failures.append(f"{name} {layer} at {nets.box(piece.bbox())}: outside the tiles the node runs "
                                f"on {nets.top_plate} only, inside its shield")
        for piece in outside.each():
            where = f"{name} {nets.top_plate} at {nets.box(piece.bbox())}"
            bare = kdb.Region(piece) - plane
            if not bare.is_empty():
                failures.append(f"{where}: no {GROUND} {nets.bottom_plate} beneath {nets.box(bare.bbox())}")
            for side, start, end in _side_gaps(piece, lines, reach, ends):
                along = "y" if side in ("left", "right") else "x"
                failures.append(f"{where}: no {GROUND} {nets.top_plate} within {round(reach_um, 3)} um on its {side} "
                                f"from {along} = {nets.um(start)} to {nets.um(end)} um")
    return failures


def dummy_ring(gds, report, kit=None):
    """Every position of the ring around each side's interior holds a capacitor with both plates on ground."""
    report = load_report(report)
    interior = size(report)
    column_pitch, row_pitch = pitch(report)
    centres = {side: pair(field(data, "centroid_nm", f"side {side}"), f"centroid_nm of side {side}")
               for side, data in sides(report).items()}
    nets = Nets(gds, report, kit)
    nets.require(nets.capacitor, nets.bottom_plate)
    scale = Fraction(1) / Fraction(repr(1000 * nets.dbu))

    failures = []
    last = interior + 1
    for side, (centre_x, centre_y) in centres.items():
        for column in range(last + 1):
            for row in range(last + 1):
                if column not in (0, last) and row not in (0, last):
                    continue
                offset_x, offset_y = Fraction(2 * column - last, 2), Fraction(2 * row - last, 2)
                x = centre_x + offset_x * column_pitch
                y = centre_y + offset_y * row_pitch
                point = kdb.Point(round(x * scale), round(y * scale))
                where = (f"side {side} dummy ring position ({float(offset_x):+g}, {float(offset_y):+g}) pitches "
                         f"from the array centroid, at {nets.point(point)},")
                top = nets.net_at(nets.capacitor, point)
                plate = nets.net_at(nets.bottom_plate, point)
                if top is None:
                    failures.append(f"{where} holds no capacitor")
                elif plate is None:
                    failures.append(f"{where} holds {nets.capacitor} with no {nets.bottom_plate} bottom plate")
                else:
                    wrong = [f"{part} plate on {_net(nets.net_name(net))}" for part, net in
                             (("top", top), ("bottom", plate)) if nets.net_name(net) != GROUND]
                    if wrong:
                        failures.append(f"{where} has its {' and its '.join(wrong)}, not on {GROUND}")
    return failures


def _side_arrays(nets):
    """{side: bounding box of its capm shapes}, and the x that divides the sides.

    The sides divide at the widest gap between columns of capacitors. Of two equal gaps the one nearer the middle
    divides them.
    """
    capacitors = nets.flat(nets.capacitor)
    columns = []
    for left, right in sorted((polygon.bbox().left, polygon.bbox().right) for polygon in capacitors.each()):
        if columns and left <= columns[-1][1]:
            columns[-1][1] = max(columns[-1][1], right)
        else:
            columns.append([left, right])
    if len(columns) < 2:
        raise CheckError(f"the {nets.capacitor} shapes of cell {nets.name} form one block, with no gap between sides")

    middle = columns[0][0] + columns[-1][1]
    gaps = [(low[1], high[0]) for low, high in zip(columns, columns[1:])]
    start, end = max(gaps, key=lambda gap: (gap[1] - gap[0], -abs(gap[0] + gap[1] - middle)))
    split = (start + end) // 2
    extent = capacitors.bbox()
    halves = (kdb.Box(extent.left, extent.bottom, split, extent.top),
              kdb.Box(split, extent.bottom, extent.right, extent.top))
    return {side: (capacitors & kdb.Region(half)).bbox() for side, half in zip(SIDES, halves)}, split


def _holes(polygon):
    return [kdb.Polygon(list(polygon.each_point_hole(index))) for index in range(polygon.holes())]


def _unclosed(nets, taps, side, array, split):
    """Why no tap ring closes around a side's array."""
    centre = array.center()
    for polygon in taps.each():
        for hole in _holes(polygon):
            if hole.inside(centre):
                outside = (kdb.Region(array) - kdb.Region(hole)).bbox()
                return (f"side {side}: the tap ring at {nets.box(polygon.bbox())} does not enclose the array, "
                        f"{nets.capacitor} at {nets.box(outside)} lies outside its hole")

    left = side == SIDES[0]
    near = kdb.Region([polygon for polygon in taps.each() if (polygon.bbox().center().x < split) == left])
    if near.is_empty():
        return f"side {side}: no tap ring around the array at {nets.box(array)}"
    return (f"side {side}: the tap ring at {nets.box(near.bbox())} is open, no tap shape closes around "
            f"the array at {nets.box(array)}")


def _taps_of(kit, diffusion, region):
    """The substrate taps in a tap-layer region: all of it, and on a kit that marks taps by implant, only where
    that implant covers it outside the n-well and no gate crosses it. region(name) gives a layer's region."""
    if not kit.tap_implant:
        return diffusion
    # diffusion that a gate crosses is a transistor's, and so is a ring drawn into it
    gates = region(kit.device_layers["poly"])
    return (diffusion.not_interacting(gates) & region(kit.tap_implant)) - region(kit.device_layers["nwell"])


def substrate_taps(kit, layout, cell):
    """Merged substrate tap of a cell."""
    def region(name):
        return kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layers[name]))).merged()

    return _taps_of(kit, region(kit.tie_stack[0]), region).merged()


def _tie_extractor(kit, layout, cell):
    """Nets of the tie stack, from the tap up to the lowest metal of the array."""
    extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, cell, []))
    stack = [extractor.make_layer(layout.layer(*kit.layers[name]), name) for name in kit.tie_stack]
    # a kit that marks its taps by implant draws its channels on the same layer, so only the substrate tap
    # starts the stack, and no net runs on through a transistor
    if kit.tap_implant:
        stack[0] = _taps_of(kit, stack[0], lambda name: extractor.make_layer(layout.layer(*kit.layers[name]), name))
        extractor.register(stack[0], "substrate_taps")
    for lower, upper in zip(stack, stack[1:]):
        extractor.connect(lower)
        extractor.connect(lower, upper)
    extractor.connect(stack[-1])
    extractor.extract_netlist()
    return extractor, stack


def guard_ring(gds, report, kit=None):
    """Each side's array lies inside a closed ring of substrate tap that is contacted up to the array's lowest
    metal on ground.

    A side's array is the bounding box of its capm shapes. Its ring is a tap shape with a hole that holds the whole
    box, and the ring is tied when the kit's tie stack carries its tap to that metal labelled as ground and as no
    other net.
    """
    report = load_report(report)
    sides(report)
    nets = Nets(gds, report, kit)
    nets.require(nets.capacitor)
    # the tie stack ends on the lowest metal of the array
    metal = nets.metals[0]
    taps = substrate_taps(nets.kit, nets.layout, nets.cell)
    if taps.is_empty():
        layer, datatype = nets.kit.layers[nets.kit.tie_stack[0]]
        raise CheckError(f"cell {nets.name} has no tap shapes ({layer}/{datatype}), so no side has a guard ring")
    extractor, stack = _tie_extractor(nets.kit, nets.layout, nets.cell)

    failures = []
    arrays, split = _side_arrays(nets)
    for side, array in arrays.items():
        rings = [polygon for polygon in taps.each()
                 if any((kdb.Region(array) - kdb.Region(hole)).is_empty() for hole in _holes(polygon))]
        if not rings:
            failures.append(_unclosed(nets, taps, side, array, split))
            continue

        ring = rings[0]
        net = extractor.probe_net(stack[0], inner_point(ring))
        reached = extractor.shapes_of_net(net, stack[-1], True) if net is not None else kdb.Region()
        names = {nets.net_name(nets.net_at(metal, inner_point(polygon))) for polygon in reached.each()} - {None}
        if names != {GROUND}:
            found = f"{metal} on {', '.join(sorted(names))}" if names else f"no labelled {metal}"
            failures.append(f"side {side}: the tap ring at {nets.box(ring.bbox())} is not tied to {GROUND}, "
                            f"its tap reaches {found}")
    return failures


def switch_ring(gds, report, kit=None):
    """Every transistor of a block lies inside one closed ring of substrate tap, tied to ground, that holds no
    capacitor.

    The block is the cell the report names as its block. The diffusion of its transistors (diff, not tap) must
    lie in one hole of a tap shape with no capacitor in that hole, and the ring is tied when the kit's tie stack
    carries its tap to the switch cells' first metal, which carries a ground label and no other.
    """
    report = load_report(report)
    block = text(report, "block")
    kit = kit_of(report, kit)
    layout, cell = load_cell(gds, block)
    # the switch cells label their ground rail on their own first metal
    metal = kit.switch_rules.get("device_metal", kit.collector)
    if metal not in kit.tie_stack:
        raise CheckError(f"the {kit.name} tie stack does not reach {metal}, where the switch rows label ground")
    diffusion = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layers[kit.device_layers["diff"]]))).merged()
    taps = substrate_taps(kit, layout, cell)
    # on a kit that marks its taps by implant the diffusion layer holds the taps too, and a transistor's
    # diffusion is the part that a gate crosses
    if kit.tap_implant:
        gates = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layers[kit.device_layers["poly"]])))
        diffusion = diffusion.interacting(gates)
    capacitors = kdb.Region(cell.begin_shapes_rec(layout.layer(*kit.layers[kit.capacitor]))).merged()
    if diffusion.is_empty():
        raise CheckError(f"cell {block} holds no transistor diffusion, so it has no switch row to check")
    if taps.is_empty():
        return [f"cell {block} has no tap shapes, so no ring holds its switches"]

    extent = diffusion.bbox()
    dbu = layout.dbu
    where = f"({extent.left * dbu:.3f}, {extent.bottom * dbu:.3f}) to ({extent.right * dbu:.3f}, {extent.top * dbu:.3f}) um"
    rings = []
    for polygon in taps.each():
        for hole in _holes(polygon):
            inside = kdb.Region(hole)
            if (diffusion - inside).is_empty():
                rings.append((polygon, inside))
    if not rings:
        return [f"the transistors of {block}, {where}, lie in no closed tap ring"]
    ring, hole = rings[0]
    if not (capacitors & hole).is_empty():
        found = (capacitors & hole).bbox()
        return [f"the tap ring round the transistors of {block} also holds capacitors at "
                f"({found.left * dbu:.3f}, {found.bottom * dbu:.3f}) um, so it is not the switch row's own"]

    extractor, stack = _tie_extractor(kit, layout, cell)
    net = extractor.probe_net(stack[0], inner_point(ring))
    reached = extractor.shapes_of_net(net, stack[kit.tie_stack.index(metal)], True) if net is not None else kdb.Region()
    labels = kdb.Texts(cell.begin_shapes_rec(layout.layer(*kit.layers[f"{metal}.label"])))
    names = {label.string for label in labels.each()
             if not reached.interacting(kdb.Region(label.bbox().enlarged(1, 1))).is_empty()}
    if names != {GROUND}:
        found = f"{metal} labelled {', '.join(sorted(names))}" if names else f"no labelled {metal}"
        return [f"the tap ring round the transistors of {block} is not tied to {GROUND}, its tap reaches {found}"]
    return []
