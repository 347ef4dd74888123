from dataclasses import dataclass

from culvert_grid.primitives import box, template


@dataclass(frozen=True)
class Finger:
    """Where a transistor's terminals lie in its cell, for the block that wires it."""

    width: int
    fingers: int
    columns: tuple
    gates: tuple
    gate_bar: tuple
    extent: tuple


def _column(kit, left, low, high):
    """Contacts, local interconnect, mcons and met1 of one source or drain column between low and high."""
    rules, layer = kit.device_rules, kit.device_layers
    contact, pitch = rules["contact"], rules["contact_pitch"]
    count = max(1, (high - low - contact) // pitch + 1)
    first = (low + high - (count - 1) * pitch - contact) // 2
    shapes = [box(layer["licon"], left, first + index * pitch, left + contact, first + index * pitch + contact)
              for index in range(count)]
    return shapes + _stack(kit, left, first - rules["li_enclosure"], first + (count - 1) * pitch + contact
                           + rules["li_enclosure"])


def _stack(kit, left, low, high):
    """Local interconnect from low to high over a contact column at left, mcons on it and met1 over them."""
    rules, layer = kit.device_rules, kit.device_layers
    contact, mcon, mcon_pitch = rules["contact"], rules["mcon"], rules["mcon_pitch"]
    middle = (low + high) // 2
    li_low, li_high = min(low, middle - rules["li_length"] // 2), max(high, middle + rules["li_length"] // 2)
    count = max(1, (li_high - li_low - mcon) // mcon_pitch + 1)
    first = (li_low + li_high - (count - 1) * mcon_pitch - mcon) // 2
    shapes = [box(layer["li"], left, li_low, left + contact, li_high)]
    shapes += [box(layer["mcon"], left, first + index * mcon_pitch, left + mcon, first + index * mcon_pitch + mcon)
               for index in range(count)]
    metal_low = min(first - rules["metal_enclosure_end"], middle - rules["metal_length"] // 2)
    metal_high = max(first + (count - 1) * mcon_pitch + mcon + rules["metal_enclosure_end"],
                     middle + rules["metal_length"] // 2)
    shapes.append(box(kit.collector, left - rules["metal_enclosure"], metal_low,
                      left + contact + rules["metal_enclosure"], metal_high))
    return shapes


def transistor(kit, kind, width, fingers):
    """A transistor of several fingers along x on one diffusion, with its gates joined by a contacted poly bar
    above it; columns alternate source and drain from the left."""
    if kind not in ("nfet", "pfet"):
        raise ValueError(f"unknown transistor kind {kind}")
    if fingers < 1:
        raise ValueError("a transistor needs at least one finger")
    rules, layer = kit.device_rules, kit.device_layers
    length, contact, to_gate = rules["gate_length"], rules["contact"], rules["contact_to_gate"]
    end = rules["diff_enclosure_end"] + contact + to_gate
    between = contact + 2 * to_gate
    total = 2 * end + fingers * length + (fingers - 1) * between
    shapes = [box(layer["diff"], 0, 0, total, width)]

    # source and drain columns
    columns = []
    enclosure = rules["diff_enclosure"]
    for index in range(fingers + 1):
        left = rules["diff_enclosure_end"] if index == 0 else end + index * length + (index - 1) * between + to_gate
        shapes += _column(kit, left, enclosure, width - enclosure)
        columns.append(left + contact // 2)

    # gates and their contacted bar
    bar_low = width + rules["gate_bar_gap"]
    bar_high = bar_low + contact + 2 * rules["gate_bar_enclosure"]
    gates = [end + index * (length + between) for index in range(fingers)]
    contacts = [gate + (length - contact) // 2 for gate in gates]
    reach = (contact - length) // 2 + rules["gate_bar_enclosure"]
    for gate in gates:
        shapes.append(box(layer["poly"], gate, -rules["endcap"], gate + length, bar_high))
    shapes.append(box(layer["poly"], gates[0] - reach, bar_low, gates[-1] + length + reach, bar_high))
    licon_low = bar_low + rules["gate_bar_enclosure"]
    shapes += [box(layer["licon"], left, licon_low, left + contact, licon_low + contact) for left in contacts]
    shapes.append(box(layer["npc"], contacts[0] - rules["npc_enclosure"], licon_low - rules["npc_enclosure"],
                      contacts[-1] + contact + rules["npc_enclosure"], licon_low + contact + rules["npc_enclosure"]))
    # the gate's local interconnect and met1 run along the bar, at least their minimum length
    mcon = rules["mcon"]
    mcon_low = (bar_low + bar_high - mcon) // 2
    shapes += [box(layer["mcon"], left + (contact - mcon) // 2, mcon_low, left + (contact + mcon) // 2, mcon_low + mcon)
               for left in contacts]
    middle = (contacts[0] + contacts[-1] + contact) // 2
    half = max((contacts[-1] + contact - contacts[0]) // 2 + rules["metal_enclosure"], rules["metal_length"] // 2)
    shapes.append(box(layer["li"], contacts[0], bar_low, contacts[-1] + contact, bar_high))
    shapes.append(box(kit.collector, middle - half, bar_low, middle + half, bar_high))

    # implant and well
    implant = rules["implant_enclosure"]
    shapes.append(box(layer["nsdm" if kind == "nfet" else "psdm"], -implant, -implant, total + implant, width + implant))
    if kind == "pfet":
        well = rules["nwell_enclosure"]
        shapes.append(box(layer["nwell"], -well, -well, total + well, width + well))
    cell = f"{kind}_w{width}_f{fingers}"
    extent = (min(shape.xy[0][0] for shape in shapes), min(shape.xy[0][1] for shape in shapes),
              max(shape.xy[1][0] for shape in shapes), max(shape.xy[1][1] for shape in shapes))
    finger = Finger(width, fingers, tuple(columns), tuple(left + contact // 2 for left in contacts),
                    (bar_low, bar_high), extent)
    return template(cell, [list(extent[:2]), list(extent[2:])], shapes), finger


def tap(kit, kind, length):
    """A substrate tap (p+ in the substrate) or a well tap (n+, in the n-well that its caller draws), along y."""
    if kind not in ("substrate", "well"):
        raise ValueError(f"unknown tap kind {kind}")
    rules, layer = kit.device_rules, kit.device_layers
    contact, enclosure = rules["contact"], rules["tap_enclosure"]
    width = contact + 2 * enclosure
    shapes = [box(layer["tap"], 0, 0, width, length)]
    shapes += _column(kit, enclosure, enclosure, length - enclosure)
    implant = rules["implant_enclosure"]
    shapes.append(box(layer["psdm" if kind == "substrate" else "nsdm"], -implant, -implant, width + implant,
                      length + implant))
    extent = (min(shape.xy[0][0] for shape in shapes), min(shape.xy[0][1] for shape in shapes),
              max(shape.xy[1][0] for shape in shapes), max(shape.xy[1][1] for shape in shapes))
    return template(f"{kind}_tap_{length}", [list(extent[:2]), list(extent[2:])], shapes), width


def guard_ring(kit, width, height, inset, tie):
    """A closed substrate tap ring inset into the frame of a width x height array, its contacts and local
    interconnect all round, and one tie at height tie on its left side up through met1 onto a met2 ground track, or none for None.
    """
    rules, layer = kit.device_rules, kit.device_layers
    contact, pitch, enclosure = rules["contact"], rules["contact_pitch"], rules["tap_enclosure"]
    band = contact + 2 * enclosure
    low, high = inset, inset + band
    sides = [(low, low, width - low, high), (low, height - high, width - low, height - low),
             (low, low, high, height - low), (width - high, low, width - low, height - low)]
    shapes = [box(layer["tap"], *side) for side in sides]
    implant = rules["implant_enclosure"]
    shapes += [box(layer["psdm"], left - implant, bottom - implant, right + implant, top + implant)
               for left, bottom, right, top in sides]

    # contacts and local interconnect along the middle of the band
    middle = low + enclosure
    shapes += [box(layer["li"], middle, middle, width - middle, middle + contact),
               box(layer["li"], middle, height - middle - contact, width - middle, height - middle),
               box(layer["li"], middle, middle, middle + contact, height - middle),
               box(layer["li"], width - middle - contact, middle, width - middle, height - middle)]
    for start, end, along_x, at in ((high, width - high, True, middle), (high, width - high, True, height - middle - contact),
                                    (high, height - high, False, middle), (high, height - high, False, width - middle - contact)):
        count = (end - start - contact) // pitch + 1
        first = (start + end - (count - 1) * pitch - contact) // 2
        for index in range(count):
            position = first + index * pitch
            if along_x:
                shapes.append(box(layer["licon"], position, at, position + contact, at + contact))
            else:
                shapes.append(box(layer["licon"], at, position, at + contact, position + contact))

    # tie onto the ground track
    if tie is None:
        return template(f"guard_ring_{width}_{height}_untied", [[0, 0], [width, height]], shapes)
    mcon, via = rules["mcon"], kit.vias[0]
    size = kit.via_size[via]
    centre = middle + contact // 2
    pad = max(mcon, size) // 2 + rules["via_metal_enclosure"]
    shapes += [box(layer["mcon"], centre - mcon // 2, tie - mcon // 2, centre + mcon // 2, tie + mcon // 2),
               box(kit.collector, centre - pad, tie - pad, centre + pad, tie + pad),
               box(via, centre - size // 2, tie - size // 2, centre + size // 2, tie + size // 2)]
    return template(f"guard_ring_{width}_{height}_{tie}", [[0, 0], [width, height]], shapes)
