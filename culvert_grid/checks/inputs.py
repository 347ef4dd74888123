import json
import math
from fractions import Fraction
from pathlib import Path

import klayout.db as kdb

from culvert_grid import BuildError, kits
from culvert_grid.blocks.plan import SIDES
from culvert_grid.placement import parse_vector


class CheckError(Exception):
    """An input that a check cannot read or judge; the check has not passed."""


def load_report(report):
    """The placement report as a dict, from a dict or from a JSON file."""
    if isinstance(report, dict):
        return report
    path = Path(report)
    try:
        text = path.read_text()
    except OSError as error:
        raise CheckError(f"cannot read the placement report {path}: {error.strerror or error}") from error
    try:
        data = json.loads(text)
    except ValueError as error:
        raise CheckError(f"the placement report {path} is not valid JSON: {error}") from error
    if not isinstance(data, dict):
        raise CheckError(f"the placement report {path} holds no JSON object")
    return data


def field(mapping, key, where="the report"):
    if not isinstance(mapping, dict):
        raise CheckError(f"{where} is not an object")
    if key not in mapping:
        raise CheckError(f"{where} has no '{key}'")
    return mapping[key]


def number(value, where):
    """A JSON number as an exact fraction, read as the decimal it was written as."""
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise CheckError(f"{where} is not a number: {value!r}")
    return Fraction(value) if isinstance(value, int) else Fraction(repr(value))


def pair(value, where):
    if not isinstance(value, list) or len(value) != 2:
        raise CheckError(f"{where} is not a pair of numbers: {value!r}")
    return number(value[0], where), number(value[1], where)


def pitch(report):
    column, row = pair(field(report, "pitch_nm"), "pitch_nm")
    if column <= 0 or row <= 0:
        raise CheckError(f"pitch_nm must be positive, not {field(report, 'pitch_nm')}")
    return column, row


def size(report):
    value = field(report, "size")
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise CheckError(f"size is not a positive whole number: {value!r}")
    return value


def bits(report):
    try:
        return parse_vector(field(report, "vector"))
    except BuildError as error:
        raise CheckError(str(error)) from error


def _bit_names(data, side):
    entries = field(data, "bits", f"side {side}")
    if not isinstance(entries, list) or not entries:
        raise CheckError(f"side {side} lists no bits")
    return [field(entry, "name", f"a bit of side {side}") for entry in entries]


def sides(report):
    """{side: its entry} for every side of the array, each listing exactly the bits of the report's vector."""
    found = field(report, "sides")
    if not isinstance(found, dict) or not found:
        raise CheckError("the report lists no sides")
    unknown = sorted(set(found) - set(SIDES))
    if unknown:
        raise CheckError(f"the report lists unknown sides {', '.join(unknown)}; known sides: {', '.join(SIDES)}")
    missing = [side for side in SIDES if side not in found]
    if missing:
        raise CheckError(f"the report lists no side {', '.join(missing)}; the array has sides {', '.join(SIDES)}")

    vector = field(report, "vector")
    expected = [bit.name for bit in bits(report)]
    for side in SIDES:
        listed = _bit_names(found[side], side)
        absent = [name for name in expected if name not in listed]
        if absent:
            raise CheckError(f"side {side} lists no bit {', '.join(absent)} of vector {vector}")
        extra = ", ".join(repr(name) for name in listed if name not in expected)
        if extra:
            raise CheckError(f"side {side} lists bit {extra}, which vector {vector} does not have")
        repeated = sorted({name for name in listed if listed.count(name) > 1})
        if repeated:
            raise CheckError(f"side {side} lists bit {', '.join(repeated)} more than once")
    return {side: found[side] for side in SIDES}


def text(report, key):
    value = field(report, key)
    if not isinstance(value, str) or not value:
        raise CheckError(f"{key} in the report is not a name: {value!r}")
    return value


def load_kit(name):
    try:
        return kits.load(name)
    except BuildError as error:
        raise CheckError(str(error)) from error


def kit_of(report, name=None):
    reported = text(report, "kit")
    if name is not None and name != reported:
        raise CheckError(f"the report was built for kit '{reported}', not '{name}'")
    return load_kit(reported)


def load_cell(gds, name):
    """A private copy of the GDS with the named cell flattened."""
    path = Path(gds)
    if not path.is_file():
        raise CheckError(f"the layout {path} does not exist")
    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read the layout {path}: {error}") from error
    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"the layout {path} holds no cell '{name}'")
    cell.flatten(True)
    return layout, cell
