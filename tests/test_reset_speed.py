import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "views/sky130/cdac8.spice"
VDD = 1.8
# 0.5 LSB at node A of one side, about 7 mV to the LSB at 1.8 V; node B reaches node A attenuated, so holding
# node B to the same voltage is the stricter test
BAND_V = 0.0035
# the extremes the nodes reach in a conversion from code 15 or 240, and the capacitance each reset drives
NODES = {"a": ("reset_switch_8", 0.5, "4.22p"), "b": ("reset_switch_4", 0.125, "2.13p")}


def subcircuit(name):
    text = NETLIST.read_text()
    match = re.search(rf"^\.subckt {name} .*?^\.ends {name}$", text, re.M | re.S)
    assert match, f"{NETLIST} holds no subcircuit {name}"
    return match.group(0)


def reset_levels(tmp_path, after_ns):
    """Node A and node B, each on its own reset cell and its node's capacitance, after_ns after t rises."""
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    library = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        pytest.fail(f"no sky130 model library at {library}")
    lines = ["reset of nodes A and B from the extremes of a conversion", f".lib {library} tt"]
    lines += [subcircuit(cell) for cell in sorted({cell for cell, _, _ in NODES.values()})]
    lines += [f"Vdd vdd 0 {VDD}", "Vss vss 0 0", f"Vcm vcm 0 {VDD / 2}", f"Vt t 0 pwl(0 0 1n 0 1.05n {VDD})"]
    for node, (cell, start, load) in NODES.items():
        lines += [f"X{node} t n{node} vcm vdd vss {cell}", f"C{node} n{node} 0 {load}", f".ic v(n{node})={start}"]
    lines += [".control", "tran 20p 12n 0 20p uic"]
    lines += [f"meas tran level_{node} find v(n{node}) at={1 + after_ns}n" for node in NODES]
    lines += [f'echo "level_{node} = $&level_{node}"' for node in NODES] + [".endc", ".end"]
    (tmp_path / "reset.sp").write_text("\n".join(lines) + "\n")
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "reset.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    levels = dict(re.findall(r"^level_(\w) = ([-+0-9.eE]+)\s*$", done.stdout, re.M))
    assert set(levels) == set(NODES), done.stdout[-2000:] + done.stderr[-2000:]
    return {node: float(value) for node, value in levels.items()}


def test_resets_move_both_nodes_towards_vcm(tmp_path):
    levels = reset_levels(tmp_path, 5)

    for node, (_, start, _) in NODES.items():
        assert abs(levels[node] - VDD / 2) < abs(start - VDD / 2)


@pytest.mark.xfail(strict=True, reason="the unit-scaled transmission gates conduct weakly at vdd/2: from 0.125 V "
                   "node B is still 0.23 V from vcm 5 ns after the reset closes, so a conversion that follows "
                   "another depends on the one before")
def test_resets_settle_within_one_conversion_cycle(tmp_path):
    levels = reset_levels(tmp_path, 5)

    for node in NODES:
        assert abs(levels[node] - VDD / 2) < BAND_V, f"node {node.upper()} at {levels[node]:.4f} V"
