from culvert_grid.placement import parse_vector

# capacitor arrays by cell, each with its weight vector; cdac8's is the block's own
ARRAYS = {"cdac8_array": "8:4:2:1/2/4:2:1", "cdac10_array": "16:8:4:2:1/2/8:4:2:1"}
VECTOR = ARRAYS["cdac8_array"]
SIDES = ("p", "n")
GROUND = "vss"
ATTENUATION = "atten"


def top_net(node, side):
    """Node A of a side is its comparator input, node B the top plate of its LSB array."""
    return f"{'top' if node == 'A' else 'mid'}{side}"


def bottom_net(bit, side):
    """The attenuation capacitor's bottom plate is part of node A; every other bit has its own net."""
    return top_net("A", side) if bit == ATTENUATION else f"{bit}_{side}"


def switched(bits):
    return [bit for bit in bits if bit.name != ATTENUATION]


def top_nets():
    return [top_net(node, side) for side in SIDES for node in ("A", "B")]


def array_ports(bits):
    """Ports of a capacitor array in netlist order: per side node A, node B and the switched bits, then ground."""
    ports = []
    for side in SIDES:
        ports += [top_net("A", side), top_net("B", side)] + [bottom_net(bit.name, side) for bit in switched(bits)]
    return ports + [GROUND]


def array_nets(vector):
    return set(array_ports(parse_vector(vector)))


def net(role, side):
    """The net of a role on one side: a node ('A' or 'B'), a bit's bottom plate, or ground."""
    if role == GROUND:
        return GROUND
    if role in ("A", "B"):
        return top_net(role, side)
    return bottom_net(role, side)
