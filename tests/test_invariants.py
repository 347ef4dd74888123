from pathlib import Path

from culvert_grid.checks.layout import dummy_ring, guard_ring, shield, unit_count
from culvert_grid.checks.placement import centroid, neighbours

# views built by make; a missing view makes the check raise, so the test fails and is never skipped
BUILD = Path(__file__).resolve().parent.parent / "build/sky130"
GDS = BUILD / "gds/cdac8_array.gds"
REPORT = BUILD / "views/cdac8_array.placement.json"


def test_centroid_of_built_array():
    failures = centroid(REPORT)
    assert not failures, "\n".join(failures)


def test_neighbours_of_built_array():
    failures = neighbours(REPORT)
    assert not failures, "\n".join(failures)


def test_unit_count_of_built_array():
    failures = unit_count(GDS, REPORT, "sky130")
    assert not failures, "\n".join(failures)


def test_shield_of_built_array():
    failures = shield(GDS, REPORT, "sky130")
    assert not failures, "\n".join(failures)


def test_dummy_ring_of_built_array():
    failures = dummy_ring(GDS, REPORT, "sky130")
    assert not failures, "\n".join(failures)


def test_guard_ring_of_built_array():
    failures = guard_ring(GDS, REPORT, "sky130")
    assert not failures, "\n".join(failures)
