import importlib.util
import math
import re
import sys
import tomllib
from pathlib import Path

import pytest

from culvert_grid import BuildError

ROOT = Path(__file__).resolve().parent.parent
HOLD_GENERATOR = ROOT / "benches/sky130/hold.py"
sys.path.insert(0, str(ROOT / "tests/cases"))

from bench_run import figures, run_deck  # noqa: E402
from block_standin import PORTS, parasitic_standin, standin  # noqa: E402

KITS = ["sky130", "sg13g2"]
SUPPLY = {"sky130": 1.8, "sg13g2": 1.2}
# each kit's unit capacitor at tt, from the unit sizing study
UNIT_FF = {"sky130": 132.84, "sg13g2": 151.6}
VDD = 1.8
STEP = 0.45
DELAY_NS = 0.5
BAND = 1 / 128
FAILED = re.compile(r"error|failed", re.I)


def bench_deck(kit, name):
    return ROOT / "benches" / kit / name


def run(tmp_path, deck, cell, vdd=VDD):
    done = run_deck(tmp_path, deck.read_text(), cell, vdd, timeout=60)
    return done, figures(done.stdout)


def limit(figure, kit="sky130"):
    """A row's maximum, from the kit's limits or, for a project row, from its configuration."""
    rows = []
    for name in (f"cdac8_{kit}.limits.toml", f"cdac8_{kit}.toml"):
        rows += tomllib.loads((ROOT / "signoff" / name).read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == figure)


def settle_ns(tau_ns):
    return DELAY_NS + math.log(1 / BAND) * tau_ns


def tau_for(settle):
    return (settle - DELAY_NS) / math.log(1 / BAND)


def overshoot_settle_ns(step, overshoot, fast_ns, slow_ns):
    """Time after the request at which a fast step of step + overshoot, less a slow one of overshoot, last
    comes back within the band after dipping past the final value."""
    def deviation(time):
        return (step + overshoot) * math.exp(-time / fast_ns) - overshoot * math.exp(-time / slow_ns)

    # the deepest point of the dip, where the two slopes cancel
    deepest = math.log((step + overshoot) * slow_ns / (overshoot * fast_ns)) / (1 / fast_ns - 1 / slow_ns)
    assert deviation(deepest) < -BAND * step
    low, high = deepest, 50 * slow_ns
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if deviation(middle) < -BAND * step else (low, middle)
    return DELAY_NS + low


def other(side):
    return "n" if side == "p" else "p"


# settling

def run_settling(tmp_path, kit, cell):
    return run(tmp_path, bench_deck(kit, "cdac8_settling.sp"), cell, SUPPLY[kit])


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("taus", [{"p": 0.8, "n": 0.6}, {"p": 0.6, "n": 0.8}], ids=["p_slower", "n_slower"])
def test_settling_reports_the_slower_side_against_a_hand_calculation(tmp_path, taus, kit):
    steps = {side: [(STEP, tau)] for side, tau in taus.items()}
    _, figures = run_settling(tmp_path, kit, standin(steps, DELAY_NS))

    for side in ("p", "n"):
        assert figures[f"{side}_settle_ns"] == pytest.approx(settle_ns(taus[side]), abs=0.002)
        assert figures[f"{side}_entry_ns"] == pytest.approx(settle_ns(taus[side]), abs=0.002)
        assert figures[f"{side}_driver_ns"] == pytest.approx(DELAY_NS, abs=0.001)
    assert figures["p_step_mv"] == pytest.approx(-1000 * STEP, abs=0.01)
    assert figures["n_step_mv"] == pytest.approx(1000 * STEP, abs=0.01)
    assert figures["msb_settle_ns"] == pytest.approx(settle_ns(max(taus.values())), abs=0.002)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("margin_ns", [0.05, -0.05], ids=["past", "under"])
@pytest.mark.parametrize("side", ["p", "n"])
def test_settling_just_past_and_just_under_the_limit(tmp_path, side, margin_ns, kit):
    target = limit("settling.msb_settle_ns", kit) + margin_ns
    steps = {side: [(STEP, tau_for(target))], other(side): [(STEP, 0.5)]}
    _, figures = run_settling(tmp_path, kit, standin(steps, DELAY_NS))

    assert figures["msb_settle_ns"] == pytest.approx(target, abs=0.002)
    assert (figures["msb_settle_ns"] > limit("settling.msb_settle_ns", kit)) == (margin_ns > 0)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("side", ["p", "n"])
@pytest.mark.parametrize("step", [[], [(-STEP, 0.6)]], ids=["still", "wrong_sign"])
def test_a_node_that_does_not_step_its_own_way_gives_no_figure(tmp_path, side, step, kit):
    steps = {side: step, other(side): [(STEP, 0.6)]}
    done, figures = run_settling(tmp_path, kit, standin(steps, DELAY_NS))

    assert "msb_settle_ns" not in figures
    assert FAILED.search(done.stdout + done.stderr)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("side", ["p", "n"])
def test_a_step_short_of_a_tenth_of_vdd_fails_its_direction_measure(tmp_path, side, kit):
    steps = {side: [(0.1, 0.6)], other(side): [(STEP, 0.6)]}
    done, _ = run_settling(tmp_path, kit, standin(steps, DELAY_NS))

    assert re.search(rf"meas tran {side}_half_time .* failed", done.stdout)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("side", ["p", "n"])
def test_an_overshoot_that_comes_back_late_gives_the_later_time(tmp_path, side, kit):
    overshoot, fast_ns, slow_ns = 0.06, 0.3, 1.0
    steps = {side: [(STEP + overshoot, fast_ns), (-overshoot, slow_ns)], other(side): [(STEP, 0.3)]}
    _, figures = run_settling(tmp_path, kit, standin(steps, DELAY_NS))

    expected = overshoot_settle_ns(STEP, overshoot, fast_ns, slow_ns)
    assert figures[f"{side}_entry_ns"] < expected - 1.0
    assert figures[f"{side}_settle_ns"] == pytest.approx(expected, abs=0.002)
    assert figures["msb_settle_ns"] == pytest.approx(expected, abs=0.002)


@pytest.mark.parametrize("kit", KITS)
def test_a_slow_tail_past_the_run_is_not_read_as_settled(tmp_path, kit):
    tail, tail_ns = 0.02 * STEP, 20.0
    steps = {"p": [(STEP, 0.3), (tail, tail_ns)], "n": [(STEP, 0.3)]}
    _, figures = run_settling(tmp_path, kit, standin(steps, DELAY_NS))

    # at the limit the tail alone is still twice 1/128 of the whole step from the final value
    assert tail * math.exp(-(limit("settling.msb_settle_ns", kit) - DELAY_NS) / tail_ns) > BAND * (STEP + tail)
    assert "msb_settle_ns" not in figures or figures["msb_settle_ns"] > limit("settling.msb_settle_ns", kit)


@pytest.mark.parametrize("kit", KITS)
def test_settling_without_the_cell_prints_no_figure(tmp_path, kit):
    done, figures = run_settling(tmp_path, kit, "* no cell here\n")

    assert "msb_settle_ns" not in figures
    assert FAILED.search(done.stdout + done.stderr)


def without_solver_note(lines):
    """The deck's lines less the comment lines just above its KLU option, which give each kit's own timings."""
    solver = lines.index(".options klu\n")
    start = solver
    while lines[start - 1].startswith("* "):
        start -= 1
    assert lines[start - 1] == "\n" and start < solver
    return lines[:start] + lines[solver:]


def test_sg13g2_settling_deck_is_the_sky130_deck_with_a_longer_step():
    sg13g2 = bench_deck("sg13g2", "cdac8_settling.sp").read_text().splitlines(keepends=True)
    sky130 = bench_deck("sky130", "cdac8_settling.sp").read_text().splitlines(keepends=True)

    assert sg13g2[1] == ("* a copy of benches/sky130/cdac8_settling.sp, which holds no value of either kit, with a "
                         "10 ps largest step\n")
    assert "tran 5p 21.5n 0 5p\n" in sky130
    expected = [line.replace("tran 5p 21.5n 0 5p", "tran 10p 21.5n 0 10p") for line in without_solver_note(sky130)]
    assert without_solver_note(sg13g2[:1] + sg13g2[2:]) == expected


# bottom-plate switch cells

SWITCH_CELLS = {"lsb_switch": ("lsb_b_switch_4", 4), "msb_switch": ("msb_a_switch_8", 8)}


def switch_standin(bench, up_ohms, down_ohms, delay_ns=DELAY_NS):
    """A switch cell of ideal switches whose plate moves to vrefp through up_ohms and to vrefn through down_ohms.

    Each control reaches the switches delay_ns late through a lossless line, and they swap where it passes half
    the supply, so a move starts at its edge plus delay_ns and the 25 ps to the middle of the 50 ps edge.
    """
    cell, _ = SWITCH_CELLS[bench]
    delayed = ["Esend_req sent_req vss req vss 1", f"Tline_req sent_req vss late_req vss z0=50 td={delay_ns}n",
               "Rend_req late_req vss 50"]
    request = "v(late_req)/v(vdd)"
    models = [f".model standin_up sw vt=0.5 vh=0 ron={up_ohms} roff=1e12",
              f".model standin_down sw vt=0.5 vh=0 ron={down_ohms} roff=1e12",
              ".model standin_in sw vt=0.5 vh=0 ron=100 roff=1e12"]
    if bench == "lsb_switch":
        # a b half: the request moves it from vrefn to vrefp
        ports = "req sample plate vrefp vrefn vdd vss"
        controls = [f"Bup up vss v={request}", f"Bdown down vss v=1 - {request}"]
    else:
        # an a half: on vin while s is high, then on vrefp until the request moves it to vrefn
        ports = "req s vin plate vrefp vrefn vdd vss"
        delayed += ["Esend_s sent_s vss s vss 1", f"Tline_s sent_s vss late_s vss z0=50 td={delay_ns}n",
                    "Rend_s late_s vss 50"]
        sampling = "v(late_s)/v(vdd)"
        controls = [f"Bin in vss v={sampling}", f"Bup up vss v=(1 - {sampling})*(1 - {request})",
                    f"Bdown down vss v=(1 - {sampling})*{request}", "Sin plate vin in vss standin_in"]
    lines = [f".subckt {cell} {ports}", *models, *delayed, *controls,
             "Sup plate vrefp up vss standin_up", "Sdown plate vrefn down vss standin_down", f".ends {cell}"]
    return "\n".join(lines) + "\n"


def load_ff(kit, bench):
    match = re.search(r"^Cload plate 0 (\d+)f$", bench_deck(kit, f"{bench}.sp").read_text(), re.M)
    assert match, f"the {kit} {bench} deck has no plate load"
    return float(match.group(1))


def hand_switch_ns(kit, bench, up_ohms, down_ohms):
    """Time after each edge until the plate stays within 1/128 of the span from its reference, as (up, down).

    The MSB plate leaves vin at half the span, so it must come 64 times closer to vrefp, and every other move
    128 times closer to its reference.
    """
    ns_per_ohm = load_ff(kit, bench) * 1e-6
    up_ratio = 64 if bench == "msb_switch" else 128
    start = DELAY_NS + 0.025
    return start + up_ohms * ns_per_ohm * math.log(up_ratio), start + down_ohms * ns_per_ohm * math.log(128)


def ohms_for(kit, bench, settle):
    return (settle - DELAY_NS - 0.025) / (load_ff(kit, bench) * 1e-6 * math.log(128))


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bench", SWITCH_CELLS)
def test_switch_bench_load_is_three_quarters_of_its_units(kit, bench):
    _, units = SWITCH_CELLS[bench]

    assert load_ff(kit, bench) == pytest.approx(0.75 * units * UNIT_FF[kit], rel=0.005)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bench", SWITCH_CELLS)
@pytest.mark.parametrize("ohms", [(1000.0, 400.0), (400.0, 1000.0)], ids=["up_slower", "down_slower"])
def test_switch_bench_reports_the_slower_move_against_a_hand_calculation(tmp_path, kit, bench, ohms):
    _, figures = run(tmp_path, bench_deck(kit, f"{bench}.sp"), switch_standin(bench, *ohms), SUPPLY[kit])

    up_ns, down_ns = hand_switch_ns(kit, bench, *ohms)
    assert up_ns != pytest.approx(down_ns, abs=0.1)
    assert figures["settle_ns"] == pytest.approx(max(up_ns, down_ns), abs=0.01)
    if bench == "msb_switch":
        assert figures["down_ns"] == pytest.approx(down_ns, abs=0.01)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bench", SWITCH_CELLS)
@pytest.mark.parametrize("margin_ns", [0.05, -0.05], ids=["past", "under"])
def test_switch_bench_just_past_and_just_under_the_limit(tmp_path, kit, bench, margin_ns):
    row = limit(f"{bench}.settle_ns", kit)
    ohms = ohms_for(kit, bench, row + margin_ns)
    _, figures = run(tmp_path, bench_deck(kit, f"{bench}.sp"), switch_standin(bench, ohms, ohms), SUPPLY[kit])

    assert figures["settle_ns"] == pytest.approx(row + margin_ns, abs=0.01)
    assert (figures["settle_ns"] > row) == (margin_ns > 0)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bench", SWITCH_CELLS)
def test_a_plate_that_never_moves_gives_no_figure(tmp_path, kit, bench):
    still = switch_standin(bench, 1000.0, 1000.0).replace("Sup plate vrefp", "Sup plate vrefn")
    done, figures = run(tmp_path, bench_deck(kit, f"{bench}.sp"), still, SUPPLY[kit])

    assert "settle_ns" not in figures
    assert FAILED.search(done.stdout + done.stderr)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("bench", SWITCH_CELLS)
def test_switch_bench_without_the_cell_prints_no_figure(tmp_path, kit, bench):
    done, figures = run(tmp_path, bench_deck(kit, f"{bench}.sp"), "* no cell here\n", SUPPLY[kit])

    assert "settle_ns" not in figures
    assert FAILED.search(done.stdout + done.stderr)


# node B parasitic of the SG13G2 block

def run_parasitic(tmp_path, cell):
    return run(tmp_path, bench_deck("sg13g2", "cdac8_parasitic.sp"), cell, SUPPLY["sg13g2"])


@pytest.mark.parametrize("parasitic", [{"p": 72.0, "n": 60.0}, {"p": 60.0, "n": 72.0}], ids=["p_worse", "n_worse"])
def test_sg13g2_parasitic_reports_the_worse_side_of_a_standin(tmp_path, parasitic):
    _, figures = run_parasitic(tmp_path, parasitic_standin(parasitic, 1050.0, 300.0))

    # the hold resistors and the plate resistors shift the ratio figure by under 1e-3 points
    assert figures["lsb_top_pct"] == pytest.approx(100 * 72.0 / 2100.0, abs=1e-3)
    assert figures["node_b_ff"] == pytest.approx(72.0, rel=1e-4)
    for side in ("p", "n"):
        total = 2100.0 + 300.0 + parasitic[side]
        assert figures[f"vrefp_ratio_{side}"] == pytest.approx(1050.0 / total, rel=1e-4)
        assert figures[f"atten_ratio_{side}"] == pytest.approx(300.0 / total, rel=1e-4)
        assert figures[f"cp_ff_{side}"] == pytest.approx(parasitic[side], rel=1e-4)
        assert figures[f"node_b_dc_{side}"] == pytest.approx(0.6, abs=1e-3)


@pytest.mark.parametrize("margin_pct", [0.01, -0.01], ids=["past", "under"])
def test_sg13g2_parasitic_just_past_and_just_under_the_limit(tmp_path, margin_pct):
    row = limit("parasitic.lsb_top_pct", "sg13g2")
    target = row + margin_pct
    _, figures = run_parasitic(tmp_path, parasitic_standin({"p": 21.0 * target, "n": 60.0}, 1050.0, 300.0))

    assert figures["lsb_top_pct"] == pytest.approx(target, abs=1e-3)
    assert (figures["lsb_top_pct"] > row) == (margin_pct > 0)


def test_sg13g2_parasitic_without_the_cell_prints_no_figure(tmp_path):
    done, figures = run_parasitic(tmp_path, "* no cell here\n")

    assert "lsb_top_pct" not in figures
    assert re.search(r"error|unknown subckt|could not find", done.stdout + done.stderr, re.I)


# hold

def run_hold(tmp_path, kit, cell):
    return run(tmp_path, bench_deck(kit, "cdac8_hold.sp"), cell, SUPPLY[kit])


def hold_generator():
    spec = importlib.util.spec_from_file_location("hold", HOLD_GENERATOR)
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator


@pytest.mark.parametrize("kit", KITS)
def test_hold_of_plates_that_keep_the_rules_is_zero(tmp_path, kit):
    _, figures = run_hold(tmp_path, kit, standin())

    for figure in ("held_mv", "moved_mv", "node_b_offset_mv", "lsb_state_error_mv"):
        assert figures[figure] == pytest.approx(0.0, abs=1e-6)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("plate", ["lsb2a_p", "lsb1b_n"])
def test_a_plate_that_follows_its_request_while_sampling_gives_the_span(tmp_path, plate, kit):
    _, figures = run_hold(tmp_path, kit, standin(faults={plate: "early"}))

    assert figures["held_mv"] == pytest.approx(1000 * SUPPLY[kit], abs=1e-3)
    assert figures["moved_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["lsb_state_error_mv"] == pytest.approx(1000 * SUPPLY[kit], abs=1e-3)


@pytest.mark.parametrize("kit", KITS)
def test_a_plate_that_stays_after_sampling_gives_the_span(tmp_path, kit):
    _, figures = run_hold(tmp_path, kit, standin(faults={"lsb3b_p": "stuck"}))

    assert figures["held_mv"] == pytest.approx(0.0, abs=1e-6)
    assert figures["moved_mv"] == pytest.approx(1000 * SUPPLY[kit], abs=1e-3)
    assert figures["lsb_state_error_mv"] == pytest.approx(1000 * SUPPLY[kit], abs=1e-3)


@pytest.mark.parametrize("kit", KITS)
def test_a_plate_that_follows_its_request_once_sample_top_falls_gives_the_span(tmp_path, kit):
    _, figures = run_hold(tmp_path, kit, standin(faults={"lsb2b_n": "sample_top"}))

    assert figures["lsb_state_error_mv"] == pytest.approx(1000 * SUPPLY[kit], abs=1e-3)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("offsets", [{"lsb3a_p": 0.1, "lsb1b_n": -0.3}, {"lsb3a_p": -0.3, "lsb1b_n": 0.1}],
                         ids=["n_worse", "p_worse"])
def test_hold_reports_the_worst_plate(tmp_path, offsets, kit):
    _, figures = run_hold(tmp_path, kit, standin(offsets=offsets))

    assert figures["held_mv"] == pytest.approx(300.0, abs=1e-3)
    assert figures["moved_mv"] == pytest.approx(300.0, abs=1e-3)
    assert figures["lsb_state_error_mv"] == pytest.approx(300.0, abs=1e-3)


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("margin_mv", [0.01, -0.01], ids=["past", "under"])
def test_hold_just_past_and_just_under_the_limit(tmp_path, kit, margin_mv):
    row = limit("hold.lsb_state_error_mv", kit)
    _, figures = run_hold(tmp_path, kit, standin(offsets={"lsb1a_n": (row + margin_mv) / 1000}))

    assert figures["lsb_state_error_mv"] == pytest.approx(row + margin_mv, abs=1e-4)
    assert (figures["lsb_state_error_mv"] > row) == (margin_mv > 0)


@pytest.mark.parametrize("kit", KITS)
def test_hold_with_a_missing_plate_gives_no_figure(tmp_path, kit):
    done, figures = run_hold(tmp_path, kit, standin(faults={"lsb1a_n": "missing"}))

    assert "lsb_state_error_mv" not in figures
    assert FAILED.search(done.stdout + done.stderr)


@pytest.mark.parametrize("kit", KITS)
def test_committed_hold_deck_is_the_generator_output(kit):
    generator = hold_generator()

    assert generator.deck_path(kit) == bench_deck(kit, "cdac8_hold.sp")
    assert bench_deck(kit, "cdac8_hold.sp").read_text() == generator.deck(kit)


def test_sg13g2_hold_deck_differs_from_sky130_only_in_naming_its_kit():
    sky130, sg13g2 = (hold_generator().deck(kit).splitlines() for kit in KITS)

    assert sky130[1] == "* generated by benches/sky130/hold.py"
    assert sg13g2[1] == "* generated by benches/sky130/hold.py --kit sg13g2"
    assert sky130[:1] + sky130[2:] == sg13g2[:1] + sg13g2[2:]


def test_hold_deck_of_an_unknown_kit_fails():
    with pytest.raises(BuildError, match="unknown kit"):
        hold_generator().deck("sky90")
