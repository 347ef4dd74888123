from culvert_grid.blocks.cdac8 import VECTOR
from culvert_grid.placement import parse_vector

BITS = [bit.name for bit in parse_vector(VECTOR) if bit.name != "atten"]
LSB_UNITS = {bit.name: bit.units for bit in parse_vector(VECTOR) if bit.name.startswith("lsb")}


def ports():
    names = []
    for side in "pn":
        names += [f"top{side}", f"mid{side}"] + [f"{bit}_{side}" for bit in BITS]
    return names + ["vss"]


def standin(unit_ff, atten_ff, parasitic_ff):
    """A cdac8_array subcircuit; parasitic_ff maps each side to its node B capacitance to vss."""
    lines = [f".subckt cdac8_array {' '.join(ports())}"]
    for side in "pn":
        for bit, units in LSB_UNITS.items():
            lines.append(f"C{bit}{side} mid{side} {bit}_{side} {units * unit_ff}f")
        lines.append(f"Catten{side} mid{side} top{side} {atten_ff}f")
        lines.append(f"Cparasitic{side} mid{side} vss {parasitic_ff[side]}f")
        lines.append(f"Cmsb{side} top{side} msb4a_{side} {8 * unit_ff}f")
    lines.append(".ends cdac8_array")
    return "\n".join(lines) + "\n"
