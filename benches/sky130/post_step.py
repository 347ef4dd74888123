import argparse
import math
import os
import re
import sys
from pathlib import Path

# the post steps run from the project's root with their folder on the path, so the root is added
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from culvert_grid import kits  # noqa: E402

LINE = re.compile(r"^(\w+) = (.*?)\s*$")
NUMERAL = re.compile(r"^[-+0-9.eE]+$")


def read_figures(text, names=None, error=ValueError):
    """The value printed as 'name = number' under each of the given names, or without names under every name
    whose value is written in digits. A name printed twice, a value that does not parse and a missing name
    fail."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        if (name not in names) if names is not None else not NUMERAL.match(value):
            continue
        if name in found:
            raise error(f"{name} is printed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise error(f"{name} = {value!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise error(f"{name} = {value} is not finite")
    missing = [name for name in names or () if name not in found]
    if missing:
        raise error(f"the run log has no {', '.join(missing)}")
    return found


def read_log(folder, error):
    log = Path(folder) / "run.log"
    try:
        return log.read_text()
    except OSError as failure:
        raise error(f"cannot read {log}: {failure.strerror or failure}") from None


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(bench, description, kit_help, deck_path, deck, post, errors):
    """Write the bench's deck for a kit with --write-deck, or else run its post step on $SIGNOFF_DIR, where
    post takes the folder and the kit's name and raises one of errors on a run it cannot read."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("--write-deck", action="store_true")
    parser.add_argument("--kit", default="sky130", choices=sorted(kits.KNOWN), help=kit_help)
    options = parser.parse_args()
    if options.write_deck:
        deck_path(options.kit).parent.mkdir(exist_ok=True)
        deck_path(options.kit).write_text(deck(options.kit))
        sys.exit(0)
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.exit(f"{bench}: SIGNOFF_DIR is not set")
    try:
        post(folder, options.kit)
    except errors as error:
        sys.exit(f"{bench}: {error}")
