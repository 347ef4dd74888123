import hashlib
import json
import os
import subprocess
from dataclasses import dataclass
from pathlib import Path

from culvert_grid import BuildError

SCRIPT = Path(__file__).with_name("draw_pcells.py")
CACHE = Path(__file__).resolve().parents[2] / "build" / "pcells"
TIMEOUT_S = 300


@dataclass(frozen=True)
class PCell:
    """One flat variant of a kit PCell: its shapes as (kit layer, left, bottom, right, top) and its pins."""

    name: str
    bbox: tuple
    shapes: tuple
    pins: tuple


def klayout_path(kit):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise BuildError(f"PDK_ROOT is not set, so the {kit.name} PCells cannot be drawn")
    folder = Path(root) / kit.signoff_kit / "libs.tech" / "klayout"
    if not (folder / "python").is_dir():
        raise BuildError(f"the {kit.name} PCell library is not under {folder}")
    return folder


def _variant_name(pcell, params):
    words = [pcell] + [f"{key}{params[key]}" for key in sorted(params)]
    return "_".join(words).replace(".", "p").replace("-", "m")


def _run(kit, variants, folder):
    folder.mkdir(parents=True, exist_ok=True)
    request = folder / "request.json"
    request.write_text(json.dumps(variants, indent=1, sort_keys=True))
    environment = dict(os.environ, KLAYOUT_PATH=str(klayout_path(kit)))
    command = ["klayout", "-zz", "-rd", f"request={request}", "-rd", f"gds={folder / 'pcells.gds'}",
               "-rd", f"table={folder / 'partial.json'}", "-r", str(SCRIPT)]
    try:
        result = subprocess.run(command, env=environment, capture_output=True, text=True,
                                timeout=TIMEOUT_S)
    except FileNotFoundError as error:
        raise BuildError(f"klayout is needed to draw the {kit.name} PCells: {error}") from error
    except subprocess.TimeoutExpired as error:
        raise BuildError(f"klayout took more than {TIMEOUT_S} s to draw the {kit.name} PCells") from error
    if result.returncode != 0 or not (folder / "partial.json").is_file():
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-10:])
        raise BuildError(f"klayout could not draw the {kit.name} PCells:\n{tail}")
    (folder / "partial.json").replace(folder / "table.json")


def draw(kit, pcell, **params):
    """A kit PCell with the given parameters, drawn by the kit's own library under klayout and kept on disk."""
    params = {key: str(value) for key, value in params.items()}
    name = _variant_name(pcell, params)
    variant = {"name": name, "pcell": pcell, "params": params}
    digest = hashlib.sha256(json.dumps([variant, SCRIPT.read_text()], sort_keys=True).encode()).hexdigest()[:16]
    folder = CACHE / kit.name / f"{name}_{digest}"
    if not (folder / "table.json").is_file():
        _run(kit, [variant], folder)
    try:
        entry = json.loads((folder / "table.json").read_text())[name]
    except (json.JSONDecodeError, KeyError) as error:
        raise BuildError(f"the PCell table in {folder} is unreadable: {error}") from error

    names = {value: key for key, value in kit.layers.items()}
    shapes, pins = [], []
    for layer, datatype, *box in entry["shapes"]:
        if (layer, datatype) not in names:
            raise BuildError(f"the {pcell} PCell draws on {layer}/{datatype}, which kit {kit.name} does not name")
        target = pins if names[layer, datatype].endswith(".pin") else shapes
        target.append((names[layer, datatype], *box))
    return PCell(name, tuple(entry["bbox"]), tuple(shapes), tuple(pins))
