import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import tempfile
import tomllib
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np
from scipy import stats

from culvert_grid import BuildError, kits, model
from culvert_grid.blocks import cdac8, plan, routing
from culvert_grid.placement import parse_vector

KIT = kits.load("sky130")
SIGNOFF = Path(__file__).resolve().parent.parent / "signoff"
LIMITS = SIGNOFF / "cdac8_sky130.limits.toml"
SG13G2_LIMITS = SIGNOFF / "cdac8_sg13g2.limits.toml"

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

SG13G2_CORNERS = (("typical", "cap_typ"), ("low", "cap_bcs"), ("high", "cap_wcs"))
SG13G2_ROUTE_AF_PER_UM = 234.0
# Magic's names for the kit's top-plate and shield-plane layers
MAGIC_LAYERS = {"TopMetal1": "allm6 metal6", "Metal5": "allm5 metal5"}
# Magic names the substrate so when no tap ties it to a net
SUBSTRATE = "sub"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FARADS_IN_FF = {"a": 1e-3, "f": 1.0, "p": 1e3, "": 1e15}
MAGIC_EXTRACT = """crashbackups stop
drc off
gds read cdac8_array.gds
load cdac8_array
select top cell
expand
flatten flat
load flat
extract no resistance
extract all
ext2spice lvs
ext2spice cthresh 0
ext2spice subcircuit top on
ext2spice -o flat.spice
quit -noprompt
"""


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


@dataclass(frozen=True)
class Wiring:
    """Node B wiring estimate: shielded route per um, one direct join and the top-plate fringe of one tile."""

    route_af_per_um: float
    join_ff: float
    fringe_ff_per_tile: float


@dataclass(frozen=True)
class Cmim:
    """cap_cmim as the SG13G2 models give it: area capacitance and parasitic scale per corner in F/um2,
    perimeter capacitance in F/um, and the one-sigma mismatch (relative, times the square root of the area in
    um2) and process spread (relative)."""

    corners: dict
    perimeter: float
    mismatch: float
    process: float


SKY130_WIRING = Wiring(ROUTE_AF_PER_UM, JOIN_FF, FRINGE_FF_PER_TILE)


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


def pdk_root(name="sky130A"):
    root = os.environ.get("PDK_ROOT")
    if not root:
        sys.exit(f"PDK_ROOT is not set; it must hold {name}")
    root = Path(root) / name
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


def sg13g2_models(root):
    return root / "libs.tech" / "ngspice" / "models"


def library_section(path, name):
    """Lines of one .LIB section of a corner library, each of which must be known."""
    sections = re.findall(rf"^\.lib\s+{name}[ \t]*\n(.*?)^\.endl\s+{name}\s*$", read(path), re.M | re.S | re.I)
    if len(sections) != 1:
        sys.exit(f"{path} does not hold the section {name} once")
    lines = (line.strip() for line in sections[0].splitlines())
    return [line for line in lines if line and not line.startswith("*")]


def parameter_value(value, name, where):
    """A number, or a factor times a number, as the corner sections write them."""
    match = re.fullmatch(rf"(?:({NUMBER})\s*\*\s*)?({NUMBER})", value)
    if not match:
        sys.exit(f"{name} in {where} is not a number or a factor times a number: {value}")
    factor, number = match.groups()
    return float(number) * (float(factor) if factor else 1.0)


def cmim_core(path):
    """Perimeter capacitance of the cmim_core model, whose area capacitance must be cap_carea."""
    models = re.findall(r"^\.model\s+cmim_core\s+C\s*\(([^)]*)\)\s*$", read(path), re.M | re.I)
    if len(models) != 1:
        sys.exit(f"{path} does not hold the cmim_core model once")
    entries = re.findall(r"(\w+)\s*=\s*(\S+)", models[0])
    if re.sub(r"(\w+)\s*=\s*(\S+)", "", models[0]).strip():
        sys.exit(f"the cmim_core model of {path} holds more than name=value pairs")

    # any other entry (NARROW, SHORT, DEL, a second area term) changes C = CJ w l + 2 CJSW (w + l)
    values = {name.upper(): value for name, value in entries}
    if len(values) != len(entries) or set(values) != {"TC1", "TC2", "TNOM", "CJ", "CJSW"}:
        sys.exit(f"the cmim_core model of {path} has the entries {', '.join(sorted(values))}, "
                 "not TC1, TC2, TNOM, CJ and CJSW")
    if values["CJ"] != "cap_carea":
        sys.exit(f"the cmim_core model of {path} takes CJ from {values['CJ']}, not cap_carea")
    if values["TNOM"] != "27":
        sys.exit(f"the cmim_core model of {path} has TNOM={values['TNOM']}, not 27")
    return parameter_value(values["CJSW"], "CJSW", path)


def cmim_subcircuit(path, scale):
    """.param entries of the cap_cmim subcircuit, after every other line has been matched."""
    bodies = re.findall(r"^\.subckt\s+cap_cmim\s+PLUS\s+MINUS\s*$(.*?)^\.ends\s+cap_cmim\s*$", read(path),
                        re.M | re.S | re.I)
    if len(bodies) != 1:
        sys.exit(f"{path} does not hold the cap_cmim subcircuit once")
    capacitor = re.compile(rf"C1\s+1\s+MINUS\s+cmim_core\s+l=l/sf\s+w=w/sf(?:\s+ic=ic)?\s+scale={re.escape(scale)}")
    parameters = {}
    capacitors = 0
    for line in bodies[0].splitlines():
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        parameter = re.fullmatch(r"\.param\s+(\w+)\s*=\s*(.+)", line)
        if capacitor.fullmatch(line):
            capacitors += 1
        elif parameter and parameter.group(1) not in parameters:
            parameters[parameter.group(1)] = parameter.group(2)
        elif not (re.fullmatch(r"R1\s+PLUS\s+1\s+r=\S+", line) or re.fullmatch(r"\.(?:if\s*\(.*\)|else|endif)", line)):
            sys.exit(f"the cap_cmim subcircuit of {path} holds an unexpected line: {line}")
    if capacitors != 2:
        sys.exit(f"the cap_cmim subcircuit of {path} holds {capacitors} cmim_core capacitors with scale={scale}, "
                 "not 2")
    if parameters.get("sf") != "1E-6":
        sys.exit(f"the cap_cmim subcircuit of {path} does not scale w and l by sf=1E-6")
    return parameters


def sg13g2_values(root):
    """cap_cmim from the SG13G2 corner library, the model files and the statistics file."""
    models = sg13g2_models(root)
    perimeter = cmim_core(models / "capacitors_mod.lib")
    cmim_subcircuit(models / "capacitors_mod.lib", "1")

    corners = {}
    for corner, section in SG13G2_CORNERS:
        lines = library_section(models / "cornerCAP.lib", section)
        values = {}
        for line in lines:
            match = re.fullmatch(r"\.param\s+(cap_carea|cap_cpara)\s*=\s*(.+)", line)
            if match and match.group(1) not in values:
                values[match.group(1)] = parameter_value(match.group(2), match.group(1), f"section {section}")
            elif line != ".include capacitors_mod.lib":
                sys.exit(f"section {section} of cornerCAP.lib holds an unexpected line: {line}")
        if set(values) != {"cap_carea", "cap_cpara"} or ".include capacitors_mod.lib" not in lines:
            sys.exit(f"section {section} of cornerCAP.lib does not set cap_carea and cap_cpara and include "
                     "capacitors_mod.lib")
        corners[corner] = (values["cap_carea"], values["cap_cpara"])

    # the mismatch model scales each instance by agauss(1, sigma, 1) over the root of its drawn area in um2
    mismatch_path = models / "capacitors_mod_mismatch.lib"
    if cmim_core(mismatch_path) != perimeter:
        sys.exit(f"the cmim_core model of {mismatch_path} differs from that of capacitors_mod.lib")
    parameters = cmim_subcircuit(mismatch_path, "'(1+(cap_carea_mm-1)/sqrt(l*w*1e12))'")
    match = re.fullmatch(rf"'agauss\(1,\s*({NUMBER}),\s*\(mm_ok\s*!=\s*1\s*\?\s*0\s*:\s*1\)\)'",
                         parameters.get("cap_carea_mm", ""))
    if not match or parameters.get("mm_ok") != "1":
        sys.exit(f"the mismatch term of {mismatch_path} is not in the expected form")
    mismatch = float(match.group(1))

    # the statistics file draws cap_carea once for the whole circuit
    stat_path = models / "capacitors_stat.lib"
    text = read(stat_path)
    match = re.search(rf"^\.param\s+mc_cap_carea\s*=\s*'gauss\(cap_carea_norm,\s*({NUMBER}),\s*num_sigmas\)'\s*$",
                      text, re.M)
    sigmas = re.search(rf"^\.param\s+num_sigmas\s*=\s*({NUMBER})\s*$", text, re.M)
    if not match or not sigmas or not re.search(r"^\.param\s+cap_carea\s*=\s*mc_cap_carea\s*$", text, re.M):
        sys.exit(f"the process term of {stat_path} is not in the expected form")
    process = float(match.group(1)) / float(sigmas.group(1))
    return Cmim(corners=corners, perimeter=perimeter, mismatch=mismatch, process=process)


def magic_rules(root, kit):
    """TopMetal1 coefficients of the typical style of Magic's SG13G2 extraction rules, in aF/um2 and aF/um."""
    path = root / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"
    if (kit.top_plate, kit.shield_plane) != ("TopMetal1", "Metal5"):
        sys.exit(f"the study knows the Magic rules of TopMetal1 over Metal5, not of {kit.top_plate} over "
                 f"{kit.shield_plane}")
    blocks = re.findall(r"^variants \(\)\s*$(.*?)(?=^variants )", read(path), re.M | re.S)
    if len(blocks) != 1:
        sys.exit(f"{path} does not hold the typical variant block once")
    top, plane = MAGIC_LAYERS[kit.top_plate], MAGIC_LAYERS[kit.shield_plane]
    wanted = {"sidewall": rf"defaultsidewall\s+{top}\s+({NUMBER})\s+({NUMBER})",
              "area": rf"defaultareacap\s+{top}\s+({NUMBER})",
              "perimeter": rf"defaultperimeter\s+{top}\s+({NUMBER})",
              "plane": rf"defaultoverlap\s+{top}\s+{plane}\s+({NUMBER})"}
    rules = {}
    for name, pattern in wanted.items():
        found = re.findall(rf"^\s*{pattern}\s*$", blocks[0], re.M)
        if len(found) != 1:
            sys.exit(f"the typical variant block of {path} does not hold the {name} rule of {top} once")
        rules[name] = tuple(float(value) for value in found[0]) if name == "sidewall" else float(found[0])
    return rules


def sg13g2_wiring(rules, kit):
    """Node B wiring from Magic's rules and the kit's tile, and the route figure that the rules give.

    A join is a strap across the whole gap with nothing under it but the substrate, and each of the four
    stubs of a tile ends in the gap.
    """
    um = kit.dbu_um
    coupling, offset = rules["sidewall"]
    route = kit.route_width * um * rules["plane"] + 2 * coupling / (kit.shield_gap * um + offset)
    join = (kit.stub_width * um * rules["area"] + 2 * rules["perimeter"]) * kit.gap * um
    fringe = 4 * kit.stub_width * um * rules["perimeter"]
    return Wiring(SG13G2_ROUTE_AF_PER_UM, join / 1000, fringe / 1000), route


def check_route(magic_route, wiring):
    """Stop unless Magic's rules give the route figure of the estimate within 1 %."""
    if abs(magic_route / wiring.route_af_per_um - 1) > 0.01:
        sys.exit(f"Magic's rules give {magic_route:.1f} aF/um for the kit's node B route, not about "
                 f"{wiring.route_af_per_um:g} aF/um")


def cmim_capacitance(cmim, corner, size):
    area_per_um2 = cmim.corners[corner][0]
    return (area_per_um2 * size ** 2 + 2 * cmim.perimeter * (size + size)) * 1e15


def ac_capacitance(deck):
    """Capacitance in fF of the deck's drive, one AC point at 1 MHz."""
    if shutil.which("ngspice") is None:
        sys.exit("ngspice is not on the path")
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "unit.spice"
        path.write_text(deck)
        run = subprocess.run(["ngspice", "-b", str(path)], capture_output=True, text=True, cwd=folder,
                             timeout=300)
    match = re.search(r"^unit\s*=\s*([-+0-9.eE]+)", run.stdout, re.M)
    if run.returncode != 0 or not match:
        sys.exit(f"ngspice did not measure the unit capacitor:\n{run.stdout}\n{run.stderr}")
    return float(match.group(1)) * 1e15


def ac_deck(library, section, instance):
    return f"""unit capacitor
.lib {library} {section}
vdrive top 0 dc 0 ac 1
xunit top 0 {instance}
.control
set num_threads=1
ac lin 1 1e6 1e6
let unit = mag(i(vdrive)) / (2 * pi * 1e6)
print unit
.endc
.end
"""


def spice_capacitance(root, size):
    library = root / "libs.tech" / "combined" / "sky130.lib.spice"
    return ac_capacitance(ac_deck(library, "tt", f"sky130_fd_pr__cap_mim_m3_1 w={size:g} l={size:g}"))


def sg13g2_spice_capacitance(root, size):
    library = sg13g2_models(root) / "cornerCAP.lib"
    return ac_capacitance(ac_deck(library, "cap_typ", f"cap_cmim w={size:g}u l={size:g}u"))


def pitch(size, kit=KIT):
    return kit.tile(round(size / kit.dbu_um)).pitch * kit.dbu_um


def drawable(size, kit):
    """Whether the kit draws a unit of this side in um."""
    return round(size / kit.dbu_um) >= kit.unit_side_min


def below_minimum(kit):
    return f"below the kit's {kit.unit_side_min * kit.dbu_um:g} um minimum"


def array_placement(kit=KIT):
    """Tiles per row of one side, and the route length, joins and tiles of its node B, from the cdac8 placement.

    The route is counted in pitches from its strap down through the dummy row, to which the edge margin adds.
    """
    array = cdac8.plan_array(kit)
    full = array.size + 2
    routes, joins = routing.route_array(array.tiles, full)
    return Placement(tiles_per_row=full,
                     route_pitches=next(route.length() for route in routes if route.node == "B") + 1,
                     node_b_joins=sum(1 for _, column, row in joins if array.tiles[column, row].top == "B"),
                     node_b_tiles=sum(1 for tile in array.tiles.values() if tile.top == "B"))


def collector_span(kit):
    """Width in um of the collector lanes beside one side, from the cell frame of the cdac8 plan."""
    array = cdac8.plan_array(kit)
    return -cdac8.frame_origin(kit, array.collectors)[0] * kit.dbu_um


def read_extraction(netlist, units):
    """Capacitance in fF between each pair of nets of a flat extraction, and the (top, bottom) nets of each of
    its cap_cmim units."""
    pairs = defaultdict(float)
    devices = []
    for line in netlist.splitlines():
        fields = line.split()
        if not fields or fields[0][0] in "*+.":
            continue
        if fields[0][0] in "Xx" and len(fields) >= 4 and fields[3] == "cap_cmim":
            devices.append((fields[1], fields[2]))
            continue
        value = re.fullmatch(rf"({NUMBER})([afp]?)", fields[3]) if len(fields) == 4 and fields[0][0] in "Cc" else None
        if not value:
            sys.exit(f"the extracted array holds an unparsed line: {line}")
        pairs[fields[1], fields[2]] += float(value.group(1)) * FARADS_IN_FF[value.group(2)]
    if len(devices) != units:
        sys.exit(f"the extracted array holds {len(devices)} cap_cmim units, not {units}")
    return pairs, devices


def excluded_nets(side):
    """Node A and the LSB bottom plates of a side, whose capacitance to node B is no parasitic."""
    return {plan.top_net("A", side)} | {plan.bottom_net(bit.name, side) for bit in plan.switched(BITS)
                                        if bit.node == "B"}


def node_b_capacitance(netlist, units):
    """Node B's parasitic in fF on the worse side of an extracted array: its capacitance to every net but its
    own LSB bottom plates and node A, as the array parasitic bench counts it."""
    pairs, _ = read_extraction(netlist, units)
    worst = 0.0
    for side in plan.SIDES:
        node = plan.top_net("B", side)
        excluded = excluded_nets(side)
        coupled = defaultdict(float)
        for (first, second), value in pairs.items():
            if node in (first, second) and first != second:
                coupled[second if first == node else first] += value
        if not coupled:
            sys.exit(f"the extracted array gives {node} no capacitance")
        worst = max(worst, sum(value for other, value in coupled.items() if other not in excluded))
    return worst


def magic_setup(root):
    """Magic's startup file for the kit, once Magic itself is found."""
    if shutil.which("magic") is None:
        sys.exit("magic is not on the path")
    rcfile = root / "libs.tech" / "magic" / "ihp-sg13g2.magicrc"
    if not rcfile.is_file():
        sys.exit(f"{rcfile} is missing from the kit")
    return rcfile


def magic_extract(rcfile, write_gds):
    """Magic's flat extraction with the typical SG13G2 rules of the array that write_gds writes to a path."""
    with tempfile.TemporaryDirectory() as folder:
        folder = Path(folder)
        write_gds(folder / "cdac8_array.gds")
        (folder / "extract.tcl").write_text(MAGIC_EXTRACT)
        run = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), "extract.tcl"], cwd=folder,
                             capture_output=True, text=True, timeout=600)
        netlist = folder / "flat.spice"
        if run.returncode != 0 or not netlist.is_file():
            sys.exit(f"magic did not extract the array:\n{run.stdout[-2000:]}\n{run.stderr[-2000:]}")
        shorts = [line for line in (run.stdout + run.stderr).splitlines() if "shorted" in line]
        if shorts:
            sys.exit("magic finds shorted ports in the array:\n" + "\n".join(shorts))
        return netlist.read_text()


def build_array(kit, size, node_b_straps=True):
    """The array of units of the given side in um, with or without the top-plate straps between node B's tiles.

    Without them the array keeps its routes and node A's straps, and each of node B's tiles becomes a net of its
    own.
    """
    routed = cdac8.route_array

    def without_node_b_straps(tiles, *arguments):
        routes, joins = routed(tiles, *arguments)
        return routes, {join for join in joins if tiles[join[1], join[2]].top != "B"}

    if not node_b_straps:
        cdac8.route_array = without_node_b_straps
    try:
        return cdac8.build_array(kit, unit_side=round(size / kit.dbu_um))
    except BuildError as error:
        sys.exit(f"the array of {size:g} x {size:g} um units does not build: {error}")
    finally:
        cdac8.route_array = routed


def extracted_node_b(root, kit, units, size):
    """Node B's parasitic in fF of the array built with units of the given side in um, from Magic's typical
    SG13G2 rules."""
    rcfile = magic_setup(root)
    array = build_array(kit, size)
    return node_b_capacitance(magic_extract(rcfile, array.write_gds), units)


def untapped(kit, array):
    """A writer of the array without its substrate taps, so that Magic gives the substrate a net of its own."""
    def write(path):
        array.write_gds(path)
        layout = kdb.Layout()
        layout.read(str(path))
        for name in (*kit.tie_stack[:2], kit.tap_implant):
            index = layout.find_layer(*kit.layers[name])
            if index is not None:
                layout.clear_layer(index)
        layout.write(str(path))
    return write


def node_b_split(pairs, devices, side):
    """Node B's parasitic in fF on one side of an extraction whose substrate is a net of its own.

    The labelled net and the other pieces of node B, which are the top plates of units on node A or on an LSB
    bottom plate that no strap joins to it, each give their capacitance to the substrate and to every other
    net but node A and the LSB bottom plates. Returns these four figures and the number of other pieces.
    """
    node = plan.top_net("B", side)
    excluded = excluded_nets(side)
    pieces = {top for top, bottom in devices if bottom in excluded} - {node} - excluded
    split = {(part, kind): 0.0 for part in ("labelled", "pieces") for kind in ("substrate", "ground")}
    for (first, second), value in pairs.items():
        for own, other in ((first, second), (second, first)):
            if (own == node or own in pieces) and other != node and other not in pieces | excluded:
                split["labelled" if own == node else "pieces", "substrate" if other == SUBSTRATE else "ground"] += value
    if not split["labelled", "substrate"] + split["labelled", "ground"]:
        sys.exit(f"the extracted array gives {node} no capacitance")
    return split, len(pieces)


def node_b_parts(strapped, unstrapped, units, tiles):
    """Parts of node B's parasitic in fF on the worse side, from extractions without substrate taps of the array
    with and without node B's straps: the route, the straps and the tile plates, each to the substrate and to
    ground shapes. Without straps node B must fall into its route and each of its tiles. Returns the side and
    the parts."""
    whole, apart = read_extraction(strapped, units), read_extraction(unstrapped, units)
    if not any(SUBSTRATE in pair for pair in whole[0]) or not any(SUBSTRATE in pair for pair in apart[0]):
        sys.exit(f"the extraction gives the substrate no net {SUBSTRATE} of its own")
    totals = {}
    for side in plan.SIDES:
        split, pieces = node_b_split(*whole, side)
        if pieces:
            sys.exit(f"node B of side {side} is in {pieces + 1} pieces although its straps are drawn")
        totals[side] = split
    side = max(plan.SIDES, key=lambda name: sum(totals[name].values()))
    split, pieces = node_b_split(*apart, side)
    if pieces != tiles:
        sys.exit(f"without its straps node B of side {side} falls into its route and {pieces} pieces with a unit, "
                 f"not into its route and its {tiles} tiles")
    parts = {}
    for kind in ("substrate", "ground"):
        parts["route", kind] = split["labelled", kind]
        parts["tiles", kind] = split["pieces", kind]
        parts["straps", kind] = totals[side]["labelled", kind] - split["labelled", kind] - split["pieces", kind]
        parts["total", kind] = totals[side]["labelled", kind]
    return side, parts


def node_b_parasitic(placement, size, kit=KIT, wiring=SKY130_WIRING):
    route = placement.route_pitches * pitch(size, kit) + kit.edge_margin * kit.dbu_um
    route_ff = route * wiring.route_af_per_um / 1000
    joins_ff = placement.node_b_joins * wiring.join_ff
    fringe_ff = placement.node_b_tiles * wiring.fringe_ff_per_tile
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


def from_parasitic(ratio):
    """DNL and INL in LSB from a node B parasitic of ratio C0."""
    inl = LSB_UNITS * ratio / (NODE_B_UNITS + ratio)
    return inl / 2, inl


def status(percent, limits):
    if percent <= TARGET_PERCENT:
        return "within target"
    return "within limit" if percent <= limits.parasitic_percent else "over limit"


def parasitic_section(placement, kit, wiring, low, limits):
    """Node B rows of every size against C0 at the low corner; returns Cp in percent of the LSB array."""
    parasitic_rows = []
    parasitic_percent = {}
    for size in SIZES:
        if not drawable(size, kit):
            parasitic_rows.append((f"{size:g} x {size:g}",) + ("-",) * 7 + (below_minimum(kit),) + ("-",) * 2)
            continue
        route, route_ff, joins_ff, fringe_ff, total_ff = node_b_parasitic(placement, size, kit, wiring)
        unit = low(size)
        percent = total_ff / (LSB_UNITS * unit) * 100
        parasitic_percent[size] = percent
        dnl, inl = from_parasitic(total_ff / unit)
        parasitic_rows.append((f"{size:g} x {size:g}", f"{pitch(size, kit):.1f}", f"{route:.1f}", f"{route_ff:.1f}",
                               f"{joins_ff:.1f}", f"{fringe_ff:.1f}", f"{total_ff:.1f}", f"{percent:.3f}",
                               status(percent, limits), f"{dnl:.3f}", f"{inl:.3f}"))
    table(("size (um)", "pitch (um)", "route (um)", "route (fF)", "joins (fF)", "fringe (fF)", "Cp (fF)",
           f"Cp (% of {LSB_UNITS} C0)", "status", "DNL from Cp (LSB)", "INL from Cp (LSB)"), parasitic_rows)
    return parasitic_percent


def area_section(tiles, kit, collector_um, limits):
    print(f"Array area per side, {tiles} x {tiles} tiles plus {collector_um:g} um of collectors")
    print()
    area = {}
    rows = []
    for size in SIZES:
        if not drawable(size, kit):
            rows.append((f"{size:g} x {size:g}", below_minimum(kit), "-", "-"))
            continue
        side = tiles * pitch(size, kit)
        area[size] = side * (side + collector_um)
        rows.append((f"{size:g} x {size:g}", f"{side:.1f} x {side + collector_um:.1f}", f"{area[size]:,.0f}",
                     f"{area[size] / limits.area * 100:.0f}"))
    table(("size (um)", "array (um)", "area (um2)", "of budget (%)"), rows)
    return area


def mismatch_section(arguments, limits, figures):
    """First-order and Monte Carlo tables of every mismatch figure and size; returns the DNL sigma and the
    probability that a signoff set passes, by figure and size."""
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
    return sigma_dnl, pass_set


def criteria(sigma_dnl, parasitic_percent, area, limits):
    """Mismatch, parasitic and area verdicts of one size."""
    return 3 * sigma_dnl < SIGMA_BUDGET, parasitic_percent <= TARGET_PERCENT, area <= limits.area


def smallest_side(verdicts):
    """The least size whose verdicts all hold, or None."""
    return min((size for size, meets in verdicts.items() if all(meets)), default=None)


def closest_side(verdicts, parasitic_percent):
    """The size of least Cp among those that meet the mismatch and area criteria, or None."""
    return min((size for size, (mismatch, _, area) in verdicts.items() if mismatch and area),
               key=lambda size: parasitic_percent[size], default=None)


def choice_section(limits, figures, sigma_dnl, pass_set, parasitic_percent, area, figure_name, kit=KIT):
    print(f"Smallest unit with 3 sigma of DNL under {SIGMA_BUDGET} LSB for the {figure_name}, "
          f"Cp within {TARGET_PERCENT:g} % and area within {limits.area:,.0f} um2")
    print()
    larger = max(figures, key=lambda figure: figure[1])[0]
    rows = []
    verdicts = {}
    for size in SIZES:
        if not drawable(size, kit):
            mismatch = 3 * sigma_dnl[larger, size] < SIGMA_BUDGET
            rows.append((f"{size:g} x {size:g}", f"{3 * sigma_dnl[larger, size]:.3f}",
                         f"{pass_set[larger, size]:.3f}", below_minimum(kit), "-", "yes" if mismatch else "no",
                         "-", "-"))
            continue
        meets = criteria(sigma_dnl[larger, size], parasitic_percent[size], area[size], limits)
        verdicts[size] = meets
        rows.append((f"{size:g} x {size:g}", f"{3 * sigma_dnl[larger, size]:.3f}", f"{pass_set[larger, size]:.3f}",
                     f"{parasitic_percent[size]:.3f}", f"{area[size]:,.0f}") +
                    tuple("yes" if value else "no" for value in meets))
    table(("size (um)", "3 sigma DNL (LSB)", f"{limits.set_size}-sample set passes", "Cp (%)", "area (um2)",
           "mismatch", "parasitic", "area"), rows)
    chosen = smallest_side(verdicts)
    if chosen:
        print(f"chosen unit: {chosen:g} x {chosen:g} um")
        return
    print("no size meets every criterion")
    closest = closest_side(verdicts, parasitic_percent)
    if closest:
        print(f"least Cp with mismatch and area met: {closest:g} x {closest:g} um, {parasitic_percent[closest]:.3f} %")


def sky130_study(arguments):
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
    parasitic_percent = parasitic_section(placement, KIT, SKY130_WIRING,
                                          lambda size: unit_capacitance(corners["low"], size), limits)
    area = area_section(placement.tiles_per_row, KIT, COLLECTOR_UM, limits)
    sigma_dnl, pass_set = mismatch_section(arguments, limits, figures)
    choice_section(limits, figures, sigma_dnl, pass_set, parasitic_percent, area, "larger mismatch figure")


def extraction_section(root, kit, placement, wiring, low, limits):
    """Node B rows of the array built and extracted at every side of the study that the kit draws, and at the
    kit's own unit."""
    side = round(kit.unit_side * kit.dbu_um, 3)
    print(f"Magic, typical rules, flat extraction of the built array, Cp on the worse side, percentages of "
          f"{LSB_UNITS} C0 at the low corner")
    print()
    rows = []
    extracted = {}
    for size in sorted(set(SIZES) | {side}):
        label = f"{size:g} x {size:g}"
        if not drawable(size, kit):
            rows.append((label, f"{below_minimum(kit)}, not built") + ("-",) * 6)
            continue
        extracted[size] = extracted_node_b(root, kit, 2 * placement.tiles_per_row ** 2, size)
        estimated = node_b_parasitic(placement, size, kit, wiring)[-1]
        percent = extracted[size] / (LSB_UNITS * low(size)) * 100
        dnl, inl = from_parasitic(extracted[size] / low(size))
        rows.append((label, f"{extracted[size]:.1f}", f"{estimated:.1f}", f"{extracted[size] / estimated:.2f}",
                     f"{percent:.3f}", status(percent, limits), f"{dnl:.3f}", f"{inl:.3f}"))
    table(("size (um)", "Cp extracted (fF)", "Cp estimated (fF)", "ratio", f"Cp (% of {LSB_UNITS} C0)", "status",
           "DNL from Cp (LSB)", "INL from Cp (LSB)"), rows)
    percent = extracted[side] / (LSB_UNITS * low(side)) * 100
    print(f"the kit's unit, {side:g} x {side:g} um: Cp = {extracted[side]:.1f} fF, {percent:.3f} % of {LSB_UNITS} C0 "
          f"({status(percent, limits)})")
    print()
    return extracted[side]


def check_untapped(total, extracted):
    """Stop unless node B's parasitic without the taps is within 1 % of the figure with them: the taps only tie
    the substrate to ground."""
    if abs(total / extracted - 1) > 0.01:
        sys.exit(f"without its taps the array gives node B {total:.1f} fF, not the {extracted:.1f} fF it has with them")


def parts_section(root, kit, placement, wiring, low, extracted):
    """Node B's parasitic of the array at the kit's unit, split into its route, its straps and its tile plates,
    each to the substrate and to ground shapes, beside the estimate of each part."""
    side = round(kit.unit_side * kit.dbu_um, 3)
    units = 2 * placement.tiles_per_row ** 2
    rcfile = magic_setup(root)
    strapped, unstrapped = build_array(kit, side), build_array(kit, side, node_b_straps=False)
    name, parts = node_b_parts(magic_extract(rcfile, untapped(kit, strapped)),
                               magic_extract(rcfile, untapped(kit, unstrapped)), units, placement.node_b_tiles)
    check_untapped(parts["total", "substrate"] + parts["total", "ground"], extracted)

    estimate = node_b_parasitic(placement, side, kit, wiring)
    lsb = LSB_UNITS * low(side)
    print(f"Magic, typical rules, flat extraction of the kit's unit, {side:g} x {side:g} um, side {name}, without the "
          f"substrate taps and once more without the straps between node B's tiles, where node B falls into its route "
          f"and its {placement.node_b_tiles} tiles; percentages of {LSB_UNITS} C0 at the low corner")
    print()
    rows = []
    for part, label, guess in (("route", "shielded exit route", estimate[1]), ("straps", "joins", estimate[2]),
                               ("tiles", "tile top plates", estimate[3]), ("total", "total", estimate[4])):
        both = parts[part, "substrate"] + parts[part, "ground"]
        rows.append((label, f"{parts[part, 'substrate']:.1f}", f"{parts[part, 'ground']:.1f}", f"{both:.1f}",
                     f"{both / lsb * 100:.3f}", f"{guess:.1f}"))
    table(("part", "to the substrate (fF)", "to ground shapes (fF)", "Cp (fF)", f"Cp (% of {LSB_UNITS} C0)",
           "estimate (fF)"), rows)


def sg13g2_study(arguments):
    limits = read_limits(SG13G2_LIMITS)
    try:
        kit = kits.load("sg13g2")
    except BuildError as error:
        sys.exit(f"the SG13G2 kit does not load: {error}")
    placement = array_placement(kit)
    root = pdk_root("ihp-sg13g2")
    cmim = sg13g2_values(root)
    rules = magic_rules(root, kit)
    wiring, magic_route = sg13g2_wiring(rules, kit)
    check_route(magic_route, wiring)
    print(f"studies/unit_sizing.py --kit sg13g2, seed {arguments.seed}, {arguments.samples} samples per size and "
          "figure")
    print()
    print(f"Limits: lsb_top_parasitic {limits.parasitic_percent:g} %, dnl {limits.dnl:g} LSB and inl "
          f"{limits.inl:g} LSB over {limits.set_size} samples, {limits.area:,.0f} um2 per side, "
          f"the kit's unit {kit.unit_side * kit.dbu_um:g} x {kit.unit_side * kit.dbu_um:g} um and its least side "
          f"{kit.unit_side_min * kit.dbu_um:g} um")
    print()

    print("Kit parameters (cornerCAP.lib sections without statistics)")
    print()
    table(("corner", "section", "cap_carea (fF/um2)", "cap_cpara"),
          [(corner, section, f"{cmim.corners[corner][0] * 1e15:.3f}", f"{cmim.corners[corner][1]:.2f}")
           for corner, section in SG13G2_CORNERS])
    table(("statistics file", "parameter", "one sigma", "applies to"),
          [("capacitors_mod_mismatch.lib", "cap_carea_mm", f"{cmim.mismatch * 100:.2f} % um over sqrt(w l)",
            "each instance"),
           ("capacitors_stat.lib", "cap_carea", f"{cmim.process * 100:.2f} %", "every instance alike")])

    print(f"C0 = cap_carea w l + 2 CJSW (w + l), CJSW = {cmim.perimeter * 1e18:.1f} aF/um")
    print()
    table(("size (um)", "typical (fF)", "low (fF)", "high (fF)"),
          [(f"{size:g} x {size:g}",) + tuple(f"{cmim_capacitance(cmim, corner, size):.2f}"
                                             for corner, _ in SG13G2_CORNERS) for size in SIZES])
    check = tuple(round(cmim_capacitance(cmim, corner, 4.0), 2) for corner, _ in SG13G2_CORNERS)
    if check != (24.64, 22.24, 27.04):
        sys.exit(f"4 x 4 um C0 is {check} fF, not 24.64, 22.24 and 27.04 fF")

    simulated = sg13g2_spice_capacitance(root, SPICE_SIZE)
    computed = cmim_capacitance(cmim, "typical", SPICE_SIZE)
    print(f"ngspice, cornerCAP.lib cap_typ, AC at 1 MHz, one cap_cmim w={SPICE_SIZE:g}u l={SPICE_SIZE:g}u: "
          f"{simulated:.3f} fF against {computed:.3f} fF from the parameters "
          f"({(simulated / computed - 1) * 100:+.3f} %)")
    print()
    if abs(simulated / computed - 1) > 1e-3:
        sys.exit("ngspice disagrees with the model files")

    print(f"Node B parasitic, percentages of {LSB_UNITS} C0 at the low corner (cap_bcs)")
    print()
    um = kit.dbu_um
    print(f"Tile pitch P = s + 2 x {kit.plate_margin * um:g} + {kit.gap * um:g} um for a side s, node B route "
          f"{placement.route_pitches:g} P + {kit.edge_margin * um:g} um, {placement.node_b_joins} joins and "
          f"{placement.node_b_tiles} tiles on each side")
    print()
    coupling, offset = rules["sidewall"]
    table((f"Magic rule of {kit.top_plate}", "typical value"),
          [(f"area to {kit.shield_plane}", f"{rules['plane']:g} aF/um2"),
           ("area to the substrate", f"{rules['area']:g} aF/um2"),
           ("perimeter to the substrate", f"{rules['perimeter']:g} aF/um"),
           ("sidewall", f"{coupling:g} aF/um over (space + {offset:g} um)")])
    table(("part", "estimate"),
          [("shielded route", f"{wiring.route_af_per_um:g} aF/um ({magic_route:.1f} aF/um from Magic's rules for a "
                              f"{kit.route_width * kit.dbu_um:g} um line with {kit.shield_gap * kit.dbu_um:g} um gaps "
                              f"over {kit.shield_plane})"),
           ("direct join", f"{wiring.join_ff:.2f} fF for a {kit.stub_width * kit.dbu_um:g} um strap across the "
                           f"{kit.gap * kit.dbu_um:g} um gap"),
           ("top-plate fringe", f"{wiring.fringe_ff_per_tile:.2f} fF for the four stub ends of a tile")])
    def low(size):
        return cmim_capacitance(cmim, "low", size)

    parasitic_percent = parasitic_section(placement, kit, wiring, low, limits)
    extracted = extraction_section(root, kit, placement, wiring, low, limits)
    parts_section(root, kit, placement, wiring, low, extracted)
    area = area_section(placement.tiles_per_row, kit, collector_span(kit), limits)
    figures = (("cap_cmim", cmim.mismatch, 0.0),)
    sigma_dnl, pass_set = mismatch_section(arguments, limits, figures)
    choice_section(limits, figures, sigma_dnl, pass_set, parasitic_percent, area, "kit's mismatch figure", kit)


def main():
    parser = argparse.ArgumentParser(description="MIM unit sizing for cdac8 on SKY130 or SG13G2")
    parser.add_argument("--kit", choices=("sky130", "sg13g2"), default="sky130")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--samples", type=int, required=True)
    arguments = parser.parse_args()
    if arguments.seed < 0 or arguments.samples < 2:
        parser.error("seed must be at least 0 and samples at least 2")

    if arguments.kit == "sg13g2":
        sg13g2_study(arguments)
    else:
        sky130_study(arguments)


if __name__ == "__main__":
    main()
