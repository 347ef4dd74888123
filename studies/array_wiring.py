import argparse
import sys
from collections import defaultdict
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from culvert_grid.blocks import plan  # noqa: E402
from culvert_grid.placement import parse_vector  # noqa: E402


def wiring(text):
    """Extracted wiring capacitance in fF between each pair of nets, the MIM units left out."""
    pairs = defaultdict(float)
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or not fields[0].upper().startswith("C"):
            continue
        if len(fields) < 4:
            raise ValueError(f"line {number}: capacitor without a value: {line}")
        pairs[frozenset(fields[1:3])] += float(fields[3]) * 1e15
    return pairs


def main():
    parser = argparse.ArgumentParser(description="wiring capacitance of each bit of cdac8_array to nodes A and B")
    parser.add_argument("--netlist", default="build/signoff/cdac8_sky130/netlists/cdac8_array.spice")
    parser.add_argument("--side", default=plan.SIDES[0], choices=plan.SIDES)
    arguments = parser.parse_args()

    pairs = wiring(Path(arguments.netlist).read_text())
    side = arguments.side
    print(f"studies/array_wiring.py, {arguments.netlist}, side {side}")
    print()
    print("| bit | units | to its own node per unit (fF) | to the other node (fF) |")
    print("|---|---|---|---|")
    for bit in plan.switched(parse_vector(plan.VECTOR)):
        net = plan.bottom_net(bit.name, side)
        own = plan.top_net(bit.node, side)
        other = plan.top_net("B" if bit.node == "A" else "A", side)
        print(f"| {bit.name} | {bit.units} | {pairs[frozenset((net, own))] / bit.units:.2f} "
              f"| {pairs[frozenset((net, other))]:.3f} |")
    print()
    print(f"node A to node B beside the attenuation units: {pairs[frozenset((plan.top_net('A', side), plan.top_net('B', side)))]:.2f} fF")


if __name__ == "__main__":
    main()
