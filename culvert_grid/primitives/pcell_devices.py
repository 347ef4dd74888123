from culvert_grid import BuildError
from culvert_grid.kits import pcells
from culvert_grid.primitives import box, template
from culvert_grid.primitives.devices import Finger


def _contacts(kit, start, end, at, along_x):
    """Contacts at the kit's pitch, centred between start and end, on the line at."""
    rules, contact = kit.device_rules, kit.device_rules["contact"]
    pitch = rules["contact_pitch"]
    count = (end - start - contact) // pitch + 1
    first = (start + end - (count - 1) * pitch - contact) // 2
    shapes = []
    for index in range(count):
        position = first + index * pitch
        if along_x:
            shapes.append(box(kit.device_layers["cont"], position, at, position + contact, at + contact))
        else:
            shapes.append(box(kit.device_layers["cont"], at, position, at + contact, position + contact))
    return shapes


def via_stack(kit, x, y, layers):
    """Vias and square pads from the first metal of layers up to the last, centred on x, y."""
    shapes = []
    for lower, via, upper in zip(layers[0::2], layers[1::2], layers[2::2]):
        half = kit.via_size[via] // 2
        shapes.append(box(via, x - half, y - half, x + half, y + half))
        if upper != layers[-1]:
            pad = half + kit.device_rules["via_metal_enclosure"]
            shapes.append(box(upper, x - pad, y - pad, x + pad, y + pad))
    return shapes


def guard_ring(kit, width, height, inset, tie):
    """A closed substrate tap ring inset into the frame of a width x height array, contacted to a first metal
    band all round, and one tie at height tie on its left side up the via stack onto a ground track of the
    bottom-plate route layer, or none for None."""
    rules, layer = kit.device_rules, kit.device_layers
    contact, enclosure = rules["contact"], rules["tap_enclosure"]
    band = contact + 2 * enclosure
    low, high = inset, inset + band
    sides = [(low, low, width - low, high), (low, height - high, width - low, height - low),
             (low, low, high, height - low), (width - high, low, width - low, height - low)]
    shapes = [box(layer["diff"], *side) for side in sides]
    implant = rules["implant_enclosure"]
    shapes += [box(layer["psd"], left - implant, bottom - implant, right + implant, top + implant)
               for left, bottom, right, top in sides]

    # contacts and the first metal band along the middle of the tap
    metal, end = kit.tie_stack[2], rules["metal_enclosure_end"]
    middle = low + enclosure
    near, far = middle - end, middle + contact + end
    shapes += [box(metal, near, near, width - near, far), box(metal, near, height - far, width - near, height - near),
               box(metal, near, near, far, height - near), box(metal, width - far, near, width - near, height - near)]
    # the rows stop a contact space short of the corners, where the columns of the other sides run
    clear = high + rules["contact_pitch"] - contact
    shapes += _contacts(kit, clear, width - clear, middle, True)
    shapes += _contacts(kit, clear, width - clear, height - middle - contact, True)
    shapes += _contacts(kit, clear, height - clear, middle, False)
    shapes += _contacts(kit, clear, height - clear, width - middle - contact, False)

    if tie is None:
        return template(f"guard_ring_{width}_{height}_untied", [[0, 0], [width, height]], shapes)
    stack = kit.tie_stack[2:] + (kit.vias[0], kit.bottom_route)
    shapes += via_stack(kit, middle + contact // 2, tie, stack)
    return template(f"guard_ring_{width}_{height}_{tie}", [[0, 0], [width, height]], shapes)


PCELLS = {"nfet": "nmos", "pfet": "pmos", "substrate": "ptap1", "well": "ntap1"}


def _um(kit, length):
    return f"{length * kit.dbu_um:g}u"


def _distinct(device, layer):
    """The PCell's boxes on one layer from left to right, each once; some PCells draw a shape twice."""
    return sorted({shape[1:] for shape in device.shapes if shape[0] == layer})


def _round_up(value, grid):
    return -(-value // grid) * grid


def transistor(kit, kind, width, fingers):
    """A kit transistor of several fingers, each width wide, from the kit's PCell, with its gates joined by a
    contacted poly bar and a first metal bar above the diffusion; columns alternate source and drain from the
    left."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown transistor kind {kind}")
    if fingers < 1:
        raise ValueError("a transistor needs at least one finger")
    rules, layer = kit.device_rules, kit.device_layers
    grid = rules["finger_grid"]
    if width <= 0 or width % grid:
        raise BuildError(f"a finger {width} nm wide is no multiple of the {kit.name} finger grid of {grid} nm, "
                         "so the kit's PCell would not draw it as asked")
    pcell = PCELLS[kind]
    device = pcells.draw(kit, pcell, w=_um(kit, width * fingers), l=_um(kit, rules["gate_length"]), ng=fingers)

    # the PCell goes on where it cannot draw a finger, so count what it drew
    metal = kit.tie_stack[2]
    gates = _distinct(device, layer["poly"])
    columns = _distinct(device, metal)
    contacts = _distinct(device, layer["cont"])
    if len(gates) != fingers or len(columns) != fingers + 1:
        raise BuildError(f"the {kit.name} {pcell} PCell drew {len(gates)} gates and {len(columns)} metal columns "
                         f"for {fingers} fingers")
    for left, bottom, right, top in columns:
        if not any(left <= contact[0] and contact[2] <= right and bottom <= contact[1] and contact[3] <= top
                   for contact in contacts):
            raise BuildError(f"the {kit.name} {pcell} PCell drew a column with no contact at x = {left} nm")

    # gate contacts above the diffusion, clear of the drain and source metal
    contact, end = rules["contact"], rules["metal_enclosure_end"]
    diffusion_top = max(shape[4] for shape in device.shapes if shape[0] == layer["diff"])
    metal_top = max(column[3] for column in columns)
    contact_low = max(diffusion_top + rules["contact_to_diff"], metal_top + rules["metal_space"] + end)
    centres = [(left + right) // 2 for left, _, right, _ in gates]
    shapes = [box(name, *shape) for name, *shape in device.shapes]
    shapes += [box(layer["cont"], centre - contact // 2, contact_low, centre + contact // 2, contact_low + contact)
               for centre in centres]

    # poly bar over the gate contacts, each gate reaching it
    enclosure = rules["gate_bar_enclosure"]
    bar_low, bar_high = contact_low - enclosure, contact_low + contact + enclosure
    shapes.append(box(layer["poly"], centres[0] - contact // 2 - enclosure, bar_low,
                      centres[-1] + contact // 2 + enclosure, bar_high))
    shapes += [box(layer["poly"], left, top, right, bar_low) for left, _, right, top in gates if top < bar_low]

    # first metal bar along the gate contacts, at least the minimum metal area
    metal_low, metal_high = contact_low - end, contact_low + contact + end
    middle = (centres[0] + centres[-1]) // 2
    half = max((centres[-1] - centres[0] + contact) // 2 + end,
               -(-rules["metal_area"] // (2 * (metal_high - metal_low))))
    half = _round_up(half, rules["grid"])
    shapes.append(box(metal, middle - half, metal_low, middle + half, metal_high))

    extent = (min(shape.xy[0][0] for shape in shapes), min(shape.xy[0][1] for shape in shapes),
              max(shape.xy[1][0] for shape in shapes), max(shape.xy[1][1] for shape in shapes))
    finger = Finger(width, fingers, tuple((left + right) // 2 for left, _, right, _ in columns), tuple(centres),
                    (metal_low, metal_high), extent)
    return template(f"{pcell}_w{width}_f{fingers}", [list(extent[:2]), list(extent[2:])], shapes), finger


def tap(kit, kind, length):
    """A substrate tap (ptap1) or a well tap (ntap1, whose n-well the caller joins to the transistor's) from
    the kit's PCells, turned to run along y from the origin; returns the template and its diffusion's width."""
    if kind not in ("substrate", "well"):
        raise ValueError(f"unknown tap kind {kind}")
    rules = kit.device_rules
    across = rules["substrate_tap_width" if kind == "substrate" else "well_tap_width"]
    pcell = PCELLS[kind]
    device = pcells.draw(kit, pcell, w=_um(kit, length), l=_um(kit, across))
    if not _distinct(device, kit.device_layers["cont"]):
        raise BuildError(f"the {kit.name} {pcell} PCell drew no contacts in a tap {length} nm long")

    # the PCell draws its length along x
    shapes = [box(name, bottom, left, top, right) for name, left, bottom, right, top in device.shapes]
    extent = (min(shape.xy[0][0] for shape in shapes), min(shape.xy[0][1] for shape in shapes),
              max(shape.xy[1][0] for shape in shapes), max(shape.xy[1][1] for shape in shapes))
    return template(f"{pcell}_{length}", [list(extent[:2]), list(extent[2:])], shapes), across


def well(kit, placed):
    """The n-well box over the wells of several templates, each given with the x, y where it is placed."""
    nwell = kit.device_layers["nwell"]
    boxes = []
    for device, x, y in placed:
        for element in device.generate().native_elements.values():
            if element.layer[0] == nwell:
                (left, bottom), (right, top) = element.xy
                boxes.append((left + x, bottom + y, right + x, top + y))
    if not boxes:
        raise BuildError("none of the templates has an n-well to join")
    return (min(item[0] for item in boxes), min(item[1] for item in boxes), max(item[2] for item in boxes),
            max(item[3] for item in boxes))
