import math
import re
from dataclasses import dataclass

from culvert_grid import BuildError

INTENTS = ("common-centroid", "interleaved", "clustered")
BUILT_INTENTS = ("common-centroid",)


@dataclass(frozen=True)
class Bit:
    name: str
    node: str
    units: int


def parse_vector(text):
    """Bits of one side from 'MSB halves / attenuation / LSB halves', such as '8:4:2:1/2/4:2:1'."""
    if not isinstance(text, str) or not re.fullmatch(r"\s*\d+(:\d+)*\s*/\s*\d+\s*/\s*\d+(:\d+)*\s*", text):
        raise BuildError(f"malformed weight vector {text!r}; expected MSB halves/attenuation/LSB halves, "
                         "such as 8:4:2:1/2/4:2:1")
    msb_text, atten_text, lsb_text = (part.strip() for part in text.split("/"))
    msb = [int(value) for value in msb_text.split(":")]
    lsb = [int(value) for value in lsb_text.split(":")]
    atten = int(atten_text)
    if any(value < 1 for value in msb + lsb + [atten]):
        raise BuildError(f"malformed weight vector {text!r}; every capacitor needs at least one unit")
    bits = []
    for index, units in enumerate(msb):
        for half in "ab":
            bits.append(Bit(f"msb{len(msb) - index}{half}", "A", units))
    bits.append(Bit("atten", "B", atten))
    for index, units in enumerate(lsb):
        for half in "ab":
            bits.append(Bit(f"lsb{len(lsb) - index}{half}", "B", units))
    return bits


def ring(position):
    return max(abs(position[0]), abs(position[1]))


def partner(position):
    return (-position[0], -position[1])


# pairs next to the centre go first beside the centre unit, then beside the units above and below it
CENTRE_ORDER = [(0, 0), (1, 0), (-1, 0), (-1, 1), (1, -1), (1, 1), (-1, -1), (0, 1), (0, -1)]


def _sweep(position):
    """Ring first, then the angle counterclockwise from straight down.

    Taken in this order, the pairs of a ring grow as two arcs, one from the bottom centre up the right side
    and its image from the top centre down the left side, so each node stays in few pieces.
    """
    if ring(position) <= 1:
        return (ring(position), CENTRE_ORDER.index(position))
    angle = math.atan2(position[0], -position[1]) % (2 * math.pi)
    return (ring(position), round(angle, 9))


# odd units of node B sit at the centre and above it, those of node A below it, so that node A keeps a way out
ODD_ORDER = {
    "B": [(0, 0), (0, 1), (1, 1), (-1, 1), (1, 0), (-1, 0), (1, -1), (0, -1), (-1, -1)],
    "A": [(0, -1), (-1, -1), (1, -1), (-1, 0), (1, 0), (-1, 1), (0, 1), (1, 1), (0, 0)],
}


def place(bits, size=None, intent="common-centroid"):
    """Unit map {(dx, dy): bit name or None} of one side, in pitches from the array centre."""
    if intent not in INTENTS:
        raise BuildError(f"unknown intent '{intent}'; known intents: {', '.join(INTENTS)}")
    if intent not in BUILT_INTENTS:
        raise BuildError(f"the {intent} intent is not built yet; built intents: {', '.join(BUILT_INTENTS)}")
    total = sum(bit.units for bit in bits)
    if size is None:
        size = math.ceil(math.sqrt(total))
        size += 1 - size % 2
    if size % 2 == 0:
        raise BuildError(f"a common-centroid array needs an odd size, not {size}")
    if total > size * size:
        raise BuildError(f"{total} units do not fit a {size} x {size} array")
    return _common_centroid(bits, size)


def _common_centroid(bits, size):
    half = size // 2
    free = {(dx, dy) for dx in range(-half, half + 1) for dy in range(-half, half + 1)}
    units = {}

    def take(position, name):
        free.discard(position)
        units[position] = name

    odd_a = []
    for node in ("B", "A"):
        for bit in bits:
            if bit.node != node or bit.units % 2 == 0:
                continue
            spot = next((position for position in ODD_ORDER[node] if position in free), None)
            if spot is None:
                raise BuildError(f"no free position within one pitch of the centre for the odd unit of {bit.name}; "
                                 f"the {len(ODD_ORDER[node])} positions there hold at most that many odd unit counts")
            take(spot, bit.name)
            if node == "A":
                odd_a.append(spot)

    remaining = {bit.name: bit.units // 2 for bit in bits}
    node_a = sorted((bit for bit in bits if bit.node == "A"), key=lambda bit: bit.units)
    node_b = sorted((bit for bit in bits if bit.node == "B"), key=lambda bit: -bit.units)

    def next_pair(candidates):
        for bit in candidates:
            if remaining[bit.name]:
                remaining[bit.name] -= 1
                return bit.name
        return None

    # node A escorts: pairs straight below the inner node A units, out to the last ring of node B
    reach = _node_b_reach(free, odd_a, sum(bit.units // 2 for bit in node_b), half)
    for position in _escorts(free, odd_a, reach):
        if position in free and partner(position) in free:
            name = next_pair(node_a)
            if name is None:
                break
            take(position, name)
            take(partner(position), name)

    def touches(position, node):
        x, y = position
        return any(units.get(spot) in members[node] for spot in ((x + 1, y), (x - 1, y), (x, y + 1), (x, y - 1)))

    def fill(candidates, node):
        """Pairs ring by ring outward, each beside units of its node where the ring allows."""
        while True:
            pairs = sorted((position for position in free
                            if partner(position) in free and position != partner(position)), key=_sweep)
            if not pairs:
                return
            inner = [position for position in pairs if ring(position) == ring(pairs[0])]
            both = [position for position in inner if touches(position, node) and touches(partner(position), node)]
            either = [position for position in inner if touches(position, node) or touches(partner(position), node)]
            spot = (both or either or inner)[0]
            name = next_pair(candidates)
            if name is None:
                return
            take(spot, name)
            take(partner(spot), name)

    # node B fills the rings outward from the centre, then node A, and dummies take what is left outside
    members = {node: {bit.name for bit in bits if bit.node == node} for node in ("A", "B")}
    fill(node_b, "B")
    fill(node_a, "A")

    # the attenuation capacitor's bottom plate joins node A, so each of its pairs swaps places with a pair of
    # another node B bit where it has no node A neighbour
    def beside_a(position):
        return touches(position, "A") and touches(partner(position), "A")

    for position in sorted(units, key=_sweep):
        if units[position] != "atten" or units.get(partner(position)) != "atten" or beside_a(position):
            continue
        swap = next((other for other in sorted(units, key=_sweep)
                     if units[other] in members["B"] and units[other] != "atten"
                     and units.get(partner(other)) == units[other] and other != partner(other) and beside_a(other)),
                    None)
        if swap is not None:
            name = units[swap]
            take(swap, "atten")
            take(partner(swap), "atten")
            take(position, name)
            take(partner(position), name)

    if any(remaining.values()):
        short = ", ".join(name for name, count in remaining.items() if count)
        raise BuildError(f"no point-symmetric positions left for {short} in a {size} x {size} array")
    for position in free:
        units[position] = None
    return units


def _escorts(free, odd_a, reach):
    """Positions straight below each inner node A unit, out to the reach of node B, in placing order."""
    chain = []
    taken = set()
    for spot in odd_a:
        position = (spot[0], spot[1] - 1)
        while ring(position) <= reach and position in free and partner(position) in free and position not in taken:
            chain.append(position)
            taken.update((position, partner(position)))
            position = (position[0], position[1] - 1)
    return chain


def _node_b_reach(free, odd_a, pairs, half):
    """The smallest ring that holds every node B pair beside the node A escorts inside it."""
    for reach in range(1, half + 1):
        left = free - {spot for position in _escorts(free, odd_a, reach) for spot in (position, partner(position))}
        room = sum(1 for position in left if ring(position) <= reach and partner(position) in left
                   and position != partner(position)) // 2
        if room >= pairs:
            return reach
    return half


def centroid(positions):
    count = len(positions)
    return (sum(x for x, _ in positions) / count, sum(y for _, y in positions) / count)
