import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("unit_sizing", ROOT / "studies/unit_sizing.py")
unit_sizing = importlib.util.module_from_spec(spec)
spec.loader.exec_module(unit_sizing)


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
