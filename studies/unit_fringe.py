import argparse
import dataclasses
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from culvert_grid import kits, primitives  # noqa: E402
from culvert_grid.views.gds import Layout  # noqa: E402

EXTRACT = """crashbackups stop
drc off
gds read "{gds}"
load "probe"
select top cell
expand
extract do local
ext2spice lvs
ext2spice hierarchy off
ext2spice subcircuit top on
ext2spice cthresh 0
extract no resistance
extract all
ext2spice -o probe.spice
quit -noprompt
"""
VARIANTS = (
    ("drawn unit with its four stubs", {}, True),
    ("drawn unit without stubs", {}, False),
    ("top plate inset 2.0 um, no stubs", {"top_inset": 2000}, False),
    ("bottom-plate margin 0.2 um, no stubs", {"plate_margin": 200}, False),
    ("top plate inset 2.0 um, margin 0.2 um, no stubs", {"top_inset": 2000, "plate_margin": 200}, False),
)


def probe(kit, folder, stubs):
    """One unit tile with its top plate labelled top and its bottom plate labelled bottom."""
    tile = kit.tile()
    layout = Layout(kit)
    cell = layout.create("probe")
    if stubs:
        layout.place(cell, primitives.unit_tile(kit, tile), 0, 0)
    else:
        bare = primitives.template("bare_tile", [[0, 0], [tile.pitch, tile.pitch]], primitives.plates(kit, tile))
        layout.place(cell, bare, 0, 0)
    layout.label(cell, f"{kit.top_plate}.label", "top", tile.centre, tile.centre)
    layout.label(cell, f"{kit.bottom_plate}.label", "bottom", tile.plate[0] + 100, tile.plate[0] + 100)
    path = Path(folder) / "probe.gds"
    layout.write(cell, path)
    return path


def extracted(gds, folder):
    """Device and wiring capacitance between top and bottom, in fF, from Magic's extraction."""
    rcfile = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    script = Path(folder) / "extract.tcl"
    script.write_text(EXTRACT.format(gds=gds))
    done = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), str(script)], cwd=folder,
                          capture_output=True, text=True, timeout=300)
    netlist = Path(folder) / "probe.spice"
    if done.returncode != 0 or not netlist.is_file():
        sys.exit(f"magic failed in {folder}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    wiring = 0.0
    devices = []
    for line in netlist.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("C") and {fields[1], fields[2]} == {"top", "bottom"}:
            wiring += float(re.match(r"([-+0-9.eE]+)", fields[3]).group(1))
        elif fields and fields[0].startswith("X") and "cap_mim" in line:
            devices.append(" ".join(fields[3:]))
    return devices, wiring


def main():
    argparse.ArgumentParser(description="wiring capacitance of one MIM unit beside its device, by geometry").parse_args()
    base = kits.load("sky130")
    print("| variant | device | top to bottom beside the device (fF) |")
    print("|---|---|---|")
    for name, changes, stubs in VARIANTS:
        kit = dataclasses.replace(base, **changes)
        with tempfile.TemporaryDirectory() as folder:
            devices, wiring = extracted(probe(kit, folder, stubs), folder)
        print(f"| {name} | {'; '.join(devices)} | {wiring:.3f} |")


if __name__ == "__main__":
    main()
