import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import stats

from culvert_grid import kits, model
from culvert_grid.blocks import cdac8, plan, routing
from culvert_grid.placement import parse_vector

KIT = kits.load("sky130")
LIMITS = Path(__file__).resolve().parent.parent / "signoff" / "cdac8_sky130.limits.toml"

SIZES = (4.0, 6.0, 8.0, 10.0)
CORNERS = (("typical", "nom"), ("low", "low"), ("high", "high"))
SPICE_SIZE = 8.0

BITS = parse_vector(plan.VECTOR)
LSB_UNITS = sum(bit.units for bit in plan.switched(BITS) if bit.node == "B")
NODE_B_UNITS = sum(bit.units for bit in BITS if bit.node == "B")
TARGET_PERCENT = 2.0
POINTS_PER_LSB = 128
SIGMA_BUDGET = 0.25

ROUTE_AF_PER_UM = 240.0
JOIN_FF = 0.1
FRINGE_FF_PER_TILE = 1.1
COLLECTOR_UM = 12.0


@dataclass(frozen=True)
class Limits:
    parasitic_percent: float
    dnl: float
    inl: float
    set_size: int
    area: float


@dataclass(frozen=True)
class Placement:
    tiles_per_row: int
    route_pitches: float
    node_b_joins: int
    node_b_tiles: int


def read_limits(path=LIMITS):
    """Limits of the specification rows that the study sizes against."""
    if not path.is_file():
        sys.exit(f"{path} is missing")
    with path.open("rb") as file:
        document = tomllib.load(file)
    specs = {row.get("name"): row for row in document.get("spec", [])}
    goals = {row.get("figure"): row for row in document.get("goal", [])}

    def entry(rows, kind, name, key):
        if name not in rows:
            sys.exit(f"{path} has no {kind} {name}")
        value = rows[name].get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            sys.exit(f"the {kind} {name} of {path} gives no number for {key}")
        return value

    return Limits(parasitic_percent=entry(specs, "spec row", "lsb_top_parasitic", "max"),
                  dnl=entry(specs, "spec row", "dnl", "max"),
                  inl=entry(specs, "spec row", "inl", "max"),
                  set_size=entry(specs, "spec row", "dnl", "samples"),
                  area=entry(goals, "goal", "area_per_side_um2", "max"))


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit("PDK_ROOT is not set; it must hold sky130A")
    root = Path(root) / "sky130A"
    if not root.is_dir():
        sys.exit(f"{root} does not exist")
    return root


def read(path):
    if not path.is_file():
        sys.exit(f"{path} is missing from the kit")
    return path.read_text()


def corner_parameter(text, name, path):
    match = re.search(rf"\.param\s+{name}\s*=\s*\{{\s*([-+0-9.eE]+)\s*\+\s*corner_factor\s*\*\s*([-+0-9.eE]+)\s*\}}",
                      text)
    if not match:
        sys.exit(f"{name} not found in the form {{a+corner_factor*b}} in {path}")
    base, shift = (float(value) for value in match.groups())
    return base + shift


def kit_values(root):
    continuous = root / "libs.tech" / "combined" / "continuous"

    # the formula is checked before its parameters are trusted
    capacitors = read(continuous / "models_capacitors.spice")
    subcircuit = re.search(r"\.subckt\s+sky130_fd_pr__cap_mim_m3_1\b(.*?)\.ends", capacitors, re.S)
    if not subcircuit:
        sys.exit("sky130_fd_pr__cap_mim_m3_1 not found in the combined capacitor models")
    body = re.sub(r"\s+", "", subcircuit.group(1))
    for expected in ("wc={w+sw_cap_mim_dw*1e6}", "lc={l+sw_cap_mim_dw*1e6}", "carea={sw_cap_mim_ca*wc*lc*",
                     "sw_mm_cmim/sqrt(wc*lc*mult)"):
        if expected not in body:
            sys.exit(f"the combined MIM model no longer holds {expected}")

    corners = {}
    for corner, suffix in CORNERS:
        path = continuous / f"parameters_cap_{suffix}.spice"
        text = read(path)
        corners[corner] = (corner_parameter(text, "sw_cap_mim_ca", path),
                           corner_parameter(text, "sw_cap_mim_dw", path) * 1e6)

    global_text = read(continuous / "models_global.spice")
    match = re.search(r"sw_mm_cmim\s*=\s*([-+0-9.eE]+)", global_text)
    if not match:
        sys.exit("sw_mm_cmim not found in the combined global models")
    combined_mismatch = float(match.group(1))

    primitive_path = root / "libs.ref" / "sky130_fd_pr" / "spice" / "sky130_fd_pr__cap_mim_m3_1.model.spice"
    primitive = re.sub(r"\s+", "", read(primitive_path))
    match = re.search(r"AGAUSS\(0,1.0,1\)\*0.01\*([0-9.]+)\*\(carea\+cperim\)/sqrt\(wc\*lc\*mf\)", primitive)
    if not match or "wc='w+m3_dw*1e6+tol_m3*1e6'" not in primitive:
        sys.exit(f"the mismatch term of {primitive_path} is not in the expected form")
    primitive_mismatch = float(match.group(1)) / 100

    resistors_path = root / "libs.tech" / "ngspice" / "sky130_fd_pr__model__r+c.model.spice"
    match = re.search(r"m3_dw\s*=\s*([-+0-9.eE]+)u", read(resistors_path))
    if not match:
        sys.exit(f"m3_dw not found in {resistors_path}")
    primitive_dw = float(match.group(1))

    figures = (("combined", combined_mismatch, corners["typical"][1]),
               ("sky130_fd_pr", primitive_mismatch, primitive_dw))
    return corners, figures


def unit_capacitance(corner, size):
    area_per_um2, dw = corner
    return area_per_um2 * (size + dw) ** 2 * 1e15


def spice_capacitance(root, size):
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on the path")
    library = root / "libs.tech" / "combined" / "sky130.lib.spice"
    deck = f"""unit capacitor
.lib {library} tt
vdrive top 0 dc 0 ac 1
xunit top 0 sky130_fd_pr__cap_mim_m3_1 w={size:g} l={size:g}
.control
set num_threads=1
ac lin 1 1e6 1e6
let unit = mag(i(vdrive)) / (2 * pi * 1e6)
print unit
.endc
.end
"""
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "unit.spice"
        path.write_text(deck)
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                             timeout=300)
    match = re.search(r"^unit\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)
    if run.returncode != 0 or not match:
        sys.exit(f"ngspice did not measure the unit capacitor:\n{run.stdout}\n{run.stderr}")
    return float(match.group(1)) * 1e15


def pitch(size):
    return KIT.tile(round(size / KIT.dbu_um)).pitch * KIT.dbu_um


def array_placement():
    """Tiles per row of one side, and the route length, joins and tiles of its node B, from the cdac8 placement.

    The route is counted in pitches from its strap down through the dummy row, to which the edge margin adds.
    """
    array = cdac8.plan_array(KIT)
    full = array.size + 2
    routes, joins = routing.route_array(array.tiles, full)
    return Placement(tiles_per_row=full,
                     route_pitches=next(route.length() for route in routes if route.node == "B") + 1,
                     node_b_joins=sum(1 for _, column, row in joins if array.tiles[column, row].top == "B"),
                     node_b_tiles=sum(1 for tile in array.tiles.values() if tile.top == "B"))


def node_b_parasitic(placement, size):
    route = placement.route_pitches * pitch(size) + KIT.edge_margin * KIT.dbu_um
    route_ff = route * ROUTE_AF_PER_UM / 1000
    joins_ff = placement.node_b_joins * JOIN_FF
    fringe_ff = placement.node_b_tiles * FRINGE_FF_PER_TILE
    return route, route_ff, joins_ff, fringe_ff, route_ff + joins_ff + fringe_ff


def carry_figures(p_steps, n_steps):
    result = model.linearity_from_transitions(model.transition_levels(p_steps, n_steps))
    return np.array([result.dnl[126], result.dnl[127], result.inl[127]])


def first_order_sigma(unit_sigma, parasitic):
    # every half and attenuation capacitor of both sides is moved in turn, and its effect on the
    # figures is weighted by the spread of its unit count
    nominal = np.array(model.HALF_UNITS + (model.ATTENUATION_UNITS,), dtype=float)
    delta = 1e-4
    ideal = model.bit_steps(nominal[:-1], nominal[-1], parasitic)
    variance = np.zeros(3)
    for side in range(len(model.SIDES)):
        for index, units in enumerate(nominal):
            figures = []
            for sign in (1, -1):
                moved = nominal.copy()
                moved[index] += sign * delta
                steps = model.bit_steps(moved[:-1], moved[-1], parasitic)
                pair = (steps, ideal) if side == 0 else (ideal, steps)
                figures.append(carry_figures(*pair))
            slope = (figures[0] - figures[1]) / (2 * delta)
            variance += (slope * math.sqrt(units) * unit_sigma) ** 2
    return np.sqrt(variance)


def monte_carlo(unit_sigma, parasitic, samples, seed):
    array = model.sample_array(unit_sigma, samples, seed)
    worst_dnl = np.empty(samples)
    worst_inl = np.empty(samples)
    carries = np.empty((samples, 3))
    for index in range(samples):
        p_steps = model.bit_steps(array.halves[index, 0], array.attenuation[index, 0], parasitic)
        n_steps = model.bit_steps(array.halves[index, 1], array.attenuation[index, 1], parasitic)
        result = model.code_density(p_steps, n_steps, POINTS_PER_LSB)
        worst_dnl[index] = abs(result.worst_dnl)
        worst_inl[index] = abs(result.worst_inl)
        carries[index] = result.dnl[126], result.dnl[127], result.inl[127]
    return worst_dnl, worst_inl, carries


def set_pass(passed, samples, set_size):
    point = (passed / samples) ** set_size
    lower = stats.beta.ppf(0.05, passed, samples - passed + 1) ** set_size if passed else 0.0
    return point, lower


def table(header, rows):
    print("| " + " | ".join(header) + " |")
    print("|" + "|".join("---" for _ in header) + "|")
    for row in rows:
        print("| " + " | ".join(row) + " |")
    print()


def main():
    parser = argparse.ArgumentParser(description="SKY130 MIM unit sizing for cdac8")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args()
    if arguments.seed < 0 or arguments.samples < 2:
        parser.error("seed must be at least 0 and samples at least 2")

    limits = read_limits()
    placement = array_placement()
    root = pdk_root()
    corners, figures = kit_values(root)
    print(f"studies/unit_sizing.py, seed {arguments.seed}, {arguments.samples} samples per size and figure")
    print()

    print("Kit parameters (corner_factor = 1, no process or mismatch Monte Carlo)")
    print()
    table(("corner", "sw_cap_mim_ca (fF/um2)", "sw_cap_mim_dw (um)"),
          [(corner, f"{corners[corner][0] * 1e15:.3f}", f"{corners[corner][1]:.3f}") for corner, _ in CORNERS])
    table(("mismatch model", "coefficient (% um)", "effective width (um)"),
          [(name, f"{mismatch * 100:.2f}", f"w {dw:+.3f}") for name, mismatch, dw in figures])

    print("C0 = sw_cap_mim_ca (w + dw)(l + dw)")
    print()
    table(("size (um)", "typical (fF)", "low (fF)", "high (fF)"),
          [(f"{size:g} x {size:g}",) + tuple(f"{unit_capacitance(corners[corner], size):.2f}"
                                             for corner, _ in CORNERS) for size in SIZES])
    check = tuple(round(unit_capacitance(corners[corner], 4.0), 2) for corner, _ in CORNERS)
    if check != (34.45, 29.27, 40.18):
        sys.exit(f"4 x 4 um C0 is {check} fF, not 34.45, 29.27 and 40.18 fF")

    simulated = spice_capacitance(root, SPICE_SIZE)
    computed = unit_capacitance(corners["typical"], SPICE_SIZE)
    print(f"ngspice, combined library tt, AC at 1 MHz, one sky130_fd_pr__cap_mim_m3_1 w={SPICE_SIZE:g} "
          f"l={SPICE_SIZE:g}: {simulated:.3f} fF against {computed:.3f} fF from the parameters "
          f"({(simulated / computed - 1) * 100:+.3f} %)")
    print()
    if abs(simulated / computed - 1) > 1e-3:
        sys.exit("ngspice disagrees with the parameter files")

    print(f"Node B parasitic, percentages of {LSB_UNITS} C0 at the low corner")
    print()
    parasitic_rows = []
    parasitic_percent = {}
    for size in SIZES:
        route, route_ff, joins_ff, fringe_ff, total_ff = node_b_parasitic(placement, size)
        low = unit_capacitance(corners["low"], size)
        percent = total_ff / (LSB_UNITS * low) * 100
        parasitic_percent[size] = percent
        ratio = total_ff / low
        verdict = ("within target" if percent <= TARGET_PERCENT else
                   "within limit" if percent <= limits.parasitic_percent else "over limit")

        # DNL and INL from Cp
        inl = LSB_UNITS * ratio / (NODE_B_UNITS + ratio)
        dnl = inl / 2
        parasitic_rows.append((f"{size:g} x {size:g}", f"{pitch(size):.1f}", f"{route:.1f}", f"{route_ff:.1f}",
                               f"{joins_ff:.1f}", f"{fringe_ff:.1f}", f"{total_ff:.1f}", f"{percent:.3f}",
                               verdict, f"{dnl:.3f}", f"{inl:.3f}"))
    table(("size (um)", "pitch (um)", "route (um)", "route (fF)", "joins (fF)", "fringe (fF)", "Cp (fF)",
           f"Cp (% of {LSB_UNITS} C0)", "status", "DNL from Cp (LSB)", "INL from Cp (LSB)"), parasitic_rows)

    tiles = placement.tiles_per_row
    print(f"Array area per side, {tiles} x {tiles} tiles plus {COLLECTOR_UM:g} um of collectors")
    print()
    area = {}
    for size in SIZES:
        side = tiles * pitch(size)
        area[size] = side * (side + COLLECTOR_UM)
    table(("size (um)", "array (um)", "area (um2)", "of budget (%)"),
          [(f"{size:g} x {size:g}", f"{tiles * pitch(size):.1f} x {tiles * pitch(size) + COLLECTOR_UM:.1f}",
            f"{area[size]:,.0f}", f"{area[size] / limits.area * 100:.0f}") for size in SIZES])

    target_ratio = TARGET_PERCENT / 100 * LSB_UNITS
    print(f"Mismatch, node B parasitic at the design target ({target_ratio:.2f} C0) on both sides, "
          f"first-order sigma and {arguments.samples}-sample Monte Carlo "
          f"(code density, {POINTS_PER_LSB} points per LSB)")
    print()
    sigma_rows = []
    carlo_rows = []
    sigma_dnl = {}
    pass_set = {}
    for name, mismatch, dw in figures:
        for size in SIZES:
            unit_sigma = mismatch / (size + dw)
            sigma = first_order_sigma(unit_sigma, target_ratio)
            worst_dnl, worst_inl, carries = monte_carlo(unit_sigma, target_ratio, arguments.samples,
                                                        arguments.seed)
            spread = carries.std(axis=0, ddof=1)
            passed = int(np.count_nonzero((worst_dnl <= limits.dnl) & (worst_inl <= limits.inl)))
            point, lower = set_pass(passed, arguments.samples, limits.set_size)
            sigma_dnl[name, size] = max(sigma[0], sigma[1])
            pass_set[name, size] = point
            label = f"{size:g} x {size:g}"
            sigma_rows.append((name, label, f"{unit_sigma * 100:.3f}", f"{sigma[0]:.3f}", f"{sigma[1]:.3f}",
                               f"{sigma[2]:.3f}", f"{spread[0]:.3f}", f"{spread[1]:.3f}", f"{spread[2]:.3f}"))
            carlo_rows.append((name, label, f"{np.median(worst_dnl):.3f}", f"{np.quantile(worst_dnl, 0.99):.3f}",
                               f"{worst_dnl.max():.3f}", f"{np.median(worst_inl):.3f}",
                               f"{np.quantile(worst_inl, 0.99):.3f}", f"{worst_inl.max():.3f}",
                               f"{arguments.samples - passed}", f"{point:.3f}", f"{lower:.3f}"))
    table(("model", "size (um)", "unit sigma (%)", "first-order DNL 127", "first-order DNL 128",
           "first-order INL 128", "MC DNL 127", "MC DNL 128", "MC INL 128"), sigma_rows)
    table(("model", "size (um)", "max DNL median", "max DNL 99 %", "max DNL worst", "max INL median",
           "max INL 99 %", "max INL worst", "failing samples", f"{limits.set_size}-sample set passes",
           "95 % lower bound"), carlo_rows)

    print(f"Smallest unit with 3 sigma of DNL under {SIGMA_BUDGET} LSB for the larger mismatch figure, "
          f"Cp within {TARGET_PERCENT:g} % and area within {limits.area:,.0f} um2")
    print()
    larger = max(figures, key=lambda figure: figure[1])[0]
    rows = []
    chosen = None
    for size in SIZES:
        meets = (3 * sigma_dnl[larger, size] < SIGMA_BUDGET, parasitic_percent[size] <= TARGET_PERCENT,
                 area[size] <= limits.area)
        if chosen is None and all(meets):
            chosen = size
        rows.append((f"{size:g} x {size:g}", f"{3 * sigma_dnl[larger, size]:.3f}", f"{pass_set[larger, size]:.3f}",
                     f"{parasitic_percent[size]:.3f}", f"{area[size]:,.0f}") +
                    tuple("yes" if value else "no" for value in meets))
    table(("size (um)", "3 sigma DNL (LSB)", f"{limits.set_size}-sample set passes", "Cp (%)", "area (um2)",
           "mismatch", "parasitic", "area"), rows)
    print(f"chosen unit: {chosen:g} x {chosen:g} um" if chosen else "no size meets every criterion")


if __name__ == "__main__":
    main()
