import importlib

from culvert_grid import BuildError

KNOWN = {"sky130": "culvert_grid.kits.sky130"}


def load(name):
    if name not in KNOWN:
        raise BuildError(f"unknown kit '{name}'; known kits: {', '.join(sorted(KNOWN))}")
    return importlib.import_module(KNOWN[name])
