import importlib.util
import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
GENERATOR = ROOT / "benches/sky130/charge.py"
DECK = ROOT / "benches/sky130/cdac8_charge.sp"
LIMITS = ROOT / "signoff/cdac8_sky130.limits.toml"
VDD = 1.8
UNIT_FF = 133.0
KITS = ["sky130", "sg13g2"]
sys.path.insert(0, str(ROOT / "tests/cases"))
sys.path.insert(0, str(ROOT / "benches/sky130"))
sys.path.insert(0, str(ROOT / "studies"))

import bench_run  # noqa: E402
import paper_figures  # noqa: E402
from switched_standin import UNIT_FF as STANDIN_UNIT_FF  # noqa: E402
from switched_standin import standin  # noqa: E402

spec = importlib.util.spec_from_file_location("charge", GENERATOR)
charge = importlib.util.module_from_spec(spec)
spec.loader.exec_module(charge)


def limit(figure):
    rows = tomllib.loads(LIMITS.read_text())["spec"]
    return next(row["max"] for row in rows if row["figure"] == figure)


def run_log(drawn, unit_ff=UNIT_FF, supply=VDD, returned=None, finished=None):
    """The lines that a run of the charge deck prints, from the charge each code draws from vrefp in fC."""
    returned = returned or {}
    finished = finished or {}
    lines = [f"vdd_v = {supply!r}", f"unit_ff = {unit_ff!r}"]
    for code in charge.CODES:
        lines += [f"finished_{code} = {finished.get(code, charge.RESTORED_NS)!r}", f"charge_p_{code} = {drawn[code]!r}",
                  f"charge_n_{code} = {returned.get(code, -drawn[code])!r}"]
    return "\n".join(lines) + "\n"


def binary_fc(code, unit_ff=UNIT_FF, supply=VDD):
    return charge.binary_charge(code) * unit_ff * supply


def scaled(ratio):
    """Charges that are each code's binary-weighted charge times ratio."""
    return {code: ratio * binary_fc(code) for code in charge.CODES}


# the binary-weighted array

def test_two_bits_against_a_hand_count():
    # Each side: 2 + 1 C0 and a 1 C0 termination, T = 4 C0, top plates floating from 1/2, vref = 1.
    # Trial of bit 1: on P the 2 C0 goes to vrefp and the top plate rises by 2/4 less the input, so it draws
    # 2 (1 - 1/2) = 1; N puts the other 2 C0 on vrefp and draws 1 as well.
    # Code 0 (bit 1 cleared): P returns the 2 C0 to vrefn and tries the 1 C0, the top plate falls by 1/4 and the
    # 1 C0 draws 1 (1 + 1/4) = 1.25; N returns the 2 C0 to vrefp and moves the 1 C0 off it, the top plate rises
    # by 1/4, the 2 C0 draws 2 (1 - 1/4) = 1.5 and the termination 1 (0 - 1/4) = -0.25. Total 2 + 2.5 = 4.5.
    # Code 2 (bit 1 set): P keeps the 2 C0 and adds the 1 C0, the top plate rises by 1/4, the 1 C0 draws 0.75 and
    # the 2 C0 -0.5; N moves the 1 C0 off vrefp, the top plate falls by 1/4 and the termination draws 0.25.
    # Total 2 + 0.5 = 2.5. Bit 0 switches nothing, so codes 1 and 3 draw as codes 0 and 2.
    assert [charge.binary_charge(code, 2) for code in range(4)] == pytest.approx([4.5, 4.5, 2.5, 2.5], abs=1e-12)


@pytest.mark.parametrize("bits", [2, 3, 5, 8])
def test_the_average_over_all_codes_is_ginsburgs(bits):
    average = np.mean([charge.binary_charge(code, bits) for code in range(2 ** bits)])
    expected = sum(2.0 ** (bits + 1 - 2 * i) * (2 ** i - 1) for i in range(1, bits + 1))

    assert average == pytest.approx(expected, rel=1e-12)
    assert charge.binary_charge(0, 8) != pytest.approx(charge.binary_charge(170, 8))


@pytest.mark.parametrize("bits", [3, 8])
def test_every_code_matches_the_paper_figures_charge_model(bits):
    array = paper_figures.binary_weighted(bits)
    for code, vin in enumerate(paper_figures.code_centres(array)):
        converted, charges = paper_figures.conversion(array, vin)
        assert converted == code
        assert charge.binary_charge(code, bits) == pytest.approx(sum(map(sum, charges.values())), abs=1e-9)


@pytest.mark.parametrize("code, bits", [(-1, 8), (256, 8), (4, 2), (1.0, 8), (True, 8), (0, 1), (0, 2.0)])
def test_a_code_or_resolution_out_of_range_is_refused(code, bits):
    with pytest.raises(ValueError):
        charge.binary_charge(code, bits)


def test_the_codes_stand_for_the_whole_range():
    series = paper_figures.series_split(paper_figures.plan.VECTOR)
    ideal = {code: sum(map(sum, paper_figures.conversion(series, vin)[1].values()))
             for code, vin in enumerate(paper_figures.code_centres(series))}
    binary = {code: charge.binary_charge(code) for code in range(256)}

    def mean(values, codes):
        return np.mean([values[code] for code in codes])

    assert len(set(charge.CODES)) == 16
    assert sorted(code >> 4 for code in charge.CODES) == list(range(16))
    assert sorted(code & 15 for code in charge.CODES) == list(range(16))
    for bit in range(8):
        assert sum(code >> bit & 1 for code in charge.CODES) == 8
    assert mean(ideal, charge.CODES) == pytest.approx(mean(ideal, range(256)), rel=0.003)
    assert mean(binary, charge.CODES) == pytest.approx(mean(binary, range(256)), rel=0.003)
    ratio = mean(ideal, charge.CODES) / mean(binary, charge.CODES)
    assert ratio == pytest.approx(mean(ideal, range(256)) / mean(binary, range(256)), rel=0.001)


# ratio arithmetic on fixed log text

def test_the_ratio_is_the_mean_charge_over_the_binary_arrays_at_the_measured_unit():
    drawn = {code: 5000.0 + 10 * index for index, code in enumerate(charge.CODES)}
    found = charge.figures_of(run_log(drawn, unit_ff=120.0, supply=1.62))

    binary = np.mean([charge.binary_charge(code) for code in charge.CODES]) * 120.0 * 1.62
    assert found["charge_fc"] == pytest.approx(5075.0, rel=1e-12)
    assert found["binary_charge_fc"] == pytest.approx(binary, rel=1e-12)
    assert found["ratio_to_binary"] == pytest.approx(5075.0 / binary, rel=1e-12)
    assert found["charge_c0_vref"] == pytest.approx(5075.0 / (120.0 * 1.62), rel=1e-12)
    assert found["vrefn_charge_fc"] == pytest.approx(-5075.0, rel=1e-12)


@pytest.mark.parametrize("margin", [1e-3, -1e-3], ids=["past", "under"])
def test_just_past_and_just_under_the_limit(margin):
    target = limit("charge.ratio_to_binary") + margin
    found = charge.figures_of(run_log(scaled(target)))

    assert found["ratio_to_binary"] == pytest.approx(target, rel=1e-12)
    assert (found["ratio_to_binary"] > limit("charge.ratio_to_binary")) == (margin > 0)


def test_the_order_of_the_lines_does_not_change_the_figures():
    drawn = {code: 4000.0 + 37 * (index % 5) for index, code in enumerate(charge.CODES)}
    lines = run_log(drawn).splitlines()

    assert charge.figures_of("\n".join(reversed(lines))) == charge.figures_of("\n".join(lines))


@pytest.mark.parametrize("unit_ff, supply", [(0.0, VDD), (-133.0, VDD), (UNIT_FF, 0.0)])
def test_a_unit_or_supply_that_is_not_positive_is_refused(unit_ff, supply):
    with pytest.raises(charge.ChargeError):
        charge.figures_of(run_log(scaled(0.1), unit_ff=unit_ff, supply=supply))


def test_no_charge_drawn_is_refused():
    with pytest.raises(charge.ChargeError, match="draws"):
        charge.figures_of(run_log({code: 0.0 for code in charge.CODES}))


def test_a_transient_cut_short_is_refused():
    with pytest.raises(charge.ChargeError, match="stopped at 30"):
        charge.figures_of(run_log(scaled(0.1), finished={charge.CODES[3]: 30.0}))


@pytest.mark.parametrize("name", ["unit_ff", "vdd_v", f"charge_p_{charge.CODES[5]}", f"charge_n_{charge.CODES[0]}",
                                  f"finished_{charge.CODES[-1]}"])
def test_a_missing_line_is_refused(name):
    text = re.sub(rf"^{name} = .*\n", "", run_log(scaled(0.1)), flags=re.M)

    with pytest.raises(charge.ChargeError, match=f"no {name}"):
        charge.figures_of(text)


@pytest.mark.parametrize("garbled", ["12.3.4", "nan", "", "-inf", "1e400"])
def test_a_garbled_line_is_refused(garbled):
    name = f"charge_p_{charge.CODES[7]}"
    text = re.sub(rf"^{name} = .*$", f"{name} = {garbled}", run_log(scaled(0.1)), flags=re.M)

    with pytest.raises(charge.ChargeError, match=name):
        charge.figures_of(text)


def test_a_repeated_line_is_refused():
    with pytest.raises(charge.ChargeError, match="unit_ff is printed twice"):
        charge.figures_of(run_log(scaled(0.1)) + "unit_ff = 133\n")


def test_a_missing_log_fails_the_post_step(tmp_path):
    done = subprocess.run([sys.executable, str(GENERATOR)], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})

    assert done.returncode != 0
    assert "cannot read" in done.stderr


def test_the_post_step_prints_the_figures(tmp_path):
    (tmp_path / "run.log").write_text(run_log(scaled(0.2)))
    done = subprocess.run([sys.executable, str(GENERATOR)], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"})

    assert done.returncode == 0, done.stderr
    assert float(dict(re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M))["ratio_to_binary"]) == pytest.approx(0.2)


# the deck on a stand-in of capacitors and ideal switches

def run_deck(tmp_path, cell, deck=DECK, vdd=VDD, models=()):
    return bench_run.run_deck(tmp_path, deck.read_text(), cell, vdd, models)


def ideal_charges():
    """Charge from vrefp of each code by the paper figures study's model of cdac8, in C0 Vref."""
    series = paper_figures.series_split(paper_figures.plan.VECTOR)
    result = {}
    for code in charge.CODES:
        converted, charges = paper_figures.conversion(series, charge.code_centre(code))
        assert converted == code
        result[code] = sum(map(sum, charges.values()))
    return result


def test_the_deck_on_an_ideal_standin_draws_the_charge_model(tmp_path):
    done = run_deck(tmp_path, standin())
    printed = charge.carry.read_figures(done.stdout, charge.figure_names(), charge.ChargeError)
    found = charge.figures_of(done.stdout)

    ideal = ideal_charges()
    assert printed["unit_ff"] == pytest.approx(STANDIN_UNIT_FF, rel=1e-6)
    for code, value in ideal.items():
        assert printed[f"charge_p_{code}"] == pytest.approx(value * STANDIN_UNIT_FF * VDD, rel=2e-4)
    binary = sum(charge.binary_charge(code) for code in charge.CODES)
    assert found["ratio_to_binary"] == pytest.approx(sum(ideal.values()) / binary, rel=2e-4)
    assert found["charge_c0_vref"] == pytest.approx(np.mean(list(ideal.values())), rel=2e-4)


def test_the_ratio_does_not_follow_the_unit(tmp_path):
    small = charge.figures_of(run_deck(tmp_path, standin(unit_ff=80.0)).stdout)
    large = charge.figures_of(run_deck(tmp_path, standin(unit_ff=150.0)).stdout)

    assert large["charge_fc"] == pytest.approx(small["charge_fc"] * 150 / 80, rel=2e-4)
    assert large["ratio_to_binary"] == pytest.approx(small["ratio_to_binary"], rel=2e-4)


def test_the_deck_without_the_cell_gives_no_figures(tmp_path):
    done = run_deck(tmp_path, "* no cell here\n")

    with pytest.raises(charge.ChargeError):
        charge.figures_of(done.stdout)


def sg13g2_typical_capacitors():
    root = os.environ.get("PDK_ROOT")
    library = Path(root or "") / "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
    if not root or not library.is_file():
        pytest.fail("PDK_ROOT must hold ihp-sg13g2")
    return [f".lib {library} cap_typ", ".temp 27"]


def test_the_sg13g2_deck_meters_the_kit_unit_and_the_charge_model(tmp_path):
    supply = 1.2
    done = run_deck(tmp_path, standin(), charge.deck_path("sg13g2"), supply, sg13g2_typical_capacitors())
    printed = charge.carry.read_figures(done.stdout, charge.figure_names(), charge.ChargeError)
    found = charge.figures_of(done.stdout)

    # a 10 x 10 um cap_cmim at cap_typ: 1.5 fF/um2 of area and 40 aF/um of perimeter
    assert printed["unit_ff"] == pytest.approx(1.5 * 100 + 0.04 * 40, rel=1e-4)
    assert printed["vdd_v"] == pytest.approx(supply, rel=1e-9)
    ideal = ideal_charges()
    for code, value in ideal.items():
        assert printed[f"charge_p_{code}"] == pytest.approx(value * STANDIN_UNIT_FF * supply, rel=2e-4)
    # the block's units are the stand-in's, so the ratio follows the kit unit that the binary array is built of
    binary = sum(charge.binary_charge(code) for code in charge.CODES)
    unit_ratio = STANDIN_UNIT_FF / printed["unit_ff"]
    assert found["ratio_to_binary"] == pytest.approx(unit_ratio * sum(ideal.values()) / binary, rel=2e-4)


# decks of each kit

@pytest.mark.parametrize("kit", KITS)
def test_committed_deck_is_the_generator_output(kit):
    assert charge.deck_path(kit).read_text() == charge.deck(kit)


def test_the_kits_decks_differ_in_the_generator_and_the_unit_alone():
    sky130, sg13g2 = (charge.deck(kit).splitlines() for kit in KITS)
    differing = [(first, second) for first, second in zip(sky130, sg13g2) if first != second]

    assert len(sky130) == len(sg13g2)
    assert differing == [
        ("cdac8 reference charge per conversion, generated by benches/sky130/charge.py",
         "cdac8 reference charge per conversion, generated by benches/sky130/charge.py --write-deck --kit sg13g2"),
        ("Xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=8 l=8", "Xunit unit 0 cap_cmim w=10u l=10u")]


def test_deck_of_an_unknown_kit_is_refused():
    with pytest.raises(ValueError, match="unknown kit 'absent'"):
        charge.deck("absent")


def script_copy(tmp_path):
    """Copies of the charge script and the carry and post step scripts that it imports, so that --write-deck
    writes beside them."""
    folder = tmp_path / "benches" / "sky130"
    folder.mkdir(parents=True)
    for name in ("charge.py", "carry.py", "post_step.py"):
        shutil.copy(ROOT / "benches/sky130" / name, folder / name)
    return folder


def test_the_kit_option_writes_the_committed_deck(tmp_path):
    folder = script_copy(tmp_path)
    done = subprocess.run([sys.executable, str(folder / "charge.py"), "--write-deck", "--kit", "sg13g2"],
                          capture_output=True, text=True, env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin"})

    assert done.returncode == 0, done.stderr
    assert (tmp_path / "benches/sg13g2/cdac8_charge.sp").read_text() == charge.deck_path("sg13g2").read_text()
    assert not (folder / "cdac8_charge.sp").exists()


@pytest.mark.parametrize("arguments", [["--write-deck", "--kit", "absent"], ["--write-deck", "--kit"], ["--kit", "sg"]])
def test_a_garbled_kit_option_fails(tmp_path, arguments):
    folder = script_copy(tmp_path)
    done = subprocess.run([sys.executable, str(folder / "charge.py"), *arguments], capture_output=True, text=True,
                          env={"PYTHONPATH": str(ROOT), "PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(tmp_path)})

    assert done.returncode != 0
    assert "--kit" in done.stderr
    assert not list(tmp_path.glob("benches/*/cdac8_charge.sp"))
