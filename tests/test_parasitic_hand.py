import importlib.util
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests/cases"))

from bench_run import figures, run_deck  # noqa: E402
from block_standin import parasitic_standin  # noqa: E402

spec = importlib.util.spec_from_file_location("parasitic_hand", ROOT / "studies/parasitic_hand.py")
HAND = importlib.util.module_from_spec(spec)
spec.loader.exec_module(HAND)
DECK = ROOT / "benches/sky130/cdac8_parasitic.sp"

TT = HAND.Corner("tt", 1.8, 27.0)
NFET = "Xn midp sample_top vcm vss sky130_fd_pr__nfet_01v8 ad=0.0777 pd=0.79 as=0.0777 ps=0.79 w=0.42 l=0.15"
PFET = "Xp vcm xreset_b_p_tb midp vdd sky130_fd_pr__pfet_01v8 ad=0.35 pd=2.7 as=0.185 ps=1.37 w=1 l=0.15"
WIRING = """\
* case, extracted by Magic
.subckt cdac8 vrefp vrefn vcm topp topn sample_top vdd vss
X1 midp lsb3a_p sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X2 midp topp sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X3 midn lsb3b_n sky130_fd_pr__cap_mim_m3_1 l=8 w=8
X4 midn topn sky130_fd_pr__cap_mim_m3_1 l=8 w=8
Cw0 midp vss 3e-14
Cw1 lsb3a_p midp 5e-15
Cw2 midp topp 7e-15
Cw3 vcm midp 2f
Cw4 midn vss 2.0e-14
Cw5 midn lsb1b_n 1e-15
Cw6 midp midn 5e-16
Cw7 vss vdd 1e-12
Cw8 midn msb4a_n
+ 4e-16
{devices}
.ends cdac8
.end
"""


def netlist(tmp_path, *devices, text=WIRING):
    path = tmp_path / "cdac8.spice"
    path.write_text(text.replace("{devices}", "\n".join(devices)))
    return path


def bench_run(tmp_path, cp_p, cp_n, header="* run at tt, 1.8 V, 27 C, res typical", drop=()):
    folder = tmp_path / "run"
    folder.mkdir(exist_ok=True)
    (folder / "run.sp").write_text(f"{header}\n.param vdd=1.8\n")
    figures = {"cp_ff_p": cp_p, "cp_ff_n": cp_n, "lsb_array_ff_p": 1952.0, "lsb_array_ff_n": 1952.0}
    (folder / "run.log").write_text("".join(f"{name} = {value}\n" for name, value in figures.items()
                                            if name not in drop))
    return folder


def hand_ff(path):
    sides = HAND.node_b_sides(HAND.elements(path.read_text()), TT)
    return {side: tally.parasitic() * 1e15 for side, tally in sides.items()}


def test_wiring_leaves_out_the_lsb_plates_node_a_and_the_other_node_b(tmp_path):
    sides = HAND.node_b_sides(HAND.elements(netlist(tmp_path).read_text()), TT)

    assert sides["p"].parasitic() == pytest.approx(32e-15)
    assert sides["n"].parasitic() == pytest.approx(20.4e-15)
    assert sides["p"].lsb == pytest.approx(5e-15)
    assert sides["p"].atten == pytest.approx(7e-15)
    assert sides["n"].lsb == pytest.approx(1e-15)
    assert sides["p"].between == sides["n"].between == pytest.approx(0.5e-15)


def test_reset_transistors_match_ngspice(tmp_path):
    # drain capacitance of one extracted reset transistor held at vdd/2 with its gate off, from ngspice ac at 1 MHz
    # on the tt corner of libs.tech/combined: nfet 0.249423 fF, pfet with as=0.185 ps=1.37 on node B 0.351525 fF
    bare = hand_ff(netlist(tmp_path))["p"]
    nfet = hand_ff(netlist(tmp_path, NFET))["p"] - bare
    pfet = hand_ff(netlist(tmp_path, PFET))["p"] - bare

    assert nfet == pytest.approx(0.249423, rel=0.02)
    assert pfet == pytest.approx(0.351525, rel=0.02)


def test_hotter_slower_corner_has_the_larger_junction(tmp_path):
    parsed = HAND.elements(netlist(tmp_path, NFET).read_text())
    slow = HAND.node_b_sides(parsed, HAND.Corner("ss", 1.62, 125.0))["p"].junction
    fast = HAND.node_b_sides(parsed, HAND.Corner("ff", 1.98, -40.0))["p"].junction

    assert slow > HAND.node_b_sides(parsed, TT)["p"].junction > fast


@pytest.mark.parametrize("scale, code", [(1 + HAND.TOLERANCE - 0.001, 0), (1 + HAND.TOLERANCE + 0.001, 1),
                                         (1 - HAND.TOLERANCE + 0.001, 0), (1 - HAND.TOLERANCE - 0.001, 1)],
                         ids=["high_inside", "high_past", "low_inside", "low_past"])
def test_bench_just_past_the_tolerance_fails(tmp_path, scale, code):
    path = netlist(tmp_path, NFET)
    hand = hand_ff(path)
    folder = bench_run(tmp_path, hand["p"] * scale, hand["n"])

    assert HAND.main([str(path), str(folder)]) == code


@pytest.mark.parametrize("off", ["p", "n"])
def test_one_side_off_fails_and_is_named_the_worst(tmp_path, capsys, off):
    path = netlist(tmp_path, NFET)
    hand = hand_ff(path)
    bench = {side: hand[side] * (2.0 if side == off else 1.01) for side in hand}

    assert HAND.main([str(path), str(bench_run(tmp_path, bench["p"], bench["n"]))]) == 1
    assert f"worst side {off}: hand and bench disagree" in capsys.readouterr().out


@pytest.mark.parametrize("first, second", [(1.03, 0.98), (0.98, 1.03)])
def test_worst_side_is_the_larger_difference_in_either_order(first, second):
    tally = HAND.Side()
    tally.wiring["vss"] = 40e-15
    sides = {"p": tally, "n": tally}
    rows, worst, passed = HAND.compare(sides, {"cp_ff_p": 40 * first, "cp_ff_n": 40 * second})

    assert worst[0] == ("p" if first == 1.03 else "n")
    assert worst[3] == pytest.approx(0.03)
    assert passed


def test_swapped_sign_fails(tmp_path):
    path = netlist(tmp_path, NFET)
    hand = hand_ff(path)

    assert HAND.main([str(path), str(bench_run(tmp_path, -hand["p"], -hand["n"]))]) == 1


@pytest.mark.parametrize("line", ["Cw9 midp vss", "Cw9 midp vss 3zz", "Q1 midp vss vdd", "Xq midp",
                                  "Xq midp vss sky130_fd_pr__nfet_01v8 w=0.42 extra", ".include other.spice",
                                  "Rw1 midp midp__1 3.2"])
def test_garbled_line_fails(tmp_path, line):
    path = netlist(tmp_path, line)

    assert HAND.main([str(path), str(bench_run(tmp_path, 32.0, 20.4))]) == 2


@pytest.mark.parametrize("line", [
    "Xm midp vss sky130_fd_pr__cap_mim_m3_1 l=8 w=8",
    "Xb midp sample_top vcm vcm sky130_fd_pr__nfet_01v8 ad=0.0777 pd=0.79 as=0.0777 ps=0.79 w=0.42 l=0.15",
    "Xg vcm midp vss vss sky130_fd_pr__nfet_01v8 ad=0.0777 pd=0.79 as=0.0777 ps=0.79 w=0.42 l=0.15",
    "Xa midp sample_top vcm vss sky130_fd_pr__nfet_01v8 pd=0.79 as=0.0777 ps=0.79 w=0.42 l=0.15",
    "Xr midp vss resistor_of_our_own"],
    ids=["mim_to_vss", "bulk_on_vcm", "gate_on_node_b", "no_drain_area", "unknown_model"])
def test_node_b_element_without_an_estimate_fails(tmp_path, line):
    path = netlist(tmp_path, line)

    assert HAND.main([str(path), str(bench_run(tmp_path, 32.0, 20.4))]) == 2


def test_sg13g2_mim_on_node_b_fails(tmp_path, capsys):
    # the study knows the SKY130 MIM and transistors only, so an SG13G2 netlist must stop it, not lose its units
    path = netlist(tmp_path, text=WIRING.replace("sky130_fd_pr__cap_mim_m3_1 l=8 w=8", "cap_cmim l=8u w=8u"))

    assert HAND.main([str(path), str(bench_run(tmp_path, 32.0, 20.4))]) == 2
    assert "cap_cmim on node B has no capacitance estimate" in capsys.readouterr().err


def test_node_b_without_capacitors_fails(tmp_path, capsys):
    text = "\n".join(line for line in WIRING.splitlines() if not (line.startswith("Cw") and "midn" in line)
                     and not line.startswith("+"))
    path = netlist(tmp_path, text=text)

    assert HAND.main([str(path), str(bench_run(tmp_path, 32.0, 20.4))]) == 2
    assert "node B midn has no capacitors" in capsys.readouterr().err


def test_other_cell_fails(tmp_path):
    path = netlist(tmp_path, text=WIRING.replace("cdac8", "cdac8_array"))

    assert HAND.main([str(path), str(bench_run(tmp_path, 32.0, 20.4))]) == 2


def test_missing_netlist_fails(tmp_path):
    assert HAND.main([str(tmp_path / "absent.spice"), str(bench_run(tmp_path, 32.0, 20.4))]) == 2


def test_missing_run_folder_fails(tmp_path):
    assert HAND.main([str(netlist(tmp_path)), str(tmp_path / "absent")]) == 2


def test_missing_bench_figure_fails(tmp_path):
    folder = bench_run(tmp_path, 32.0, 20.4, drop=("cp_ff_n",))

    assert HAND.main([str(netlist(tmp_path)), str(folder)]) == 2


@pytest.mark.parametrize("header", ["* run at typical, 1.8 V, 27 C", "* a deck without the corner line", ""])
def test_unknown_corner_fails(tmp_path, header):
    folder = bench_run(tmp_path, 32.0, 20.4, header=header)

    assert HAND.main([str(netlist(tmp_path)), str(folder)]) == 2


def standin(parasitic_ff):
    return parasitic_standin(parasitic_ff, 700.0, 280.0)


def run_bench(tmp_path, cell):
    done = run_deck(tmp_path, DECK.read_text(), cell, 1.8, timeout=60)
    return done, figures(done.stdout)


@pytest.mark.parametrize("parasitic", [{"p": 30.0, "n": 20.0}, {"p": 20.0, "n": 30.0}], ids=["p_worse", "n_worse"])
def test_bench_reports_the_worse_side_of_a_standin(tmp_path, parasitic):
    _, figures = run_bench(tmp_path, standin(parasitic))

    # two halves of 700 fF on node B, so 30 fF is 30 / 1400 of the LSB array; the hold resistor and the plate
    # resistors together shift the ratio figure by 5e-4 points
    assert figures["lsb_top_pct"] == pytest.approx(100 * 30.0 / 1400.0, abs=1e-3)
    assert figures["node_b_ff"] == pytest.approx(30.0, rel=1e-4)
    for side in ("p", "n"):
        total = 1400.0 + 280.0 + parasitic[side]
        assert figures[f"vrefp_ratio_{side}"] == pytest.approx(700.0 / total, rel=1e-4)
        assert figures[f"atten_ratio_{side}"] == pytest.approx(280.0 / total, rel=1e-4)
        assert figures[f"cp_ff_{side}"] == pytest.approx(parasitic[side], rel=1e-4)
        assert figures[f"lsb_array_ff_{side}"] == pytest.approx(1400.0, rel=1e-4)
        assert figures[f"node_b_dc_{side}"] == pytest.approx(0.9, abs=1e-3)


def test_bench_without_the_cell_prints_no_figure(tmp_path):
    done, figures = run_bench(tmp_path, "* no cell here\n")

    assert "lsb_top_pct" not in figures
    assert re.search(r"error|unknown subckt|could not find", done.stdout + done.stderr, re.I)


def test_bench_sees_a_parasitic_one_femtofarad_apart(tmp_path):
    _, low = run_bench(tmp_path, standin({"p": 28.0, "n": 28.0}))
    _, high = run_bench(tmp_path, standin({"p": 29.0, "n": 28.0}))

    assert high["lsb_top_pct"] - low["lsb_top_pct"] == pytest.approx(100 / 1400.0, rel=1e-3)
