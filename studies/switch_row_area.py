import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from culvert_grid import kits  # noqa: E402
from culvert_grid.blocks import plan, switches  # noqa: E402
from culvert_grid.placement import parse_vector  # noqa: E402


def main():
    kit = kits.load("sky130")
    halves = [("msb" if bit.node == "A" else "lsb") + "_" + bit.name[-1] for bit in plan.switched(parse_vector(plan.VECTOR))]
    units = [bit.units for bit in plan.switched(parse_vector(plan.VECTOR))]
    # node A and node B each have a reset switch
    needed = list(zip(halves, units)) + [("reset", 8), ("reset", 8)]
    print("studies/switch_row_area.py: the switch cells of one cdac8 side")
    print()
    print("| cell | units | width (um) | height (um) | area (um2) |")
    print("|---|---|---|---|---|")
    total = 0.0
    for kind, count in needed:
        built = switches.build_switch(kit, f"{kind}_switch_{count}", (kind, count))
        extent = built.cell.bbox()
        width, height = extent.width() * kit.dbu_um, extent.height() * kit.dbu_um
        total += width * height
        print(f"| {kind} | {count} | {width:.1f} | {height:.1f} | {width * height:,.0f} |")
    print()
    print(f"one side: {total:,.0f} um2 of switch cells")


if __name__ == "__main__":
    main()
