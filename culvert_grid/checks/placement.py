from collections import Counter

from culvert_grid.checks.inputs import CheckError, bits, field, load_report, pair, pitch, sides
from culvert_grid.views.report import NEIGHBOURS

CENTROID_INTENT = "common-centroid"


def _listed_bits(report):
    return {side: [entry["name"] for entry in data["bits"]] for side, data in sides(report).items()}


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


def _unit_shortfalls(report, listed, units):
    """A message for each bit of each side whose units in the report differ in number from the vector's."""
    counted = Counter((unit["side"], unit["bit"]) for _, unit in units)
    vector = {bit.name: bit.units for bit in bits(report)}
    messages = []
    for side, names in listed.items():
        for name in names:
            count, wanted = counted[side, name], vector[name]
            if count != wanted:
                messages.append(f"side {side} bit {name}: {count} unit{'' if count == 1 else 's'} in the report, "
                                f"the vector gives {wanted}")
    return messages


def centroid(report):
    """Every bit's centroid lies within one column pitch in x and one row pitch in y of its side's array centroid.

    Failures come worst first, ranked by the larger of the two offsets in pitches. A bit whose units differ in
    number from the vector's ranks before them all.
    """
    report = load_report(report)
    intent = field(report, "intent")
    if intent != CENTROID_INTENT:
        raise CheckError(f"the centroid invariant holds on {CENTROID_INTENT} builds only, not on intent {intent!r}")
    column_pitch, row_pitch = pitch(report)
    listed = _listed_bits(report)
    units = _units(report, listed)
    centres = {}
    for where, unit in units:
        centre = pair(field(unit, "centre_nm", where), f"centre_nm of {where}")
        centres.setdefault((unit["side"], unit["bit"]), []).append(centre)

    found = [(float("inf"), message) for message in _unit_shortfalls(report, listed, units)]
    for side, names in listed.items():
        where = f"side {side}"
        array_x, array_y = pair(field(sides(report)[side], "centroid_nm", where), f"centroid_nm of {where}")
        for name in names:
            group = centres.get((side, name))
            if not group:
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
    """Every active unit has a tile, active or dummy, in each of its eight neighbouring positions.

    A bit whose units differ in number from the vector's fails as well, since its missing units go unchecked.
    """
    report = load_report(report)
    listed = _listed_bits(report)
    units = _units(report, listed)

    failures = _unit_shortfalls(report, listed, units)
    for where, unit in units:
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
