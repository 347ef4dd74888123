from culvert_grid.blocks import plan
from culvert_grid.placement import parse_vector

BITS = parse_vector(plan.VECTOR)
PORTS = plan.array_ports(BITS)


def standin(unit_ff, atten_ff, parasitic_ff, extra=()):
    """A cdac8_array subcircuit; parasitic_ff maps each side to its node B capacitance to vss, and extra
    holds more capacitors as (net, net, fF)."""
    lines = [f".subckt cdac8_array {' '.join(PORTS)}"]
    lines += [f"Cextra{index} {first} {second} {value}f" for index, (first, second, value) in enumerate(extra)]
    for side in plan.SIDES:
        node_b = plan.top_net("B", side)
        for bit in plan.switched(BITS):
            lines.append(f"C{bit.name}{side} {plan.top_net(bit.node, side)} {plan.bottom_net(bit.name, side)} "
                         f"{bit.units * unit_ff}f")
        lines.append(f"C{plan.ATTENUATION}{side} {node_b} {plan.bottom_net(plan.ATTENUATION, side)} {atten_ff}f")
        lines.append(f"Cparasitic{side} {node_b} {plan.GROUND} {parasitic_ff[side]}f")
    lines.append(".ends cdac8_array")
    return "\n".join(lines) + "\n"
