import importlib.util
import os
import re
import sys
from pathlib import Path

import pytest

from culvert_grid.blocks import plan

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "benches/sky130/array_parasitic.py"
KITS = ["sky130", "sg13g2"]
sys.path.insert(0, str(ROOT / "tests/cases"))

from array_standin import BITS, PORTS, standin  # noqa: E402
from bench_run import figures, run_deck  # noqa: E402

UNIT_FF = 100.0
ATTEN_FF = 200.0

# cap_cmim of the SG13G2 capacitor models: area term by corner section in F/um2, perimeter term in F/um, and the
# temperature coefficients about 27 C
CMIM_AREA = {"cap_typ": 1.5e-15, "cap_wcs": 1.1 * 1.5e-15, "cap_bcs": 0.9 * 1.5e-15}
CMIM_PERIMETER = 40e-18
CMIM_DRIFT = (3.6e-6, 2e-9)
UNIT_UM = 8.0


def deck_path(kit):
    return ROOT / "benches" / kit / "cdac8_array_parasitic.sp"


def run(tmp_path, cell, kit="sky130", models=()):
    done = run_deck(tmp_path, deck_path(kit).read_text(), cell, models=models, timeout=60)
    return done, figures(done.stdout)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("parasitic", [{"p": 30.0, "n": 20.0}, {"p": 20.0, "n": 30.0}], ids=["p_worse", "n_worse"])
def test_bench_reports_the_worse_side_against_a_hand_calculation(tmp_path, parasitic, kit):
    _, figures = run(tmp_path, standin(UNIT_FF, ATTEN_FF, parasitic), kit)

    # 14 units of 100 fF on node B, so 30 fF is 30 / 1400 of the LSB array
    assert figures["lsb_array_ff"] == pytest.approx(1400.0, rel=1e-4)
    assert figures["atten_ff"] == pytest.approx(ATTEN_FF, rel=1e-4)
    assert figures["node_b_ff"] == pytest.approx(30.0, rel=1e-4)
    assert figures["lsb_top_pct"] == pytest.approx(100 * 30.0 / 1400.0, rel=1e-4)


def sg13g2_corner(section, celsius):
    root = os.environ.get("PDK_ROOT")
    library = Path(root or "") / "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
    if not root or not library.is_file():
        pytest.fail("PDK_ROOT must hold ihp-sg13g2")
    return [f".lib {library} {section}", f".temp {celsius}"]


def cmim_ff(section, celsius):
    warming = celsius - 27.0
    drift = 1 + CMIM_DRIFT[0] * warming + CMIM_DRIFT[1] * warming ** 2
    return 1e15 * (CMIM_AREA[section] * UNIT_UM ** 2 + CMIM_PERIMETER * 4 * UNIT_UM) * drift


def cmim_standin(wiring):
    """A cdac8_array as the SG13G2 extraction gives it, one cap_cmim instance a unit; wiring maps each side to
    node B's capacitors in fF, by the role of the net at their other end."""
    lines = [f".subckt cdac8_array {' '.join(PORTS)}"]
    for side in plan.SIDES:
        for bit in BITS:
            lines += [f"X{bit.name}{side}{index} {plan.top_net(bit.node, side)} {plan.bottom_net(bit.name, side)} "
                      f"cap_cmim w={UNIT_UM:g}u l={UNIT_UM:g}u" for index in range(bit.units)]
        lines += [f"Cw{role}{side} {plan.top_net('B', side)} {plan.net(role, side)} {value}f"
                  for role, value in wiring[side].items()]
    return "\n".join(lines + [".ends cdac8_array"]) + "\n"


@pytest.mark.parametrize("section, celsius", [("cap_typ", 27.0), ("cap_wcs", 125.0), ("cap_bcs", -40.0)],
                         ids=["tt", "ss_hot", "ff_cold"])
@pytest.mark.parametrize("worse", ["p", "n"])
def test_sg13g2_cmim_array_against_a_hand_calculation(tmp_path, section, celsius, worse):
    wiring = {side: {plan.GROUND: 59.0 if side == worse else 50.0, "msb4a": 0.4, "lsb3a": 6.4, "lsb1b": 1.7, "A": 3.3}
              for side in plan.SIDES}
    _, figures = run(tmp_path, cmim_standin(wiring), "sg13g2", sg13g2_corner(section, celsius))

    # 14 units and the wiring to the LSB plates make the LSB array; the wiring to vss and the MSB plates is Cp
    unit = cmim_ff(section, celsius)
    lsb_array = 14 * unit + 6.4 + 1.7
    assert figures["lsb_array_ff"] == pytest.approx(lsb_array, rel=1e-4)
    assert figures["atten_ff"] == pytest.approx(2 * unit + 3.3, rel=1e-4)
    assert figures["node_b_ff"] == pytest.approx(59.4, rel=1e-4)
    assert figures["lsb_top_pct"] == pytest.approx(100 * 59.4 / lsb_array, rel=1e-4)


@pytest.mark.parametrize("kit", KITS)
def test_bench_sees_a_parasitic_one_femtofarad_apart(tmp_path, kit):
    _, low = run(tmp_path, standin(UNIT_FF, ATTEN_FF, {"p": 28.0, "n": 28.0}), kit)
    _, high = run(tmp_path, standin(UNIT_FF, ATTEN_FF, {"p": 29.0, "n": 28.0}), kit)

    assert high["lsb_top_pct"] - low["lsb_top_pct"] == pytest.approx(100 / 1400.0, rel=1e-3)


@pytest.mark.parametrize("kit", KITS)
def test_bench_without_the_cell_prints_no_figure(tmp_path, kit):
    done, figures = run(tmp_path, "* no cell here\n", kit)

    assert "lsb_top_pct" not in figures
    assert re.search(r"error|unknown subckt|could not find", done.stdout + done.stderr, re.I)


def generator():
    spec = importlib.util.spec_from_file_location("array_parasitic", GENERATOR)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("cell", ["cdac8_array", "cdac10_array"])
def test_committed_deck_is_the_generator_output(cell, kit):
    module = generator()

    assert module.path(cell, kit).read_text() == module.deck(cell, kit)


def test_generator_refuses_an_unknown_kit():
    with pytest.raises(ValueError, match="unknown kit 'absent'"):
        generator().deck("cdac8_array", "absent")
