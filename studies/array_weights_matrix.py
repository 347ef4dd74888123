import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches" / "sky130"))

import array_weights  # noqa: E402
from culvert_grid.blocks import plan  # noqa: E402

VALUE = re.compile(r"^([-+0-9.eE]+)$")


def read_netlist(text, unit_ff):
    """Capacitors of an extracted subcircuit as (net, net, farads), a MIM unit counting unit_ff."""
    capacitors = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        kind = fields[0][0].upper()
        if kind == "C":
            match = VALUE.match(fields[3]) if len(fields) >= 4 else None
            if match is None:
                raise ValueError(f"line {number}: capacitor value not in farads: {line}")
            capacitors.append((fields[1], fields[2], float(match.group(1))))
        elif kind == "X" and len(fields) >= 4 and fields[3].startswith("sky130_fd_pr__cap_mim"):
            capacitors.append((fields[1], fields[2], unit_ff * 1e-15))
        elif kind == "R":
            continue
        else:
            raise ValueError(f"line {number}: no capacitor or MIM unit: {line}")
    return capacitors


def node_a_steps(capacitors, side):
    """Node A's response to 1 V on each half's bottom plate with nodes A and B floating and all else at 0 V."""
    floating = [plan.top_net("A", side), plan.top_net("B", side)]
    nets = sorted({net for first, second, _ in capacitors for net in (first, second)} - {"0"})
    index = {net: position for position, net in enumerate(nets)}
    matrix = np.zeros((len(nets), len(nets)))
    for first, second, value in capacitors:
        for one, other in ((first, second), (second, first)):
            if one in index:
                matrix[index[one], index[one]] += value
                if other in index:
                    matrix[index[one], index[other]] -= value
    inner = [index[net] for net in floating]
    steps = []
    for half in array_weights.HALVES:
        driven = index[plan.bottom_net(half, side)]
        voltages = np.linalg.solve(matrix[np.ix_(inner, inner)], -matrix[inner, driven])
        steps.append(voltages[0])
    return np.array(steps)


def main():
    parser = argparse.ArgumentParser(description="pair weights of cdac8_array from its extracted capacitors")
    parser.add_argument("--netlist", default="build/signoff/cdac8_sky130/netlists/cdac8_array.spice")
    parser.add_argument("--log", required=True, help="run.log of the array_weights bench at the same corner")
    arguments = parser.parse_args()

    figures = array_weights.read_figures(Path(arguments.log).read_text())
    capacitors = read_netlist(Path(arguments.netlist).read_text(), figures["unit_ff"])
    print(f"studies/array_weights_matrix.py, {arguments.netlist}, C0 = {figures['unit_ff']:.3f} fF from {arguments.log}")
    print()
    print("| side | pair | matrix (LSB) | bench (LSB) | difference (relative) |")
    print("|---|---|---|---|---|")
    worst = 0.0
    for side in plan.SIDES:
        matrix = array_weights.pair_weights(node_a_steps(capacitors, side))
        bench = array_weights.pair_weights(array_weights.side_steps(figures, side))
        for index, (first, second) in enumerate(zip(matrix, bench)):
            difference = first / second - 1
            worst = max(worst, abs(difference))
            print(f"| {side} | {len(matrix) - index} | {first:.5f} | {second:.5f} | {difference:+.2e} |")
    print()
    print(f"largest difference {worst:.2e}")


if __name__ == "__main__":
    main()
