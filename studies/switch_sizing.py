import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from culvert_grid import kits  # noqa: E402
from culvert_grid.blocks import plan  # noqa: E402
from culvert_grid.blocks.devices import TransistorCell  # noqa: E402
from culvert_grid.placement import parse_vector  # noqa: E402
from culvert_grid.primitives import logic  # noqa: E402
from culvert_grid.views import spice  # noqa: E402

# corners of the specification: fet corner, supply, temperature, resistor and capacitor corners
CORNERS = (("tt", "tt", 1.8, 27, "nom", "typical"), ("ss_hot", "ss", 1.62, 125, "high", "high"),
           ("ff_cold", "ff", 1.98, -40, "low", "low"))
STEP_PS = 5
START_NS = 1.0
STOP_NS = 12.0
NODE_B_PARASITIC_FF = 30.0
LIMIT_NS = 5.0


def header(root, corner):
    _, fets, vdd, temp, resistors, capacitors = corner
    combined = root / "libs.tech" / "combined"
    rescap = {"typical": "res_typical__cap_typical", "high": "res_high__cap_high", "low": "res_low__cap_low"}[capacitors]
    lines = [".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1", ".param process_mc_factor=1",
             ".param mismatch_factor=1"]
    lines += [f".include {combined}/continuous/{name}.spice" for name in (
        f"parameters_fet_{fets}", f"parameters_res_{resistors}", f"parameters_cap_{capacitors if capacitors != 'typical' else 'nom'}",
        "models_global", "models_fet", "models_bjt", "models_diodes", "models_resistors", "models_capacitors")]
    lines += [f".include {combined}/corners/{fets}.spice", f".include {combined}/corners/{fets}/specialized_cells.spice",
              f".include {combined}/rescap/{rescap}.spice", f".include {combined}/rescap/{rescap}__lin.spice",
              f".temp {temp}", f".param vdd={vdd}"]
    return lines


def gate_subckts(kit):
    """The logic cells of the library as subcircuits, from their own device lists."""
    lines = []
    for kind in ("inv", "nor2"):
        _, gate = logic.gate(kit, kind, kit.switch_rules["logic_n"], kit.switch_rules["logic_p"])
        cell = TransistorCell(kind, kit, tuple(sorted(gate.pins)), list(gate.devices), None, None)
        lines += spice.transistor_netlist(cell).splitlines()
    return lines


def deck(root, corner, unit_n, unit_p):
    """One side of cdac8 with every plate on its switches; pair 7's a half moves from vrefp to vrefn through
    the break-before-make driver."""
    kit = kits.load("sky130")
    side_um = kit.unit_side * kit.dbu_um
    length = kit.device_rules["gate_length"] * kit.dbu_um
    lines = ["pair 7 settling of one cdac8 side through unit-scaled switches"] + header(root, corner) + gate_subckts(kit)
    lines += ["Vdd vdd 0 {vdd}", "Vrefp vrefp 0 {vdd}", "Vrefn vrefn 0 0", "Vss vss 0 0",
              f"Vc c 0 pwl(0 0 {START_NS}n 0 {START_NS + 0.05}n {{vdd}})",
              "Ra a 0 1e15", "Rb b 0 1e15", f"Cp b 0 {NODE_B_PARASITIC_FF}f"]
    for bit in parse_vector(plan.VECTOR):
        top = "a" if bit.node == "A" else "b"
        for index in range(bit.units):
            lines.append(f"XC{bit.name}{index} {top if bit.name != plan.ATTENUATION else 'b'} "
                         f"{'a' if bit.name == plan.ATTENUATION else 'p_' + bit.name} {kit.capacitor_model} "
                         f"w={side_um:g} l={side_um:g}")
        if bit.name == plan.ATTENUATION:
            continue
        # a halves rest at vrefp, b halves at vrefn, in the recycling state
        held = "0" if bit.name.endswith("a") else "vdd"
        if bit.name == "msb4a":
            gates = ("gp", "gn")
        else:
            gates = (held, held)
        lines += [f"XP{bit.name} p_{bit.name} {gates[0]} vrefp vdd {kit.pfet_model} w={unit_p * bit.units:g} l={length:g}",
                  f"XN{bit.name} p_{bit.name} {gates[1]} vrefn vss {kit.nfet_model} w={unit_n * bit.units:g} l={length:g}"]

    # break-before-make: each switch gate waits, through a delay, for the other switch's own gate to turn off
    lines += ["Xcb c vdd vss cb inv", "Xn cb dp vdd vss gn nor2", "Xp c dn vdd vss pen nor2", "Xgp pen vdd vss gp inv",
              "Xd1 gn vdd vss dn1 inv", "Xd2 dn1 vdd vss dn inv",
              "Xd3 gp vdd vss dp1 inv", "Xd4 dp1 vdd vss dp2 inv", "Xd5 dp2 vdd vss dp inv"]
    lines += [".ic v(a)={vdd/2} v(b)={vdd/2}", ".option method=gear", ".control", "set num_threads=1",
              f"tran {STEP_PS}p {STOP_NS}n 0 {STEP_PS}p", "wrdata wave.txt v(a) v(gp) v(gn)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistance_deck(root, corner, unit_n, unit_p):
    kit = kits.load("sky130")
    length = kit.device_rules["gate_length"] * kit.dbu_um
    lines = ["on-resistance of one unit switch"] + header(root, corner)
    lines += ["Vdd vdd 0 {vdd}", "Vsn sn 0 0.01", "Vsp sp 0 {vdd-0.01}",
              f"XN sn vdd 0 0 {kit.nfet_model} w={unit_n:g} l={length:g}",
              f"XP sp 0 vdd vdd {kit.pfet_model} w={unit_p:g} l={length:g}",
              ".control", "set num_threads=1", "op", "print 0.01/i(vsn) 0.01/i(vsp)",
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run(text, folder):
    path = Path(folder) / "deck.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, capture_output=True, text=True, timeout=600)
    if done.returncode != 0:
        sys.exit(f"ngspice failed:\n{done.stdout[-3000:]}\n{done.stderr[-3000:]}")
    return done.stdout


def settling(folder, vdd):
    """Settling time in ns after the request, break-before-make gap in ps and the step of node A, from wave.txt."""
    data = np.loadtxt(Path(folder) / "wave.txt", ndmin=2)
    if data.shape[1] < 6 or data.shape[0] < 2:
        raise ValueError(f"wave.txt holds {data.shape[1]} columns and {data.shape[0]} rows, not node A and both gates")
    time, node_a, gate_p, gate_n = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    final = node_a[-1]
    start = node_a[np.searchsorted(time, START_NS * 1e-9) - 1]
    half_lsb = abs(final - start) / 128
    outside = np.flatnonzero(np.abs(node_a - final) > half_lsb)
    settled = time[outside[-1] + 1] if outside.size else time[0]

    # the p switch is off once its gate is within a threshold of the supply, the n switch on from a threshold up
    threshold = 0.4
    after = time >= START_NS * 1e-9
    crossings = []
    for gate, level, what in ((gate_p, vdd - threshold, "p switch's gate never turns it off"),
                              (gate_n, threshold, "n switch's gate never turns it on")):
        above = gate[after] > level
        if not above.any():
            raise ValueError(f"the {what} after the request")
        crossings.append(time[after][np.argmax(above)])
    p_off, n_on = crossings
    return (settled - START_NS * 1e-9) * 1e9, (n_on - p_off) * 1e12, abs(final - start)


def main():
    parser = argparse.ArgumentParser(description="unit switch sizing for cdac8 on SKY130")
    parser.add_argument("--unit-n", type=float, default=0.42, help="n switch width per unit capacitor, um")
    parser.add_argument("--unit-p", type=float, default=1.0, help="p switch width per unit capacitor, um")
    arguments = parser.parse_args()
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on the path")
    root = Path(os.environ.get("PDK_ROOT", "")) / "sky130A"
    if not root.is_dir():
        sys.exit(f"{root} does not exist")

    print(f"studies/switch_sizing.py, unit switches n {arguments.unit_n:g} um and p {arguments.unit_p:g} um by "
          f"0.15 um, node B parasitic {NODE_B_PARASITIC_FF:g} fF, step {STEP_PS} ps")
    print()
    print("| corner | n unit on-resistance (kOhm) | p unit on-resistance (kOhm) | pair 7 step at node A (mV) "
          "| settled to 0.5 LSB (ns) | break before make (ps) |")
    print("|---|---|---|---|---|---|")
    worst = 0.0
    for corner in CORNERS:
        with tempfile.TemporaryDirectory() as folder:
            output = run(resistance_deck(root, corner, arguments.unit_n, arguments.unit_p), folder)
            values = [abs(float(value)) for value in re.findall(r"=\s*([-+0-9.eE]+)\s*$", output, re.M)[-2:]]
            if len(values) != 2:
                sys.exit(f"ngspice printed no on-resistance at {corner[0]}:\n{output[-2000:]}")
            run(deck(root, corner, arguments.unit_n, arguments.unit_p), folder)
            settle, gap, step = settling(folder, corner[2])
        worst = max(worst, settle)
        print(f"| {corner[0]} | {values[0] / 1e3:.2f} | {values[1] / 1e3:.2f} | {step * 1e3:.1f} | {settle:.2f} "
              f"| {gap:.0f} |")
    print()
    print(f"slowest settling {worst:.2f} ns against {LIMIT_NS:g} ns")


if __name__ == "__main__":
    main()
