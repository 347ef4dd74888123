BITS = ["msb4a", "msb4b", "msb3a", "msb3b", "msb2a", "msb2b", "msb1a", "msb1b",
        "lsb3a", "lsb3b", "lsb2a", "lsb2b", "lsb1a", "lsb1b"]
LSB_UNITS = {"lsb3a": 4, "lsb3b": 4, "lsb2a": 2, "lsb2b": 2, "lsb1a": 1, "lsb1b": 1}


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
