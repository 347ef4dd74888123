import importlib.util
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches/sky130/cdac8_array_parasitic.sp"
GENERATOR = ROOT / "benches/sky130/array_parasitic.py"
sys.path.insert(0, str(ROOT / "tests/cases"))

from array_standin import standin  # noqa: E402

UNIT_FF = 100.0
ATTEN_FF = 200.0


def run(tmp_path, cell):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = DECK.read_text().split("\n", 1)
    (tmp_path / "cell.sp").write_text(cell)
    (tmp_path / "bench.sp").write_text(deck[0] + "\n.include cell.sp\n" + deck[1])
    (tmp_path / ".spiceinit").write_text("set num_threads=1\n")
    done = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    figures = dict(re.findall(r"^(\w+) = ([-+0-9.eE]+)\s*$", done.stdout, re.M))
    return done, {name: float(value) for name, value in figures.items()}


@pytest.mark.parametrize("parasitic", [{"p": 30.0, "n": 20.0}, {"p": 20.0, "n": 30.0}], ids=["p_worse", "n_worse"])
def test_bench_reports_the_worse_side_against_a_hand_calculation(tmp_path, parasitic):
    _, figures = run(tmp_path, standin(UNIT_FF, ATTEN_FF, parasitic))

    # 14 units of 100 fF on node B, so 30 fF is 30 / 1400 of the LSB array
    assert figures["lsb_array_ff"] == pytest.approx(1400.0, rel=1e-4)
    assert figures["atten_ff"] == pytest.approx(ATTEN_FF, rel=1e-4)
    assert figures["node_b_ff"] == pytest.approx(30.0, rel=1e-4)
    assert figures["lsb_top_pct"] == pytest.approx(100 * 30.0 / 1400.0, rel=1e-4)


def test_bench_sees_a_parasitic_one_femtofarad_apart(tmp_path):
    _, low = run(tmp_path, standin(UNIT_FF, ATTEN_FF, {"p": 28.0, "n": 28.0}))
    _, high = run(tmp_path, standin(UNIT_FF, ATTEN_FF, {"p": 29.0, "n": 28.0}))

    assert high["lsb_top_pct"] - low["lsb_top_pct"] == pytest.approx(100 / 1400.0, rel=1e-3)


def test_bench_without_the_cell_prints_no_figure(tmp_path):
    done, figures = run(tmp_path, "* no cell here\n")

    assert "lsb_top_pct" not in figures
    assert re.search(r"error|unknown subckt|could not find", done.stdout + done.stderr, re.I)


@pytest.mark.parametrize("cell", ["cdac8_array", "cdac10_array"])
def test_committed_deck_is_the_generator_output(cell):
    spec = importlib.util.spec_from_file_location("array_parasitic", GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)

    assert generator.path(cell).read_text() == generator.deck(cell)
