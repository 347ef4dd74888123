import importlib.util
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from culvert_grid import model

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "benches/sky130/carry.py"
DECK = ROOT / "benches/sky130/cdac8_carry.sp"
KITS = ["sky130", "sg13g2"]
LIMITS = ROOT / "signoff/cdac8_sky130.limits.toml"
VDD = 1.8
sys.path.insert(0, str(ROOT / "tests/cases"))

import bench_run  # noqa: E402
from switched_standin import standin  # noqa: E402

spec = importlib.util.spec_from_file_location("carry", GENERATOR)
carry = importlib.util.module_from_spec(spec)
spec.loader.exec_module(carry)

PAIR_WEIGHTS = {pair: 2.0 ** (pair - 1) for pair in carry.CARRIES}
# node B's extremes of a conversion that keeps it inside the rails, in V
INSIDE = {"low": 0.125, "high": 1.675}


def limit(figure):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == figure)


def level(code, weights, volts=0.007):
    """topp - topn after a code's decisions when each pair moves both sides by its weight in half LSB."""
    return volts * sum(weight if direction == "up" else -weight
                       for (pair, direction), weight in ((request, weights[request[0]])
                                                         for request in carry.requests(code)))


def run_log(weights=None, shifts=None, node_b=None, drift=0.0, finished=None, supply=VDD, kit="sky130"):
    """The lines that a run of the kit's carry deck prints, from pair weights, shifts of single levels in V and
    node B's extremes."""
    weights = PAIR_WEIGHTS | (weights or {})
    shifts = shifts or {}
    node_b = node_b or {}
    finished = finished or {}
    lines = [f"vdd_v = {supply!r}"]
    for conversion in carry.conversions():
        label = conversion.label
        lines.append(f"finished_{label} = {finished.get(label, carry.END_NS[kit])!r}")
        if conversion.vin == 0:
            end = level(conversion.code, weights) + shifts.get(conversion.code, 0.0)
            lines += [f"late_{label} = {end - drift!r}", f"end_{label} = {end!r}"]
            continue
        for side in ("p", "n"):
            for word in ("low", "high"):
                name = f"node_b_{side}_{word}_{conversion.code}"
                lines.append(f"{name} = {node_b.get(name, INSIDE[word])!r}")
    return "\n".join(lines) + "\n"


def figures(**arguments):
    return carry.figures_of(run_log(**arguments))


def heavy_pair_dnl(excess, change=1):
    """DNL at a carry whose step changes by change times excess LSB when one pair is heavier by excess LSB.

    The pair's own carry widens by the excess (change 1), every carry above it narrows by it (change -1), and
    those below it keep their step (change 0); the endpoint span grows by 2 excess over 254 LSB.
    """
    return (1 + change * excess) / (1 + excess / 127) - 1


def excess_for(dnl):
    return 127 * dnl / (126 - dnl)


# decisions to requests

@pytest.mark.parametrize("code, expected", [
    (0, ["dn"] * 7),
    (1, ["dn"] * 7),
    (15, ["dn"] * 4 + ["up"] * 3),
    (16, ["dn"] * 3 + ["up"] + ["dn"] * 3),
    (128, ["up"] + ["dn"] * 6),
    (129, ["up"] + ["dn"] * 6),
    (170, ["up", "dn", "up", "dn", "up", "dn", "up"]),
    (255, ["up"] * 7),
])
def test_each_pair_raises_up_for_a_set_bit_and_dn_for_a_cleared_one(code, expected):
    assert carry.requests(code) == list(zip(range(7, 0, -1), expected))


@pytest.mark.parametrize("code", [-1, 256, 1.0, True, "15"])
def test_a_code_outside_eight_bits_is_refused(code):
    with pytest.raises(ValueError):
        carry.requests(code)


def test_the_carries_convert_fourteen_distinct_sets_of_decisions():
    codes = carry.carry_codes()

    assert codes == (0, 2, 4, 7, 8, 15, 16, 31, 32, 63, 64, 127, 128, 255)
    assert len({tuple(carry.requests(code)) for code in codes}) == len(codes)
    for k in carry.CARRIES:
        assert {2 ** k - 1 >> 1, 2 ** k >> 1} <= {code >> 1 for code in codes}


@pytest.mark.parametrize("code", carry.INPUT_CODES)
def test_a_code_centre_converts_to_its_code(code):
    steps = model.bit_steps(model.HALF_UNITS, model.ATTENUATION_UNITS, 0)

    assert model.convert([carry.code_centre(code)], steps, steps)[0] == code


# carry arithmetic on fixed log text

def test_an_ideal_array_has_no_carry_error():
    found = figures()

    assert found["dnl_lsb"] == pytest.approx(0.0, abs=1e-12)
    assert found["lsb_mv"] == pytest.approx(7.0, rel=1e-12)
    assert found["node_b_margin_mv"] == pytest.approx(125.0, rel=1e-9)


@pytest.mark.parametrize("pair", [7, 5, 2])
def test_a_heavy_pair_gives_each_carry_a_hand_calculated_dnl(pair):
    excess = 0.3
    found = figures(weights={pair: PAIR_WEIGHTS[pair] + excess})

    expected = {k: heavy_pair_dnl(excess, (k == pair) - (k > pair)) for k in carry.CARRIES}
    for k, value in expected.items():
        assert found[f"carry{k}_dnl_lsb"] == pytest.approx(value, rel=1e-9)
    assert found["dnl_lsb"] == pytest.approx(max(abs(value) for value in expected.values()), rel=1e-9)


@pytest.mark.parametrize("margin", [1e-3, -1e-3], ids=["past", "under"])
def test_just_past_and_just_under_the_limit(margin):
    target = limit("carry.dnl_lsb") + margin
    found = figures(weights={7: 64 + excess_for(target)})

    assert found["dnl_lsb"] == pytest.approx(target, rel=1e-9)
    assert (found["dnl_lsb"] > limit("carry.dnl_lsb")) == (margin > 0)


@pytest.mark.parametrize("shifts", [(0.2, 0.1), (0.1, 0.2)], ids=["carry7_worse", "carry4_worse"])
def test_the_larger_carry_error_wins_in_either_order(shifts):
    # raising the level of code 2^k by twice x LSB widens codes 2^k - 1 and 2^k by x LSB each and no others
    lsb = 0.007
    found = figures(shifts={128: 2 * shifts[0] * lsb, 16: 2 * shifts[1] * lsb})

    assert found["carry7_dnl_lsb"] == pytest.approx(shifts[0], rel=1e-9)
    assert found["carry4_dnl_lsb"] == pytest.approx(shifts[1], rel=1e-9)
    assert found["dnl_lsb"] == pytest.approx(max(shifts), rel=1e-9)


def test_a_narrow_carry_is_judged_by_its_magnitude():
    found = figures(shifts={64: -2 * 0.6 * 0.007})

    assert found["carry6_dnl_lsb"] == pytest.approx(-0.6, rel=1e-9)
    assert found["dnl_lsb"] == pytest.approx(0.6, rel=1e-9)


def test_levels_falling_with_the_code_are_refused():
    inverted = {pair: -weight for pair, weight in PAIR_WEIGHTS.items()}

    with pytest.raises(carry.CarryError, match="up requests must raise"):
        figures(weights=inverted)


def test_a_level_still_moving_is_refused():
    lsb = 0.007
    assert figures(drift=0.9 * carry.DRIFT_LIMIT_LSB * lsb)["drift_lsb"] < carry.DRIFT_LIMIT_LSB
    with pytest.raises(carry.CarryError, match="not settled"):
        figures(drift=1.1 * carry.DRIFT_LIMIT_LSB * lsb)


def test_a_transient_cut_short_is_refused():
    with pytest.raises(carry.CarryError, match="stopped at 12"):
        figures(finished={"64": 12.0})


def test_each_kit_reads_its_runs_to_its_own_end():
    assert carry.END_NS["sg13g2"] > carry.END_NS["sky130"]
    assert carry.figures_of(run_log(kit="sg13g2"), "sg13g2")["dnl_lsb"] == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(carry.CarryError, match="stopped at 44 ns of 46 ns"):
        carry.figures_of(run_log(kit="sky130"), "sg13g2")


# node B against the rails

@pytest.mark.parametrize("name, value, margin_mv", [
    ("node_b_p_low_16", 0.06, 60.0),
    ("node_b_n_high_15", 1.77, 30.0),
    ("node_b_n_low_240", -0.001, -1.0),
    ("node_b_p_high_239", VDD + 0.001, -1.0),
])
def test_node_b_margin_is_the_nearest_approach_to_either_rail(name, value, margin_mv):
    assert figures(node_b={name: value})["node_b_margin_mv"] == pytest.approx(margin_mv, abs=1e-9)


@pytest.mark.parametrize("order", [("node_b_p_low_15", "node_b_n_high_240"),
                                   ("node_b_n_high_240", "node_b_p_low_15")])
def test_node_b_margin_takes_the_closer_rail_in_either_order(order):
    closer, farther = order
    values = {closer: 0.04 if "low" in closer else VDD - 0.04, farther: 0.07 if "low" in farther else VDD - 0.07}

    assert figures(node_b=values)["node_b_margin_mv"] == pytest.approx(40.0, abs=1e-9)


def test_node_b_low_above_its_high_is_refused():
    with pytest.raises(carry.CarryError, match="above its high"):
        figures(node_b={"node_b_p_low_239": 1.7, "node_b_p_high_239": 1.6})


# broken logs

@pytest.mark.parametrize("name", ["end_128", "late_0", "vdd_v", "finished_input_240", "node_b_n_high_16"])
def test_a_missing_line_is_refused(name):
    text = re.sub(rf"^{name} = .*\n", "", run_log(), flags=re.M)

    with pytest.raises(carry.CarryError, match=f"no {name}"):
        carry.figures_of(text)


@pytest.mark.parametrize("garbled", ["end_16 = 1.2.3", "end_16 = nan", "end_16 = ", "end_16 = inf"])
def test_a_garbled_line_is_refused(garbled):
    text = re.sub(r"^end_16 = .*$", garbled, run_log(), flags=re.M)

    with pytest.raises(carry.CarryError, match="end_16"):
        carry.figures_of(text)


def test_a_repeated_line_is_refused():
    with pytest.raises(carry.CarryError, match="end_31 is printed twice"):
        carry.figures_of(run_log() + "end_31 = 0.1\n")


def test_a_missing_log_fails_the_post_step(tmp_path):
    done = subprocess.run([sys.executable, str(GENERATOR)], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})

    assert done.returncode != 0
    assert "cannot read" in done.stderr


@pytest.mark.parametrize("kit", KITS)
def test_the_post_step_prints_the_figures(tmp_path, kit):
    (tmp_path / "run.log").write_text(run_log(weights={7: 64.2}, kit=kit))
    options = [] if kit == "sky130" else ["--kit", kit]
    done = subprocess.run([sys.executable, str(GENERATOR), *options], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})

    assert done.returncode == 0, done.stderr
    printed = dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))
    assert float(printed["dnl_lsb"]) == pytest.approx(heavy_pair_dnl(0.2), rel=1e-5)
    assert float(printed["node_b_margin_mv"]) == pytest.approx(125.0, rel=1e-5)


def test_the_sg13g2_post_step_fails_on_a_run_that_ends_at_the_sky130_time(tmp_path):
    (tmp_path / "run.log").write_text(run_log(kit="sky130"))
    done = subprocess.run([sys.executable, str(GENERATOR), "--kit", "sg13g2"], cwd=ROOT, capture_output=True,
                          text=True, env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})

    assert done.returncode != 0
    assert "stopped at 44 ns of 46 ns" in done.stderr


# the deck on a stand-in of capacitors and ideal switches

def run_deck(tmp_path, cell):
    return bench_run.run_deck(tmp_path, DECK.read_text(), cell, VDD)


def node_b_extremes(code, vin, side, parasitic=0.0, lsb_samples=False):
    """Lowest and highest node B of one side over a conversion of ideal capacitors, in V.

    Node B sits at each level that a move leaves between the fall of sample_top and the last request: when the
    sampled plates join the recycling state, and after each request. Nodes A and B float with the nodal matrix
    of the attenuation capacitor between them.
    """
    units = dict(zip(model.HALVES, model.HALF_UNITS))
    attenuation = model.ATTENUATION_UNITS
    on_a = sum(units[half] for half in model.HALVES[:model.NODE_A_HALVES])
    on_b = sum(units[half] for half in model.HALVES[model.NODE_A_HALVES:])
    nodal = np.array([[on_a + attenuation, -attenuation], [-attenuation, on_b + attenuation + parasitic]])
    sampled = 0.5 + (vin if side == "p" else -vin) / 2
    sampling = set(model.HALVES if lsb_samples else model.HALVES[:model.NODE_A_HALVES])

    def move(half, change):
        push = np.zeros(2)
        push[0 if model.HALVES.index(half) < model.NODE_A_HALVES else 1] = units[half] * change
        return np.linalg.solve(nodal, push)[1]

    node_b = 0.5
    levels = []
    # the sampled plates join the recycling state, every a half at vrefp and every b half at vrefn
    node_b += sum(move(half, (1.0 if half.endswith("a") else 0.0) - sampled) for half in sampling)
    levels.append(node_b)
    # pair k's halves are the (a, b) pair 7 - k places from the top of model.HALVES
    for pair, direction in carry.requests(code):
        lowered = (side == "p") == (direction == "dn")
        half = model.HALVES[2 * (model.PAIRS - pair) + (0 if lowered else 1)]
        node_b += move(half, -1.0 if lowered else 1.0)
        levels.append(node_b)
    return VDD * min(levels), VDD * max(levels)


def standin_margin_mv(parasitic=0.0, lsb_samples=False):
    distances = []
    for code in carry.INPUT_CODES:
        for side in ("p", "n"):
            low, high = node_b_extremes(code, carry.code_centre(code), side, parasitic, lsb_samples)
            distances += [low, VDD - high]
    return 1000 * min(distances)


def test_the_deck_on_an_ideal_standin_has_no_carry_error_and_node_b_inside_the_rails(tmp_path):
    done = run_deck(tmp_path, standin())
    found = carry.figures_of(done.stdout)

    assert found["dnl_lsb"] < 5e-4
    assert found["lsb_mv"] == pytest.approx(1000 * 2 * VDD / 254, rel=1e-4)
    # the architecture's 0.11 V to 1.69 V at 1.8 V
    assert found["node_b_margin_mv"] == pytest.approx(standin_margin_mv(), abs=0.5)
    assert 110 < found["node_b_margin_mv"] < 115


def test_the_deck_on_a_standin_with_node_b_parasitic_matches_the_model(tmp_path):
    parasitic = 0.7
    found = carry.figures_of(run_deck(tmp_path, standin(parasitic=parasitic)).stdout)

    steps = model.bit_steps(model.HALF_UNITS, model.ATTENUATION_UNITS, parasitic)
    dnl = model.linearity_from_transitions(model.transition_levels(steps, steps)).dnl
    for k in carry.CARRIES:
        # dnl holds codes 1 to 254, and both codes of a carry take half its step
        assert dnl[2 ** k - 2] == pytest.approx(dnl[2 ** k - 1], abs=1e-9)
        assert found[f"carry{k}_dnl_lsb"] == pytest.approx(dnl[2 ** k - 1], abs=5e-4)
    # a carry out of the LSB segment widens by about 7 Cp / (16 C0 + Cp)
    assert found["carry4_dnl_lsb"] == pytest.approx(7 * parasitic / (16 + parasitic), abs=0.01)
    assert found["node_b_margin_mv"] == pytest.approx(standin_margin_mv(parasitic), abs=0.5)


def test_the_deck_on_a_standin_with_a_heavy_pair_7_gives_its_carry(tmp_path):
    excess = 0.05
    found = carry.figures_of(run_deck(tmp_path, standin(units={"msb4a": 8 + excess, "msb4b": 8 + excess})).stdout)

    # pair 7 weighs 64 (1 + excess / 8) LSB against 127 for the whole array, so its carry and the span both grow
    grown = 64 * excess / 8
    assert found["carry7_dnl_lsb"] == pytest.approx(heavy_pair_dnl(grown), abs=5e-4)
    assert found["dnl_lsb"] == pytest.approx(heavy_pair_dnl(grown), abs=5e-4)


def test_the_deck_catches_node_b_leaving_the_rails_when_the_lsb_array_samples(tmp_path):
    found = carry.figures_of(run_deck(tmp_path, standin(lsb_samples=True)).stdout)

    # the review's case: node B ends code 15 near 2.39 V on one side and -0.59 V on the other
    assert found["node_b_margin_mv"] == pytest.approx(standin_margin_mv(lsb_samples=True), abs=0.5)
    assert found["node_b_margin_mv"] < -500


def test_the_deck_without_the_cell_gives_no_figures(tmp_path):
    done = run_deck(tmp_path, "* no cell here\n")

    with pytest.raises(carry.CarryError):
        carry.figures_of(done.stdout)


# decks of each kit

@pytest.mark.parametrize("kit", KITS)
def test_committed_deck_is_the_generator_output(kit):
    assert carry.deck_path(kit).read_text() == carry.deck(kit)


def test_the_kits_decks_differ_in_the_generator_and_the_reading_time_alone():
    sky130, sg13g2 = (carry.deck(kit).split("\n", 1) for kit in KITS)
    # the SG13G2 levels are read 2 ns later, at 46 ns, and the late levels at 43.5 ns
    later = {"41.5n": "43.5n", "44n": "46n"}

    assert sky130[0].endswith("generated by benches/sky130/carry.py")
    assert sg13g2[0].endswith("generated by benches/sky130/carry.py --write-deck --kit sg13g2")
    assert re.sub(r"\b(41\.5n|44n)\b", lambda match: later[match.group(1)], sky130[1]) == sg13g2[1]
    assert sg13g2[1].count("tran 500p 46n 0 500p") == len(carry.conversions())


def test_deck_of_an_unknown_kit_is_refused():
    with pytest.raises(ValueError, match="unknown kit 'absent'"):
        carry.deck("absent")


def script_copy(tmp_path, *names):
    """Copies of bench scripts and the post step script that they import, in a tree of their own, so that
    --write-deck writes there."""
    folder = tmp_path / "benches" / "sky130"
    folder.mkdir(parents=True)
    for name in (*names, "post_step.py"):
        shutil.copy(ROOT / "benches/sky130" / name, folder / name)
    return folder


def test_the_kit_option_writes_the_committed_deck(tmp_path):
    folder = script_copy(tmp_path, "carry.py")
    done = subprocess.run([sys.executable, str(folder / "carry.py"), "--write-deck", "--kit", "sg13g2"],
                          capture_output=True, text=True, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})

    assert done.returncode == 0, done.stderr
    assert (tmp_path / "benches/sg13g2/cdac8_carry.sp").read_text() == carry.deck_path("sg13g2").read_text()
    assert not (folder / "cdac8_carry.sp").exists()


@pytest.mark.parametrize("arguments", [["--write-deck", "--kit", "absent"], ["--write-deck", "--kit"], ["--kit", "sg"]])
def test_a_garbled_kit_option_fails(tmp_path, arguments):
    folder = script_copy(tmp_path, "carry.py")
    done = subprocess.run([sys.executable, str(folder / "carry.py"), *arguments], capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})

    assert done.returncode != 0
    assert "--kit" in done.stderr
    assert not list(tmp_path.glob("benches/*/cdac8_carry.sp"))
