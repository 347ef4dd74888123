from culvert_grid.checks.inputs import CheckError, field, load_report, pair, pitch, sides
from culvert_grid.views.report import NEIGHBOURS

CENTROID_INTENT = "common-centroid"


def _listed_bits(report):
    listed = {}
    for side, data in sides(report).items():
        entries = field(data, "bits", f"side {side}")
        if not isinstance(entries, list) or not entries:
            raise CheckError(f"side {side} lists no bits")
        listed[side] = [field(entry, "name", f"a bit of side {side}") for entry in entries]
    return listed


def _units(report, listed):
    """Each unit of the report as (its name in messages, the unit), once its side and bit are known."""
    units = field(report, "units")
    if not isinstance(units, list) or not units:
        raise CheckError("the report lists no units")
    found = []
    for index, unit in enumerate(units):
        where = f"unit {index}"
        side = field(unit, "side", where)
        if not isinstance(side, str) or side not in listed:
            raise CheckError(f"{where} is on side {side!r}, which the report does not list")
        if field(unit, "bit", where) not in listed[side]:
            raise CheckError(f"{where} names bit {unit['bit']!r}, which side {side} does not list")
        found.append((where, unit))
    return found


def centroid(report):
    """Every bit's centroid lies within one column pitch in x and one row pitch in y of its side's array centroid.

    Failures come worst first, ranked by the larger of the two offsets in pitches.
    """
    report = load_report(report)
    intent = field(report, "intent")
    if intent != CENTROID_INTENT:
        raise CheckError(f"the centroid invariant holds on {CENTROID_INTENT} builds only, not on intent {intent!r}")
    column_pitch, row_pitch = pitch(report)
    listed = _listed_bits(report)
    centres = {}
    for where, unit in _units(report, listed):
        centre = pair(field(unit, "centre_nm", where), f"centre_nm of {where}")
        centres.setdefault((unit["side"], unit["bit"]), []).append(centre)

    found = []
    for side, names in listed.items():
        where = f"side {side}"
        array_x, array_y = pair(field(sides(report)[side], "centroid_nm", where), f"centroid_nm of {where}")
        for name in names:
            group = centres.get((side, name))
            if not group:
                found.append((float("inf"), f"{where} bit {name}: no units, so its centroid is undefined"))
                continue
            offset_x = sum(x for x, _ in group) / len(group) - array_x
            offset_y = sum(y for _, y in group) / len(group) - array_y
            if abs(offset_x) <= column_pitch and abs(offset_y) <= row_pitch:
                continue
            pitches = (offset_x / column_pitch, offset_y / row_pitch)
            found.append((max(abs(value) for value in pitches),
                          f"{where} bit {name}: centroid ({float(pitches[0]):+.4f}, {float(pitches[1]):+.4f}) "
                          f"pitches, ({float(offset_x):+.1f}, {float(offset_y):+.1f}) nm, from the array centroid, "
                          "more than one pitch"))
    found.sort(key=lambda entry: -entry[0])
    return [message for _, message in found]


def neighbours(report):
    """Every active unit has a tile, active or dummy, in each of its eight neighbouring positions."""
    report = load_report(report)
    listed = _listed_bits(report)

    failures = []
    for where, unit in _units(report, listed):
        around = field(unit, "neighbours", where)
        allowed = set(listed[unit["side"]]) | {"dummy", "none"}
        missing = []
        for direction, _, _ in NEIGHBOURS:
            value = field(around, direction, f"neighbours of {where}")
            if not isinstance(value, str) or value not in allowed:
                raise CheckError(f"neighbours of {where} name {value!r} to the {direction}, "
                                 "which is no bit, 'dummy' or 'none'")
            if value == "none":
                missing.append(direction)
        if missing:
            failures.append(f"side {unit['side']} unit {unit['bit']} at {field(unit, 'position', where)}: "
                            f"no tile to the {', '.join(missing)}")
    return failures
