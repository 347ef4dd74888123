import argparse
import dataclasses
import importlib.util
import os
import re
import shutil
from pathlib import Path

import pytest

from culvert_grid import BuildError, kits

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("unit_sizing", ROOT / "studies/unit_sizing.py")
unit_sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(unit_sizing)

SG13G2 = kits.load("sg13g2")
SG13G2_MODELS = ("cornerCAP.lib", "capacitors_mod.lib", "capacitors_mod_mismatch.lib", "capacitors_stat.lib")
MAGIC_RULES = Path("libs.tech") / "magic" / "ihp-sg13g2-extract.tech"


def test_limits_come_from_the_specification():
    limits = unit_sizing.read_limits()

    assert limits.parasitic_percent == 5.0
    assert limits.dnl == 0.5
    assert limits.inl == 0.5
    assert limits.set_size == 40
    assert limits.area == 50000


@pytest.mark.parametrize("row", ["lsb_top_parasitic", "dnl", "inl"])
def test_a_missing_spec_row_stops_the_study(tmp_path, row):
    text = unit_sizing.LIMITS.read_text().replace(f'name = "{row}"\n', 'name = "renamed"\n')
    path = tmp_path / "limits.toml"
    path.write_text(text)

    with pytest.raises(SystemExit, match=f"has no spec row {row}$"):
        unit_sizing.read_limits(path)


def test_a_missing_limit_stops_the_study(tmp_path):
    text = unit_sizing.LIMITS.read_text().replace("samples = 40\n", "", 1)
    path = tmp_path / "limits.toml"
    path.write_text(text)

    with pytest.raises(SystemExit, match="spec row dnl .* gives no number for samples"):
        unit_sizing.read_limits(path)


def test_a_missing_limits_file_stops_the_study(tmp_path):
    with pytest.raises(SystemExit, match="is missing"):
        unit_sizing.read_limits(tmp_path / "limits.toml")


def test_node_b_estimate_follows_the_placement():
    placement = unit_sizing.array_placement()

    assert placement.tiles_per_row == 9
    assert placement.route_pitches == 2.5
    assert placement.node_b_joins == 20
    assert placement.node_b_tiles == unit_sizing.NODE_B_UNITS == 16
    assert unit_sizing.LSB_UNITS == 14


def test_pitch_is_the_kit_tile():
    assert unit_sizing.pitch(8.0) == pytest.approx(8.0 + 1.0 + 4.6)


def sg13g2_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        pytest.fail("PDK_ROOT must hold ihp-sg13g2")
    return Path(root) / "ihp-sg13g2"


@pytest.fixture
def kit_copy(tmp_path):
    """The SG13G2 capacitor models and Magic rules under tmp_path/ihp-sg13g2, to be garbled."""
    root = tmp_path / "ihp-sg13g2"
    models = unit_sizing.sg13g2_models(root)
    models.mkdir(parents=True)
    for name in SG13G2_MODELS:
        shutil.copy(unit_sizing.sg13g2_models(sg13g2_root()) / name, models / name)
    (root / MAGIC_RULES).parent.mkdir(parents=True)
    shutil.copy(sg13g2_root() / MAGIC_RULES, root / MAGIC_RULES)
    return root


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def test_sg13g2_limits_come_from_the_specification():
    limits = unit_sizing.read_limits(unit_sizing.SG13G2_LIMITS)

    assert limits == unit_sizing.Limits(parasitic_percent=5.0, dnl=0.5, inl=0.5, set_size=40, area=50000)


def test_cmim_comes_from_the_kit_models():
    cmim = unit_sizing.sg13g2_values(sg13g2_root())

    assert cmim.corners["typical"] == pytest.approx((1.5e-15, 1.0))
    assert cmim.corners["low"] == pytest.approx((1.35e-15, 0.9))
    assert cmim.corners["high"] == pytest.approx((1.65e-15, 1.1))
    assert cmim.perimeter == pytest.approx(40e-18)
    assert cmim.mismatch == 0.01
    assert cmim.process == 0.033


def test_cmim_capacitance_counts_area_and_perimeter():
    cmim = unit_sizing.sg13g2_values(sg13g2_root())

    assert [round(unit_sizing.cmim_capacitance(cmim, corner, 4.0), 2) for corner in ("typical", "low", "high")] == \
        [24.64, 22.24, 27.04]
    assert unit_sizing.cmim_capacitance(cmim, "typical", 8.0) == pytest.approx(96.0 + 1.28)


def test_a_changed_value_is_read_from_the_corner_library(kit_copy):
    edit(unit_sizing.sg13g2_models(kit_copy) / "cornerCAP.lib", ".param cap_carea = 1.5E-15",
         ".param cap_carea = 1.6E-15")

    assert unit_sizing.sg13g2_values(kit_copy).corners["typical"][0] == pytest.approx(1.6e-15)


def test_ngspice_measures_the_cmim_of_the_models():
    assert unit_sizing.sg13g2_spice_capacitance(sg13g2_root(), 8.0) == pytest.approx(97.28, rel=1e-4)


GARBLED = [
    ("cornerCAP.lib", ".LIB cap_bcs\n", ".LIB cap_bcs_old\n", "does not hold the section cap_bcs once"),
    ("cornerCAP.lib", ".param cap_carea = 1.1*1.5E-15", ".param cap_carea = 1.1*1.5E-15*2",
     "cap_carea in section cap_wcs is not a number"),
    ("cornerCAP.lib", ".param cap_cpara  = 1.1\n", "", "section cap_wcs of cornerCAP.lib does not set"),
    ("cornerCAP.lib", ".include capacitors_mod.lib\n.ENDL cap_typ",
     ".include capacitors_mod_mismatch.lib\n.ENDL cap_typ", "section cap_typ of cornerCAP.lib holds an unexpected"),
    ("capacitors_mod.lib", "CJSW=40E-18)", "CJSW=40E-18 DEL=0.1)", "not TC1, TC2, TNOM, CJ and CJSW"),
    ("capacitors_mod.lib", "CJ=cap_carea", "CJ=1.5E-3", "takes CJ from 1.5E-3"),
    ("capacitors_mod.lib", ".subckt cap_cmim PLUS", ".subckt cap_mim PLUS", "does not hold the cap_cmim subcircuit"),
    ("capacitors_mod.lib", "w=w/sf scale=1\n", "w=w/sf scale=2\n", "holds an unexpected line: C1"),
    ("capacitors_mod.lib", "R1 PLUS 1 r=55m\n", "R1 PLUS 1 r=55m\nC2 PLUS MINUS 1f\n", "unexpected line: C2"),
    ("capacitors_mod.lib", ".param sf=1E-6", ".param sf=1E-3", "sf=1E-6"),
    ("capacitors_mod_mismatch.lib", "CJSW=40E-18", "CJSW=41E-18", "differs from that of capacitors_mod.lib"),
    ("capacitors_mod_mismatch.lib", "agauss(1, 0.01,", "agauss(1, 0.01*2,", "mismatch term"),
    ("capacitors_mod_mismatch.lib", "sqrt(l*w*1e12))'", "(l*w*1e12))'", "unexpected line"),
    ("capacitors_stat.lib", "gauss(cap_carea_norm, 0.033, num_sigmas)", "gauss(cap_carea_norm, 0.033)",
     "process term"),
]


@pytest.mark.parametrize("name, old, new, message", GARBLED)
def test_a_garbled_model_stops_the_study(kit_copy, name, old, new, message):
    edit(unit_sizing.sg13g2_models(kit_copy) / name, old, new)

    with pytest.raises(SystemExit, match=message):
        unit_sizing.sg13g2_values(kit_copy)


@pytest.mark.parametrize("name", SG13G2_MODELS)
def test_a_missing_model_file_stops_the_study(kit_copy, name):
    (unit_sizing.sg13g2_models(kit_copy) / name).unlink()

    with pytest.raises(SystemExit, match="is missing from the kit"):
        unit_sizing.sg13g2_values(kit_copy)


def test_a_changed_model_stops_the_whole_study(kit_copy, monkeypatch):
    edit(unit_sizing.sg13g2_models(kit_copy) / "cornerCAP.lib", ".param cap_carea = 1.5E-15",
         ".param cap_carea = 1.6E-15")
    monkeypatch.setenv("PDK_ROOT", str(kit_copy.parent))

    with pytest.raises(SystemExit, match="4 x 4 um C0 is"):
        unit_sizing.sg13g2_study(argparse.Namespace(seed=1, samples=2))


def test_magic_rules_are_the_typical_topmetal1_rules():
    rules = unit_sizing.magic_rules(sg13g2_root(), SG13G2)

    assert rules == {"sidewall": (162.172, 0.343), "area": 5.649, "perimeter": 37.383, "plane": 42.708}


@pytest.mark.parametrize("old, new", [
    ("defaultoverlap     allm6 metal6 allm5 metal5 42.708", ""),
    ("defaultperimeter   allm6 metal6 37.383",
     "defaultperimeter   allm6 metal6 37.383\n defaultperimeter   allm6 metal6 1"),
    ("variants ()\n", "variants (typ)\n"),
])
def test_garbled_magic_rules_stop_the_study(kit_copy, old, new):
    edit(kit_copy / MAGIC_RULES, old, new)

    with pytest.raises(SystemExit, match="typical variant block"):
        unit_sizing.magic_rules(kit_copy, SG13G2)


def test_magic_rules_of_other_layers_are_refused():
    with pytest.raises(SystemExit, match="not of Metal4 over Metal5"):
        unit_sizing.magic_rules(sg13g2_root(), dataclasses.replace(SG13G2, top_plate="Metal4"))


def test_node_b_wiring_follows_the_rules_and_the_tile():
    rules = {"sidewall": (100.0, 0.36), "area": 10.0, "perimeter": 20.0, "plane": 50.0}

    wiring, route = unit_sizing.sg13g2_wiring(rules, SG13G2)

    assert route == pytest.approx(1.64 * 50.0 + 2 * 100.0 / (1.64 + 0.36))
    assert wiring.join_ff == pytest.approx((2.0 * 10.0 + 2 * 20.0) * 11.48 / 1000)
    assert wiring.fringe_ff_per_tile == pytest.approx(4 * 2.0 * 20.0 / 1000)
    assert wiring.route_af_per_um == 234.0


@pytest.mark.parametrize("route", [234 * 1.0099, 234 * 0.9901])
def test_a_route_within_one_percent_passes(route):
    unit_sizing.check_route(route, unit_sizing.Wiring(234.0, 1.0, 0.3))


@pytest.mark.parametrize("route", [234 * 1.0101, 234 * 0.9899])
def test_a_route_past_one_percent_stops_the_study(route):
    with pytest.raises(SystemExit, match="Magic's rules give"):
        unit_sizing.check_route(route, unit_sizing.Wiring(234.0, 1.0, 0.3))


def test_sg13g2_placement_and_pitch_come_from_the_kit():
    placement = unit_sizing.array_placement(SG13G2)

    assert placement == unit_sizing.Placement(tiles_per_row=9, route_pitches=2.5, node_b_joins=20, node_b_tiles=16)
    assert SG13G2.unit_side == 10000
    assert SG13G2.unit_side_min == 5000
    for size in (5.0, 6.0, 8.0, 10.0):
        assert unit_sizing.pitch(size, SG13G2) == pytest.approx(size + 2 * 1.2 + 11.48)
    assert unit_sizing.collector_span(SG13G2) == pytest.approx(1.0 + 14 * 0.6 + 0.15)


@pytest.mark.parametrize("kit, size, expected", [(SG13G2, 5.0, True), (SG13G2, 4.999, False), (SG13G2, 4.0, False),
                                                 (unit_sizing.KIT, 4.0, True), (unit_sizing.KIT, 3.999, False)])
def test_sides_below_the_kit_minimum_are_not_drawn(kit, size, expected):
    assert unit_sizing.drawable(size, kit) is expected


def test_the_pitch_of_a_side_below_the_kit_minimum_is_refused():
    with pytest.raises(BuildError, match="below the sg13g2 minimum of 5 um"):
        unit_sizing.pitch(4.999, SG13G2)


def test_an_array_below_the_kit_minimum_stops_the_extraction():
    with pytest.raises(SystemExit, match="the array of 4 x 4 um units does not build: .*below the sg13g2 minimum"):
        unit_sizing.extracted_node_b(sg13g2_root(), SG13G2, 162, 4.0)


def test_a_missing_magic_setup_stops_the_extraction(kit_copy):
    with pytest.raises(SystemExit, match="ihp-sg13g2.magicrc is missing from the kit"):
        unit_sizing.extracted_node_b(kit_copy, SG13G2, 162, 10.0)


@pytest.mark.parametrize("percent, expected", [(2.0, "within target"), (2.001, "within limit"),
                                               (5.0, "within limit"), (5.001, "over limit")])
def test_parasitic_status_just_past_each_limit(percent, expected):
    assert unit_sizing.status(percent, unit_sizing.read_limits(unit_sizing.SG13G2_LIMITS)) == expected


@pytest.mark.parametrize("sigma, percent, area, expected", [
    (0.25 / 3 - 1e-6, 2.0, 50000, (True, True, True)),
    (0.25 / 3 + 1e-6, 2.0, 50000, (False, True, True)),
    (0.08, 2.001, 50000, (True, False, True)),
    (0.08, 2.0, 50000.1, (True, True, False)),
])
def test_criteria_just_past_each_limit(sigma, percent, area, expected):
    limits = unit_sizing.read_limits(unit_sizing.SG13G2_LIMITS)

    assert unit_sizing.criteria(sigma, percent, area, limits) == expected


@pytest.mark.parametrize("order", [(6.0, 10.0, 8.0), (10.0, 8.0, 6.0)])
def test_the_smallest_side_that_meets_everything_is_chosen(order):
    meets = {6.0: (True, False, True), 8.0: (True, True, True), 10.0: (True, True, True)}

    assert unit_sizing.smallest_side({size: meets[size] for size in order}) == 8.0


def test_no_side_is_chosen_when_none_meets_everything():
    assert unit_sizing.smallest_side({8.0: (True, False, True), 10.0: (False, True, True)}) is None


@pytest.mark.parametrize("percent, expected", [({8.0: 3.0, 10.0: 2.5}, 10.0), ({8.0: 2.5, 10.0: 3.0}, 8.0)])
@pytest.mark.parametrize("order", [(6.0, 8.0, 10.0), (10.0, 8.0, 6.0)])
def test_the_side_of_least_parasitic_is_named_when_none_meets_everything(order, percent, expected):
    meets = {6.0: (True, False, False), 8.0: (True, False, True), 10.0: (True, False, True)}
    percent = {6.0: 1.0, **percent}

    assert unit_sizing.closest_side({size: meets[size] for size in order}, percent) == expected


@pytest.mark.parametrize("meets", [(False, False, True), (True, False, False)])
def test_no_side_is_named_when_none_meets_mismatch_and_area(meets):
    assert unit_sizing.closest_side({10.0: meets}, {10.0: 2.0}) is None


def extraction(p_ground, n_ground, units=2):
    return f"""* NGSPICE file created from flat.ext - technology: ihp-sg13g2

.subckt flat vss midp midn topp lsb3a_p msb4a_p
+ lsb3a_n
X0 midp lsb3a_p cap_cmim l=8u w=8u
X1 vss vss cap_cmim l=8u w=8u
C0 midp vss {p_ground}
C1 lsb3a_p midp 5f
C2 midp topp 2f
C3 msb4a_p midp 0.25f
C6 midp msb4a_p 0.25f
C4 midn vss {n_ground}
C5 lsb3a_n midn 7f
.ends
""".replace("X1 vss vss cap_cmim l=8u w=8u\n", "X1 vss vss cap_cmim l=8u w=8u\n" * (units - 1))


@pytest.mark.parametrize("p_ground, n_ground, expected", [("10f", "12f", 12.0), ("12f", "10f", 12.5)])
def test_extracted_node_b_is_the_worse_side(p_ground, n_ground, expected):
    assert unit_sizing.node_b_capacitance(extraction(p_ground, n_ground), 2) == pytest.approx(expected)


@pytest.mark.parametrize("value, expected", [("1.5p", 1500.0), ("2e-15", 2.0), ("300a", 0.3)])
def test_extracted_values_keep_their_units(value, expected):
    assert unit_sizing.node_b_capacitance(extraction(value, "0f"), 2) == pytest.approx(expected + 0.5)


def test_an_extraction_that_lost_a_unit_stops_the_study():
    with pytest.raises(SystemExit, match="holds 2 cap_cmim units, not 3"):
        unit_sizing.node_b_capacitance(extraction("10f", "12f"), 3)


@pytest.mark.parametrize("old, new", [("C4 midn vss 12f", "C4 midn vss"), ("C4 midn vss 12f", "C4 midn vss 12 fF"),
                                      ("X1 vss vss cap_cmim", "X1 vss vss cap_mim")])
def test_a_garbled_extraction_stops_the_study(old, new):
    with pytest.raises(SystemExit, match="unparsed line"):
        unit_sizing.node_b_capacitance(extraction("10f", "12f").replace(old, new), 2)


def test_an_extraction_without_node_b_stops_the_study():
    netlist = "\n".join(line for line in extraction("10f", "12f").splitlines() if "midn" not in line)

    with pytest.raises(SystemExit, match="gives midn no capacitance"):
        unit_sizing.node_b_capacitance(netlist, 2)


def test_the_sg13g2_study_prints_its_figures(capsys):
    unit_sizing.sg13g2_study(argparse.Namespace(seed=1, samples=2))
    printed = capsys.readouterr().out

    assert "the kit's unit 10 x 10 um and its least side 5 um" in printed
    assert "| 4 x 4 | 24.64 | 22.24 | 27.04 |" in printed
    assert "| 8 x 8 | 97.28 | 87.68 | 106.88 |" in printed
    assert "one cap_cmim w=8u l=8u: 97.280 fF against 97.280 fF from the parameters (+0.000 %)" in printed
    assert "Tile pitch P = s + 2 x 1.2 + 11.48 um for a side s, node B route 2.5 P + 1 um, 20 joins and 16 tiles" \
        in printed
    assert "| sidewall | 162.172 aF/um over (space + 0.343 um) |" in printed
    assert "| 4 x 4 | - | - | - | - | - | - | - | below the kit's 5 um minimum | - | - |" in printed
    assert "| 8 x 8 | 21.9 | 55.7 | 13.0 | 19.8 | 4.8 | 37.6 | 3.061 | within limit | 0.183 | 0.365 |" in printed
    assert "| 10 x 10 | 23.9 | 60.7 | 14.2 | 19.8 | 4.8 | 38.7 | 2.026 | within limit | 0.122 | 0.244 |" in printed

    # the 4 um array is not built, and every other side is extracted against its estimate
    assert "| 4 x 4 | below the kit's 5 um minimum, not built | - | - | - | - | - | - |" in printed
    extracted = {}
    for size, estimate in (("6", "36.4"), ("8", "37.6"), ("10", "38.7")):
        row = re.search(rf"^\| {size} x {size} \| ([0-9.]+) \| {estimate} \| [0-9.]+ \| [0-9.]+ \| [a-z ]+ \| "
                        r"[0-9.]+ \| [0-9.]+ \|$", printed, re.M)
        assert row, f"no extracted row for {size} um"
        extracted[size] = row.group(1)
    assert f"the kit's unit, 10 x 10 um: Cp = {extracted['10']} fF" in printed

    # the parts add up to the extracted figure, and each stands beside its estimate
    assert ("once more without the straps between node B's tiles, where node B falls into its route and its 16 "
            "tiles") in printed
    parts = {}
    for label, estimate in (("shielded exit route", "14.2"), ("joins", "19.8"), ("tile top plates", "4.8"),
                            ("total", "38.7")):
        row = re.search(rf"^\| {label} \| ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \| [0-9.]+ \| {estimate} \|$", printed,
                        re.M)
        assert row, f"no parts row for {label}"
        parts[label] = [float(value) for value in row.groups()]
    assert parts["total"][2] == pytest.approx(float(extracted["10"]), abs=0.05 + 0.01 * parts["total"][2])
    assert sum(parts[label][2] for label in ("shielded exit route", "joins", "tile top plates")) == \
        pytest.approx(parts["total"][2], abs=0.15)

    assert "| 4 x 4 | below the kit's 5 um minimum | - | - |" in printed
    assert "| 10 x 10 | 214.9 x 224.5 | 48,243 | 96 |" in printed
    assert "| cap_cmim | 8 x 8 | 0.125 | 0.028 | 0.028 | 0.019 |" in printed
    assert "| 4 x 4 | 0.166 | 1.000 | below the kit's 5 um minimum | - | yes | - | - |" in printed
    assert "| 10 x 10 | 0.067 | 1.000 | 2.026 | 48,243 | yes | no | yes |" in printed
    assert printed.endswith("no size meets every criterion\nleast Cp with mismatch and area met: 10 x 10 um, 2.026 %\n")


def strapped_extraction(n_substrate):
    return f"""* NGSPICE file created from flat.ext - technology: ihp-sg13g2
X0 midp lsb3a_p cap_cmim l=10u w=10u
X1 midp topp cap_cmim l=10u w=10u
X2 midn lsb3a_n cap_cmim l=10u w=10u
X3 midn topn cap_cmim l=10u w=10u
C0 midp sub 10f
C1 vss midp 6f
C2 midp lsb3a_p 5f
C3 topp midp 2f
C4 midn sub {n_substrate}
C5 midn vss 4f
C6 lsb3a_p sub 9f
"""


def unstrapped_extraction():
    return """* NGSPICE file created from flat.ext - technology: ihp-sg13g2
X0 a_1# lsb3a_p cap_cmim l=10u w=10u
X1 a_2# topp cap_cmim l=10u w=10u
X2 b_1# lsb3a_n cap_cmim l=10u w=10u
X3 b_2# topn cap_cmim l=10u w=10u
C0 midp vss 3f
C1 sub midp 0.5f
C2 a_1# sub 4f
C3 vss a_2# 1f
C4 a_1# lsb3a_p 5f
C5 a_1# a_2# 1f
C6 topp a_2# 2f
C7 midn vss 2f
C8 b_1# sub 7f
C9 b_2# vss 3f
"""


@pytest.mark.parametrize("n_substrate, side", [("5f", "p"), ("20f", "n")])
def test_node_b_parts_are_those_of_the_worse_side(n_substrate, side):
    found, parts = unit_sizing.node_b_parts(strapped_extraction(n_substrate), unstrapped_extraction(), 4, 2)

    assert found == side
    expected = {"p": {("route", "substrate"): 0.5, ("route", "ground"): 3.0, ("tiles", "substrate"): 4.0,
                      ("tiles", "ground"): 1.0, ("straps", "substrate"): 5.5, ("straps", "ground"): 2.0,
                      ("total", "substrate"): 10.0, ("total", "ground"): 6.0},
                "n": {("route", "substrate"): 0.0, ("route", "ground"): 2.0, ("tiles", "substrate"): 7.0,
                      ("tiles", "ground"): 3.0, ("straps", "substrate"): 13.0, ("straps", "ground"): -1.0,
                      ("total", "substrate"): 20.0, ("total", "ground"): 4.0}}[side]
    assert parts == pytest.approx(expected)


def test_parts_without_a_substrate_net_stop_the_study():
    with pytest.raises(SystemExit, match="no net sub of its own"):
        unit_sizing.node_b_parts(strapped_extraction("5f").replace(" sub ", " vss "), unstrapped_extraction(), 4, 2)


def test_a_strapped_node_b_in_pieces_stops_the_study():
    strapped = strapped_extraction("5f").replace("X1 midp topp", "X1 a_9# topp")

    with pytest.raises(SystemExit, match="side p is in 2 pieces although its straps are drawn"):
        unit_sizing.node_b_parts(strapped, unstrapped_extraction(), 4, 2)


def test_garbled_parts_stop_the_study():
    with pytest.raises(SystemExit, match="unparsed line"):
        unit_sizing.node_b_parts(strapped_extraction("5f"), unstrapped_extraction().replace("3f", "3 fF"), 4, 2)


def test_parts_without_the_labelled_node_b_stop_the_study():
    unstrapped = "\n".join(line for line in unstrapped_extraction().splitlines() if not line.startswith("C0 midp"))
    unstrapped = unstrapped.replace("C1 sub midp 0.5f", "")

    with pytest.raises(SystemExit, match="gives midp no capacitance"):
        unit_sizing.node_b_parts(strapped_extraction("5f"), unstrapped, 4, 2)


@pytest.mark.parametrize("tiles", [1, 3])
def test_unstrapped_tiles_that_are_not_one_piece_each_stop_the_study(tiles):
    with pytest.raises(SystemExit, match=f"falls into its route and 2 pieces with a unit, not into its route and its "
                                         f"{tiles} tiles"):
        unit_sizing.node_b_parts(strapped_extraction("5f"), unstrapped_extraction(), 4, tiles)


def test_a_tile_on_a_piece_of_node_a_is_not_lost():
    # had node A lost its straps too, an attenuation unit's bottom plate would be a piece of node A, and its top
    # plate would count as no part of node B
    unstrapped = unstrapped_extraction().replace("X1 a_2# topp", "X1 a_2# c_1#").replace("C6 topp a_2#", "C6 c_1# a_2#")

    with pytest.raises(SystemExit, match="falls into its route and 1 pieces with a unit"):
        unit_sizing.node_b_parts(strapped_extraction("5f"), unstrapped, 4, 2)


@pytest.mark.parametrize("total", [99.1, 100.9])
def test_untapped_parasitic_within_one_percent_passes(total):
    unit_sizing.check_untapped(total, 100.0)


@pytest.mark.parametrize("total", [98.9, 101.1])
def test_untapped_parasitic_past_one_percent_stops_the_study(total):
    with pytest.raises(SystemExit, match="without its taps"):
        unit_sizing.check_untapped(total, 100.0)


def test_the_array_without_node_b_straps_keeps_its_routes_and_node_a_straps():
    strapped = unit_sizing.build_array(SG13G2, 10.0)
    unstrapped = unit_sizing.build_array(SG13G2, 10.0, node_b_straps=False)

    assert unit_sizing.cdac8.route_array is unit_sizing.routing.route_array
    assert any(tile.joins for tile in strapped.tiles.values() if tile.top == "B")
    assert not any(tile.joins for tile in unstrapped.tiles.values() if tile.top == "B")
    assert [tile.joins for tile in unstrapped.tiles.values() if tile.top == "A"] == \
        [tile.joins for tile in strapped.tiles.values() if tile.top == "A"]
    assert [(route.node, route.exit, route.edges) for route in unstrapped.routes] == \
        [(route.node, route.exit, route.edges) for route in strapped.routes]


def test_the_untapped_array_loses_only_its_taps(tmp_path):
    array = unit_sizing.build_array(SG13G2, 10.0)
    array.write_gds(tmp_path / "tapped.gds")
    unit_sizing.untapped(SG13G2, array)(tmp_path / "untapped.gds")
    counts = {}
    for name in ("tapped", "untapped"):
        layout = unit_sizing.kdb.Layout()
        layout.read(str(tmp_path / f"{name}.gds"))
        top = layout.top_cell()
        counts[name] = {(info.layer, info.datatype): unit_sizing.kdb.Region(top.begin_shapes_rec(index)).area()
                        for index, info in zip(layout.layer_indexes(), layout.layer_infos())}

    taps = {SG13G2.layers[name] for name in ("Activ", "Cont", "pSD")}
    assert all(counts["tapped"][layer] > 0 for layer in taps)
    assert all(counts["untapped"].get(layer, 0) == 0 for layer in taps)
    assert {layer: area for layer, area in counts["tapped"].items() if layer not in taps} == \
        {layer: area for layer, area in counts["untapped"].items() if layer not in taps}
