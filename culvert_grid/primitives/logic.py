from dataclasses import dataclass

from culvert_grid.primitives import box, template

# gates along x; a gate is one input driving both rows, or (n input, p input) for split gates
GATES = {
    "inv": {"gates": ["a"], "n": ["vss", "y"], "p": ["vdd", "y"]},
    "nor2": {"gates": ["a", "b"], "n": ["vss", "y", "vss"], "p": ["vdd", "mid", "y"]},
    "nand2": {"gates": ["a", "b"], "n": ["vss", "mid", "y"], "p": ["vdd", "y", "vdd"]},
    "tgate": {"gates": [("en", "en_b")], "n": ["a", "b"], "p": ["a", "b"]},
}


@dataclass(frozen=True)
class Gate:
    """A logic cell of one row: its pins as (layer, x, y), its transistors as (model, d, g, s, b, width), and
    the x of its first column where that column is a supply's, else None."""

    name: str
    width: int
    height: int
    pins: dict
    devices: tuple
    supply_x: int | None


def _rows(kit, widths):
    """y of the bottom rail, the n diffusion, the gate band, the p diffusion and the top rail."""
    rules = kit.logic_rules
    n_width, p_width = widths
    rail = rules["rail_tap"]
    n_low = rail + rules["tap_to_diff"]
    band_low = n_low + n_width
    p_low = band_low + rules["gate_band"]
    top_tap = p_low + p_width + rules["tap_to_diff"]
    return {"n": (n_low, n_low + n_width), "p": (p_low, p_low + p_width), "band": (band_low, p_low),
            "rails": ((0, rail), (top_tap, top_tap + rail)), "height": top_tap + rail}


def _rail(kit, shapes, y_low, y_high, width, implant):
    rules, layer = kit.device_rules, kit.device_layers
    contact, pitch = rules["contact"], rules["contact_pitch"]
    shapes.append(box(layer["tap"], 0, y_low, width, y_high))
    shapes.append(box(layer[implant], -rules["implant_enclosure"], y_low - rules["implant_enclosure"],
                      width + rules["implant_enclosure"], y_high + rules["implant_enclosure"]))
    middle = (y_low + y_high) // 2
    for kind, size, step in (("licon", contact, pitch), ("mcon", rules["mcon"], rules["mcon_pitch"])):
        count = (width - 2 * rules["tap_enclosure"] - size) // step + 1
        first = (width - (count - 1) * step - size) // 2
        for index in range(count):
            x = first + index * step
            shapes.append(box(layer[kind], x, middle - size // 2, x + size, middle + size // 2))
    shapes.append(box(layer["li"], 0, middle - contact // 2 - rules["li_enclosure"], width,
                      middle + contact // 2 + rules["li_enclosure"]))
    shapes.append(box(kit.collector, 0, y_low, width, y_high))
    return middle


def gate(kit, kind, n_width, p_width):
    """A one-row CMOS cell: n devices over the ground rail, p devices under the supply rail in the n-well,
    gates joined across the band between them and contacted there on li1."""
    spec = GATES[kind]
    rules, logic, layer = kit.device_rules, kit.logic_rules, kit.device_layers
    contact, length = rules["contact"], rules["gate_length"]
    to_gate, edge = logic["contact_to_gate"], rules["diff_enclosure_end"]
    rows = _rows(kit, (n_width, p_width))
    pitch = contact + 2 * to_gate + length
    columns = [edge + index * pitch for index in range(len(spec["n"]))]
    gates = [column + contact + to_gate for column in columns[:-1]]
    diff_right = columns[-1] + contact + edge
    margin = logic["side_margin"]
    width = diff_right + 2 * margin
    columns = [column + margin for column in columns]
    gates = [gate_x + margin for gate_x in gates]
    shapes = []

    # rails with their taps
    bottom = _rail(kit, shapes, *rows["rails"][0], width, "psdm")
    top = _rail(kit, shapes, *rows["rails"][1], width, "nsdm")
    well = rules["nwell_enclosure"]
    shapes.append(box(layer["nwell"], -well, rows["p"][0] - well, width + well, rows["height"] + well))

    # diffusions and their implants
    implant = rules["implant_enclosure"]
    # implants run to the cell edges, so that they merge with the next cell's
    for row, name in (("n", "nsdm"), ("p", "psdm")):
        low, high = rows[row]
        shapes.append(box(layer["diff"], margin, low, margin + diff_right, high))
        shapes.append(box(layer[name], 0, low - implant, width, high + implant))

    # contacts in every column, each on its own li strip
    strips = {}
    for row in ("n", "p"):
        low, high = rows[row]
        count = max(1, (high - low - 2 * rules["diff_enclosure"] - contact) // rules["contact_pitch"] + 1)
        first = (low + high - (count - 1) * rules["contact_pitch"] - contact) // 2
        for column, net in zip(columns, spec[row]):
            for index in range(count):
                y = first + index * rules["contact_pitch"]
                shapes.append(box(layer["licon"], column, y, column + contact, y + contact))
            strip_low = first - rules["li_enclosure"]
            strip_high = first + (count - 1) * rules["contact_pitch"] + contact + rules["li_enclosure"]
            # supply columns run on to their rail
            if net == "vss":
                strip_low = bottom
            if net == "vdd":
                strip_high = top
            strips[row, column] = [strip_low, strip_high, net]

    # a net in both rows of one column crosses the band on li, other shared nets on met1 above the gates
    pins = {}
    band_low, band_high = rows["band"]
    crossing = band_high - logic["band_metal"]
    for column in columns:
        n_net, p_net = strips["n", column][2], strips["p", column][2]
        if n_net == p_net:
            strips["n", column][1] = strips["p", column][0]
    for net in sorted({net for row in ("n", "p") for net in spec[row]} - {"vss", "vdd", "mid"}):
        places = [(row, column) for (row, column), strip in strips.items() if strip[2] == net]
        if len({column for _, column in places}) == 1:
            pins[net] = (layer["li"], places[0][1] + contact // 2, (band_low + band_high) // 2)
            continue
        mcon, enclosure = rules["mcon"], rules["metal_enclosure_end"]
        xs = []
        for row, column in places:
            y = (rows[row][0] + rows[row][1]) // 2
            shapes.append(box(layer["mcon"], column, y - mcon // 2, column + mcon, y + mcon // 2))
            low, high = sorted((y, crossing))
            shapes.append(box(kit.collector, column - enclosure, low - mcon // 2 - enclosure,
                              column + contact + enclosure, high + mcon // 2 + enclosure))
            xs.append(column)
        shapes.append(box(kit.collector, min(xs) - enclosure, crossing - mcon // 2 - enclosure,
                          max(xs) + contact + enclosure, crossing + mcon // 2 + enclosure))
        pins[net] = (kit.collector, min(xs) + contact // 2, crossing)
    for (row, column), (low, high, net) in strips.items():
        shapes.append(box(layer["li"], column, low, column + contact, high))

    # gates, contacted in the band on li1
    pad = contact + 2 * rules["gate_bar_enclosure"]
    for gate_x, inputs in zip(gates, spec["gates"]):
        split = isinstance(inputs, tuple)
        centre = gate_x + length // 2
        levels = ([("n", inputs[0], band_low + logic["pad_offset"]), ("p", inputs[1], band_high - logic["pad_offset"] - pad)]
                  if split else [("both", inputs, band_low + logic["pad_offset"])])
        for row, name, pad_low in levels:
            low = rows["n"][0] - rules["endcap"] if row in ("n", "both") else pad_low
            high = rows["p"][1] + rules["endcap"] if row in ("p", "both") else pad_low + pad
            shapes.append(box(layer["poly"], gate_x, low, gate_x + length, high))
            half = contact // 2 + logic["pad_enclosure"]
            shapes.append(box(layer["poly"], centre - half, pad_low, centre + half, pad_low + pad))
            licon_low = pad_low + rules["gate_bar_enclosure"]
            shapes.append(box(layer["licon"], centre - contact // 2, licon_low, centre + contact // 2, licon_low + contact))
            shapes.append(box(layer["npc"], centre - contact // 2 - rules["npc_enclosure"],
                              licon_low - rules["npc_enclosure"], centre + contact // 2 + rules["npc_enclosure"],
                              licon_low + contact + rules["npc_enclosure"]))
            shapes.append(box(layer["li"], centre - contact // 2, pad_low, centre + contact // 2, pad_low + pad))
            pins[name] = (layer["li"], centre, pad_low + pad // 2)
    pins["vss"] = (kit.collector, width // 2, (rows["rails"][0][0] + rows["rails"][0][1]) // 2)
    pins["vdd"] = (kit.collector, width // 2, (rows["rails"][1][0] + rows["rails"][1][1]) // 2)

    # one transistor a gate and row
    devices = []
    for index, inputs in enumerate(spec["gates"]):
        for row, model, body in (("n", kit.nfet_model, "vss"), ("p", kit.pfet_model, "vdd")):
            name = inputs if not isinstance(inputs, tuple) else inputs[0 if row == "n" else 1]
            drain, source = spec[row][index + 1], spec[row][index]
            devices.append((model, drain, name, source, body, n_width if row == "n" else p_width))
    cell = f"{kind}_{n_width}_{p_width}"
    supply_x = columns[0] + contact // 2 if spec["n"][0] == "vss" and spec["p"][0] == "vdd" else None
    return template(cell, [[0, 0], [width, rows["height"]]], shapes), Gate(cell, width, rows["height"], pins,
                                                                           tuple(devices), supply_x)
