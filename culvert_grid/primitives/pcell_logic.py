import math

from culvert_grid import BuildError
from culvert_grid.kits import pcells
from culvert_grid.primitives import box, template
from culvert_grid.primitives.logic import GATES, Gate
from culvert_grid.primitives.pcell_devices import PCELLS, _distinct, _um

RULES = ("rail_tap", "tap_to_diff", "gate_band", "pad", "pad_offset", "pad_enclosure", "poly_space", "pin_space",
         "side_margin")


def _logic_rules(kit):
    missing = [name for name in RULES if name not in kit.logic_rules]
    if missing:
        raise BuildError(f"kit {kit.name} lacks logic cell entries: {', '.join(missing)}")
    return kit.logic_rules


def _distance(first, second):
    across = max(0, second[0] - first[2], first[0] - second[2])
    along = max(0, second[1] - first[3], first[1] - second[3])
    return math.hypot(across, along)


def _clear(rect, net, placed, space):
    """Whether rect keeps space from every placed (net, rect) of another net."""
    return all(_distance(rect, other) >= space for name, other in placed if name != net)


def _row(kit, kind, width, fingers, y):
    """One row's transistors as one PCell of several fingers, its diffusion's bottom at y: its shapes, and its
    metal columns and its gates from left to right, each as (left, bottom, right, top)."""
    rules, layer = kit.device_rules, kit.device_layers
    grid = rules["finger_grid"]
    if width <= 0 or width % grid:
        raise BuildError(f"a finger {width} nm wide is no multiple of the {kit.name} finger grid of {grid} nm, "
                         "so the kit's PCell would not draw it as asked")
    pcell = PCELLS[kind]
    device = pcells.draw(kit, pcell, w=_um(kit, width * fingers), l=_um(kit, rules["gate_length"]), ng=fingers)

    # the PCell goes on where it cannot draw a finger, so count what it drew
    gates = _distinct(device, layer["poly"])
    columns = _distinct(device, kit.tie_stack[2])
    contacts = _distinct(device, layer["cont"])
    if len(gates) != fingers or len(columns) != fingers + 1:
        raise BuildError(f"the {kit.name} {pcell} PCell drew {len(gates)} gates and {len(columns)} metal columns "
                         f"for {fingers} fingers")
    for left, bottom, right, top in columns:
        if not any(left <= contact[0] and contact[2] <= right and bottom <= contact[1] and contact[3] <= top
                   for contact in contacts):
            raise BuildError(f"the {kit.name} {pcell} PCell drew a column with no contact at x = {left} nm")
    shapes = [(name, left, bottom + y, right, top + y) for name, left, bottom, right, top in device.shapes]
    return (shapes, [(left, bottom + y, right, top + y) for left, bottom, right, top in columns],
            [(left, bottom + y, right, top + y) for left, bottom, right, top in gates])


def _tap(kit, kind, length, rail):
    """A substrate or well tap PCell along x, as long as given and as high as the rail."""
    pcell = PCELLS[kind]
    device = pcells.draw(kit, pcell, w=_um(kit, length), l=_um(kit, rail))
    if not _distinct(device, kit.device_layers["cont"]):
        raise BuildError(f"the {kit.name} {pcell} PCell drew no contacts in a tap {length} nm long")
    return list(device.shapes)


def _extent(shapes, name):
    found = [shape for shape in shapes if shape[0] == name]
    return min(shape[2] for shape in found), max(shape[4] for shape in found)


def _pad_places(index, columns, rules):
    """Left edges of a gate contact, nearest first: each just clear of the column on its right for pads left of
    the gate, just clear of the column on its left for pads right of it, the columns' positions carried on past
    the row's ends."""
    pitch = columns[1][0] - columns[0][0]
    first, column = columns[0][0], columns[0][2] - columns[0][0]
    space, contact = rules["metal_space"], rules["contact"]
    places = []
    for step in range(len(columns) + 1):
        after = first + (index + 1 - step) * pitch
        before = first + (index + step) * pitch + column
        places.append(("left", after - space - contact))
        places.append(("right", before + space))
    return places


def gate(kit, kind, n_width, p_width):
    """A one-row CMOS cell from the kit's transistor and tap PCells: n devices over the ground rail, p devices
    under the supply rail in the n-well, each row one PCell of a finger a gate.

    The band between the rows holds two levels of pads, the lower one next to the n row and the upper one next
    to the p row. A net of both rows crosses the band on the first metal in its own column, or jogs along the
    upper level from its n column to its p column. Each gate is contacted on a poly pad at the nearest place of
    its level that keeps clear of those crossings: a gate joined across the band on the lower level, or on the
    upper one where the lower is full, and a split gate's n part on the lower level and its p part on the upper.
    """
    if kind not in GATES:
        raise BuildError(f"unknown logic cell '{kind}'; known cells: {', '.join(GATES)}")
    spec = GATES[kind]
    logic = _logic_rules(kit)
    rules, layer = kit.device_rules, kit.device_layers
    metal, contact, space = kit.tie_stack[2], rules["contact"], rules["metal_space"]
    rail, pad, offset = logic["rail_tap"], logic["pad"], logic["pad_offset"]
    fingers = len(spec["gates"])

    # rows and pad levels
    n_low = rail + logic["tap_to_diff"]
    n_high = n_low + n_width
    p_low = n_high + logic["gate_band"]
    p_high = p_low + p_width
    height = p_high + logic["tap_to_diff"] + rail
    levels = {"n": (n_high + offset, n_high + offset + pad), "p": (p_low - offset - pad, p_low - offset)}
    if levels["p"][0] - levels["n"][1] < offset:
        raise BuildError(f"a gate band of {logic['gate_band']} nm holds no two levels of {pad} nm pads")

    # transistors, one PCell a row
    n_shapes, n_columns, n_gates = _row(kit, "nfet", n_width, fingers, n_low)
    p_shapes, p_columns, p_gates = _row(kit, "pfet", p_width, fingers, p_low)
    if ([column[0] for column in n_columns] != [column[0] for column in p_columns]
            or [item[0] for item in n_gates] != [item[0] for item in p_gates]):
        raise BuildError(f"the {kit.name} nmos and pmos PCells put their fingers at different places")
    shapes = n_shapes + p_shapes
    wires, polys, pins = [], [], {}

    # columns; one of a row's own nets, such as a stack's middle, is widened to the first metal's least area
    for row, columns, other in (("n", n_columns, "p"), ("p", p_columns, "n")):
        for (left, bottom, right, top), net in zip(columns, spec[row]):
            wires.append((net, (left, bottom, right, top)))
            if net == "vss":
                wires.append((net, (left, rail // 2, right, bottom)))
            elif net == "vdd":
                wires.append((net, (left, top, right, height - rail // 2)))
            elif net not in spec[other] and (right - left) * (top - bottom) < rules["metal_area"]:
                half = -(-rules["metal_area"] // (2 * (top - bottom) * rules["grid"])) * rules["grid"]
                middle = (left + right) // 2
                widened = (middle - half, bottom, middle + half, top)
                if not _clear(widened, net, wires, space):
                    raise BuildError(f"net {net} of {kind} has no room for the first metal's area in its column")
                wires.append((net, widened))

    # band crossings
    jogs = {}
    upper = levels["p"]
    for net in sorted(set(spec["n"]) & set(spec["p"]) - {"vss", "vdd"}):
        if spec["n"].count(net) != 1 or spec["p"].count(net) != 1:
            raise BuildError(f"net {net} of {kind} has more than one column in a row")
        low = n_columns[spec["n"].index(net)]
        high = p_columns[spec["p"].index(net)]
        if low[0] == high[0]:
            route = [(low[0], low[3], low[2], high[1])]
        else:
            jog = (min(low[0], high[0]), upper[0], max(low[2], high[2]), upper[1])
            route = [(low[0], low[3], low[2], upper[1]), jog, (high[0], upper[0], high[2], high[1])]
            jogs[net] = jog
        if not all(_clear(piece, net, wires, space) for piece in route):
            raise BuildError(f"net {net} of {kind} finds no clear way across the gate band")
        wires += [(net, piece) for piece in route]
        if net in jogs:
            continue

        # pin pad on the upper level
        sides = [(low[0], upper[0], low[0] + pad, upper[1]), (low[2] - pad, upper[0], low[2], upper[1])]
        place = next((side for side in sides if _clear(side, net, wires, space)), None)
        if place is None:
            raise BuildError(f"net {net} of {kind} finds no room for its pin in the gate band")
        wires.append((net, place))
        pins[net] = (metal, (place[0] + place[2]) // 2, (place[1] + place[3]) // 2)

    # gate polys
    requests = []
    for index, (inputs, n_gate, p_gate) in enumerate(zip(spec["gates"], n_gates, p_gates)):
        left, right = n_gate[0], n_gate[2]
        if isinstance(inputs, tuple):
            parts = [(inputs[0], ("n",), (left, n_gate[3], right, levels["n"][1])),
                     (inputs[1], ("p",), (left, levels["p"][0], right, p_gate[1]))]
        else:
            parts = [(inputs, ("n", "p"), (left, n_gate[3], right, p_gate[1]))]
        for name, allowed, line in parts:
            polys.append((name, line))
            requests.append((index, name, allowed, line))

    # gate contacts
    enclosure = logic["pad_enclosure"]
    for index, name, allowed, line in requests:
        found = None
        for level in allowed:
            low, high = levels[level]
            middle = (low + high) // 2
            for side, contact_left in _pad_places(index, n_columns, rules):
                plate = ((contact_left + contact - pad, low, contact_left + contact, high) if side == "left"
                         else (contact_left, low, contact_left + pad, high))
                poly = (min(contact_left - enclosure, line[0]), low, max(contact_left + contact + enclosure, line[2]),
                        high)
                if _clear(plate, name, wires, space) and _clear(poly, name, polys, logic["poly_space"]):
                    found = plate, poly, (contact_left, middle - contact // 2, contact_left + contact,
                                          middle + contact // 2)
                    break
            if found:
                break
        if not found:
            raise BuildError(f"gate {name} of {kind} finds no room for its contact in the gate band")
        plate, poly, cut = found
        wires.append((name, plate))
        polys.append((name, poly))
        shapes.append((layer["cont"], *cut))
        pins[name] = (metal, (plate[0] + plate[2]) // 2, (plate[1] + plate[3]) // 2)

    # a jog's pin on a pad over the jog, at an end or a pin space from a gate pin, wherever it is farthest from
    # the gate pins, so that vias and risers dropped on the pins keep apart
    gate_xs = [pins[name][1] for _, name, _, _ in requests]
    for net, (left, bottom, right, top) in jogs.items():
        ends = [left + pad // 2, right - pad // 2]
        spaced = [x + step for x in gate_xs for step in (-logic["pin_space"], logic["pin_space"])]
        plates = [(x - pad // 2, bottom, x + pad // 2, top) for x in ends + spaced if left <= x <= right]
        plates = [plate for plate in plates if _clear(plate, net, wires, space)]
        if not plates:
            raise BuildError(f"net {net} of {kind} finds no room for its pin on its jog")
        plate = max(plates, key=lambda item: min(abs((item[0] + item[2]) // 2 - x) for x in gate_xs))
        wires.append((net, plate))
        pins[net] = (metal, (plate[0] + plate[2]) // 2, (bottom + top) // 2)

    # cell width
    core = {layer["diff"], layer["poly"], layer["cont"], metal}
    drawn = [shape[1:] for shape in shapes if shape[0] in core] + [rect for _, rect in wires + polys]
    margin = logic["side_margin"]
    shift = margin - min(rect[0] for rect in drawn)
    step = rules["finger_grid"]
    width = -(-(max(rect[2] for rect in drawn) + shift + margin) // step) * step
    shapes = [(name, left + shift, bottom, right + shift, top) for name, left, bottom, right, top in shapes]
    shapes += [(metal, left + shift, bottom, right + shift, top) for _, (left, bottom, right, top) in wires]
    shapes += [(layer["poly"], left + shift, bottom, right + shift, top) for _, (left, bottom, right, top) in polys]
    pins = {name: (pin_layer, x + shift, y) for name, (pin_layer, x, y) in pins.items()}

    # taps under the rails
    # The tap PCells put contacts as close as 70 nm to their ends, so they stop a margin short of the cell's
    # edges, which keeps abutting cells' contacts apart.
    taps = {}
    for kind_of_tap, y in (("substrate", 0), ("well", height - rail)):
        taps[kind_of_tap] = [(name, left + margin, bottom + y, right + margin, top + y)
                             for name, left, bottom, right, top in _tap(kit, kind_of_tap, width - 2 * margin, rail)]
        shapes += taps[kind_of_tap]
        shapes.append((metal, 0, y, width, y + rail))

    # implants and the n-well run the whole width, so that they merge with the next cell's
    psd, nwell = layer["psd"], layer["nwell"]
    for low, high in (_extent(taps["substrate"], psd), _extent(p_shapes, psd)):
        shapes.append((psd, 0, low, width, high))
    shapes.append((nwell, 0, _extent(p_shapes, nwell)[0], width, _extent(taps["well"], nwell)[1]))

    # one transistor a gate and row
    devices = []
    for index, inputs in enumerate(spec["gates"]):
        for row, model, body in (("n", kit.nfet_model, "vss"), ("p", kit.pfet_model, "vdd")):
            name = inputs if not isinstance(inputs, tuple) else inputs[0 if row == "n" else 1]
            devices.append((model, spec[row][index + 1], name, spec[row][index], body,
                            n_width if row == "n" else p_width))
    pins["vss"] = (metal, width // 2, rail // 2)
    pins["vdd"] = (metal, width // 2, height - rail // 2)
    cell = f"{kind}_{n_width}_{p_width}"
    supply_x = None
    if spec["n"][0] == "vss" and spec["p"][0] == "vdd":
        supply_x = (n_columns[0][0] + n_columns[0][2]) // 2 + shift
    rects = [box(name, left, bottom, right, top) for name, left, bottom, right, top in shapes]
    return template(cell, [[0, 0], [width, height]], rects), Gate(cell, width, height, pins, tuple(devices), supply_x)
