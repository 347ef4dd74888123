import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from culvert_grid import BuildError, kits, model

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests/cases"))

import bench_run  # noqa: E402
from array_standin import standin  # noqa: E402

spec = importlib.util.spec_from_file_location("array_weights", ROOT / "benches/sky130/array_weights.py")
weights = importlib.util.module_from_spec(spec)
spec.loader.exec_module(weights)

PAIR_WEIGHTS = np.array([64, 32, 16, 8, 4, 2, 1], dtype=float)
KITS = ["sky130", "sg13g2"]


def ideal_steps(scale=1e-3):
    """Node A steps of the halves of one side, each half half its pair's weight."""
    return np.repeat(PAIR_WEIGHTS / 2, 2) * scale


def run_log(p_steps, n_steps, coupling=(2.0, 2.0)):
    lines = ["unit_ff = 100"]
    for side, steps in (("p", p_steps), ("n", n_steps)):
        lines += [f"step_{side}_{half} = {float(value)!r}" for half, value in zip(weights.HALVES, steps)]
    lines += [f"coupling_p_ff = {coupling[0]}", f"coupling_n_ff = {coupling[1]}"]
    return "\n".join(lines) + "\n"


def figures(p_steps, n_steps, coupling=(2.0, 2.0)):
    return weights.figures_of(weights.read_figures(run_log(p_steps, n_steps, coupling)))


def carry_error(excess):
    # pair 7 heavier by the excess widens codes 127 and 128 by it, and the endpoint fit spreads
    # 2 x excess over 254 codes: DNL (1 + e) / (1 + e / 127) - 1 and INL of the same size at code 127
    return (excess - excess / 127) / (1 + excess / 127)


def with_pair7_excess(excess):
    steps = ideal_steps()
    steps[:2] += excess / 2 * 1e-3
    return steps


@pytest.mark.parametrize("excess", [0.0506, 0.0503])
def test_wiring_error_of_a_heavy_msb_pair_matches_a_hand_calculation(excess):
    found = figures(with_pair7_excess(excess), with_pair7_excess(excess))

    assert found["wiring_dnl_lsb"] == pytest.approx(carry_error(excess), rel=1e-6)
    assert found["wiring_inl_lsb"] == pytest.approx(carry_error(excess), rel=1e-6)
    assert found["pair7_p"] == pytest.approx(64 + excess, rel=1e-9)


def test_a_case_just_past_the_design_target_reads_past_it():
    assert figures(with_pair7_excess(0.0506), with_pair7_excess(0.0506))["wiring_dnl_lsb"] > 0.05
    assert figures(with_pair7_excess(0.0503), with_pair7_excess(0.0503))["wiring_dnl_lsb"] < 0.05


def test_the_worse_error_wins_whichever_side_carries_it():
    # one side alone moves each decision by half its excess, 0.04 LSB on pair 7 and 0.01 LSB on pair 6
    heavy, light = with_pair7_excess(0.08), ideal_steps()
    light[2:4] += 0.01 * 1e-3

    first, second = figures(heavy, light), figures(light, heavy)

    # code 127 widens by pair 7's 0.04 less pair 6's 0.01, and the endpoints move by both
    expected = (1 + 0.04 - 0.01) / (1 + (0.04 + 0.01) / 127) - 1
    assert first["wiring_dnl_lsb"] == pytest.approx(expected, rel=1e-6)
    assert second["wiring_dnl_lsb"] == pytest.approx(expected, rel=1e-6)


@pytest.mark.parametrize("coupling, worst", [((3.0, 5.0), 5.0), ((5.0, 3.0), 5.0)])
def test_coupling_is_the_larger_side(coupling, worst):
    assert figures(ideal_steps(), ideal_steps(), coupling)["coupling_ab_ff"] == worst


@pytest.mark.parametrize("sides", [(0.1, -0.2), (-0.2, 0.1)])
def test_gain_error_keeps_the_larger_magnitude(sides):
    p_steps, n_steps = ideal_steps(), ideal_steps()
    for steps, error in zip((p_steps, n_steps), sides):
        steps[-6:] *= (7 + error) / 7

    assert figures(p_steps, n_steps)["lsb_gain_error_lsb"] == pytest.approx(-0.2, rel=1e-9)


def test_a_node_b_parasitic_alone_gives_no_wiring_error():
    steps = model.bit_steps(np.array(model.HALF_UNITS, dtype=float), model.ATTENUATION_UNITS, 0.28)

    found = figures(steps, steps)

    assert found["wiring_dnl_lsb"] < 1e-9
    assert found["wiring_inl_lsb"] < 1e-9
    assert found["lsb_gain_error_lsb"] < -0.1


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("step_n_lsb2a", "step_n_lsbXa"), "no step of lsb2a on side n"),
    (lambda text: re.sub(r"step_p_msb4a = \S+", "step_p_msb4a = 1.2.3", text), "is not a number"),
    (lambda text: re.sub(r"step_p_msb4a = \S+", "step_p_msb4a = nan", text), "no step of msb4a on side p"),
    (lambda text: text + "coupling_p_ff = 1\n", "printed twice"),
    (lambda text: text.replace("coupling_n_ff", "couplingn"), "no coupling_n_ff"),
], ids=["missing", "garbled", "not_a_number", "twice", "no_coupling"])
def test_a_missing_or_garbled_line_fails(edit, message):
    text = edit(run_log(ideal_steps(), ideal_steps()))

    with pytest.raises(weights.WeightsError, match=message):
        weights.figures_of(weights.read_figures(text))


def test_post_without_its_run_log_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "benches/sky130/array_weights.py")], cwd=ROOT,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"}, capture_output=True, text=True)

    assert done.returncode != 0
    assert "cannot read" in done.stderr


@pytest.mark.parametrize("kit", KITS)
def test_committed_deck_is_the_generator_output(kit):
    assert weights.deck_path(kit).read_text() == weights.deck(kit)


def test_deck_of_an_unknown_kit_fails():
    with pytest.raises(BuildError, match="unknown kit 'absent'"):
        weights.deck("absent")


def run_deck(tmp_path, deck, cell, models=()):
    return bench_run.run_deck(tmp_path, deck, cell, models=models)


@pytest.mark.parametrize("kit", KITS)
def test_planted_coupling_onto_node_a_weighs_as_a_hand_calculation(tmp_path, kit):
    unit_ff, planted_ff = 100.0, 13.0
    cell = standin(unit_ff, 2 * unit_ff, {"p": 0.0, "n": 0.0}, extra=[("topp", "msb4a_p", planted_ff)])
    # an ideal unit stands in for the kit's MIM, whose models the test does not load
    deck = re.sub(r"^Xunit u 0 \S+ .*$", f"Cunit u 0 {unit_ff}f", weights.deck(kit), flags=re.M)
    done = run_deck(tmp_path, deck, cell)

    found = weights.figures_of(weights.read_figures(done.stdout))

    # pair 7 is 16 units on node A, so the planted coupling adds 13 / 1600 of its weight, relative to pair 4
    expected = 64 * (1 + planted_ff / (16 * unit_ff))
    assert found["pair7_p"] - 64 == pytest.approx(expected - 64, rel=0.01)
    assert found["pair7_n"] == pytest.approx(64, rel=1e-5)
    assert found["coupling_ab_ff"] == pytest.approx(0.0, abs=1e-3)


def matrix_study():
    spec = importlib.util.spec_from_file_location("array_weights_matrix", ROOT / "studies/array_weights_matrix.py")
    study = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(study)
    return study


def ideal_netlist(unit):
    from culvert_grid.blocks import plan

    lines = [".subckt cdac8_array"]
    for side in plan.SIDES:
        for index, bit in enumerate(weights.BITS):
            node = plan.top_net("B", side) if bit.name == plan.ATTENUATION else plan.top_net(bit.node, side)
            lines.append(f"C{side}{index} {node} {plan.bottom_net(bit.name, side)} {bit.units * unit!r}")
    return "\n".join(lines + [".ends"]) + "\n"


def test_matrix_study_gives_the_model_steps_of_an_ideal_array():
    study = matrix_study()

    steps = study.node_a_steps(study.read_netlist(ideal_netlist(1e-13), 100.0), "p")

    expected = model.bit_steps(np.array(model.HALF_UNITS, dtype=float), model.ATTENUATION_UNITS, 0.0)
    assert steps == pytest.approx(expected, rel=1e-9)


def test_matrix_study_refuses_a_line_it_cannot_read():
    study = matrix_study()

    with pytest.raises(ValueError, match="line 2"):
        study.read_netlist(".subckt cdac8_array\nC1 topp msb4a_p 1.2f\n", 100.0)


def sg13g2_corner(section, celsius):
    root = os.environ.get("PDK_ROOT")
    library = Path(root or "") / "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
    if not root or not library.is_file():
        pytest.fail("PDK_ROOT must hold ihp-sg13g2")
    return [f".lib {library} {section}", f".temp {celsius}"]


def cmim_ff(area_ff_per_um2, celsius):
    """A square cap_cmim of the kit's unit side: the area term of the corner section and 40 aF/um of perimeter,
    scaled by the temperature coefficients 3.6e-6/K and 2e-9/K2 about 27 C."""
    kit = kits.load("sg13g2")
    side_um = kit.unit_side * kit.dbu_um
    warming = celsius - 27.0
    return (area_ff_per_um2 * side_um ** 2 + 0.04 * 4 * side_um) * (1 + 3.6e-6 * warming + 2e-9 * warming ** 2)


# the bcs section scales the typical 1.5 fF/um2 area term by 0.9 and wcs by 1.1
@pytest.mark.parametrize("section, celsius, area", [("cap_typ", 27.0, 1.5), ("cap_wcs", 125.0, 1.65),
                                                    ("cap_bcs", -40.0, 1.35)], ids=["tt", "ss_hot", "ff_cold"])
def test_sg13g2_unit_in_metres_is_the_kit_cmim(tmp_path, section, celsius, area):
    kit = kits.load("sg13g2")
    side_um = kit.unit_side * kit.dbu_um
    atten_ff, coupling_ff = 200.0, 3.3
    cell = standin(100.0, atten_ff, {"p": 0.0, "n": 0.0}, extra=[("topp", "midp", coupling_ff)])
    deck = weights.deck("sg13g2")
    done = run_deck(tmp_path, deck, cell, sg13g2_corner(section, celsius))

    figures = weights.read_figures(done.stdout)

    unit_ff = cmim_ff(area, celsius)
    assert f"Xunit u 0 cap_cmim w={side_um:g}u l={side_um:g}u" in deck
    assert figures["unit_ff"] == pytest.approx(unit_ff, rel=1e-5)
    assert figures["coupling_p_ff"] == pytest.approx(atten_ff + coupling_ff - 2 * unit_ff, rel=1e-4)
    assert figures["coupling_n_ff"] == pytest.approx(atten_ff - 2 * unit_ff, rel=1e-4)

