import tomllib
from pathlib import Path

import pytest

from culvert_grid.checks.layout import dummy_ring, guard_ring, shield, switch_ring, unit_count
from culvert_grid.checks.placement import centroid, neighbours
from culvert_grid.checks.rules import wide_spacing

# views built by make; a missing view makes the check raise, so the test fails and is never skipped
BUILD = Path(__file__).resolve().parent.parent / "build"
KITS = ("sky130", "sg13g2")


def array_views(kit):
    return BUILD / kit / "gds/cdac8_array.gds", BUILD / kit / "views/cdac8_array.placement.json"


CHECKS = {
    "centroid": lambda gds, report, kit: centroid(report),
    "neighbours": lambda gds, report, kit: neighbours(report),
    "unit_count": unit_count,
    "shield": shield,
    "dummy_ring": dummy_ring,
    "guard_ring": guard_ring,
}


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("check", CHECKS)
def test_built_array_holds(check, kit):
    failures = CHECKS[check](*array_views(kit), kit)
    assert not failures, "\n".join(failures)


# the whole block: the array checks on its array, and the switch row's own ring
BLOCK_CHECKS = {
    "unit_count": unit_count,
    "shield": shield,
    "dummy_ring": dummy_ring,
    "guard_ring": guard_ring,
    "switch_ring": switch_ring,
}


@pytest.mark.parametrize("kit", KITS)
@pytest.mark.parametrize("check", BLOCK_CHECKS)
def test_built_block_holds(check, kit):
    failures = BLOCK_CHECKS[check](BUILD / kit / "gds/cdac8.gds", BUILD / kit / "views/cdac8.placement.json", kit)
    assert not failures, "\n".join(failures)


# every SG13G2 cell that the sign-off judges, measured against the wide-line spaces the kit's deck misses
SG13G2_CELLS = tomllib.loads((BUILD.parent / "signoff/cdac8_sg13g2.toml").read_text())["library"]["cells"]


@pytest.mark.parametrize("cell", SG13G2_CELLS)
def test_built_cell_keeps_wide_line_spaces(cell):
    failures = wide_spacing(BUILD / "sg13g2/gds" / f"{cell}.gds", cell, "sg13g2")
    assert not failures, "\n".join(failures)
