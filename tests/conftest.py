import json
from pathlib import Path

import klayout.db as kdb
import pytest

from culvert_grid import kits

ROOT = Path(__file__).resolve().parent.parent
KIT = kits.load("sky130")
TILE = KIT.tile()
PLATE, CAPACITOR, TOP, CENTRE = TILE.plate, TILE.capacitor, TILE.top, TILE.centre


class Sketch:
    """A flat cell on the SKY130 layers, drawn with klayout.db in nm."""

    def __init__(self, name="case", layout=None):
        if layout is None:
            layout = kdb.Layout()
            layout.dbu = KIT.dbu_um
            layout.create_cell(name)
        self.layout = layout
        self.cell = layout.cell(name)

    @classmethod
    def read(cls, path, name):
        """A built cell, flattened so that its shapes can be erased where they lie."""
        layout = kdb.Layout()
        layout.read(str(path))
        layout.cell(name).flatten(True)
        return cls(name, layout)

    def shapes(self, layer):
        return self.cell.shapes(self.layout.layer(*KIT.layers[layer]))

    def box(self, layer, left, bottom, right, top):
        self.shapes(layer).insert(kdb.Box(left, bottom, right, top))
        return self

    def label(self, layer, text, x, y):
        self.shapes(f"{layer}.label").insert(kdb.Text(text, kdb.Trans(x, y)))
        return self

    def tile(self, column, row, top=None, bottom=None, tie=False):
        """One unit capacitor at the tile (column, row) of a 13.6 um grid, its plates labelled by net."""
        x0, y0 = column * TILE.pitch, row * TILE.pitch
        self.box("met3", x0 + PLATE[0], y0 + PLATE[0], x0 + PLATE[1], y0 + PLATE[1])
        self.box("capm", x0 + CAPACITOR[0], y0 + CAPACITOR[0], x0 + CAPACITOR[1], y0 + CAPACITOR[1])
        self.box("met4", x0 + TOP[0], y0 + TOP[0], x0 + TOP[1], y0 + TOP[1])
        self.box("via3", x0 + CENTRE - 100, y0 + CENTRE - 100, x0 + CENTRE + 100, y0 + CENTRE + 100)
        if tie:
            self.box("met4", x0 + CENTRE - 300, y0 + TOP[1] - 100, x0 + CENTRE + 300, y0 + CAPACITOR[1] + 450)
            self.box("via3", x0 + CENTRE - 100, y0 + CAPACITOR[1] + 150, x0 + CENTRE + 100, y0 + CAPACITOR[1] + 350)
        if top:
            self.label("met4", top, x0 + CENTRE, y0 + CENTRE)
        if bottom:
            self.label("met3", bottom, x0 + PLATE[0] + 200, y0 + PLATE[0] + 200)
        return self

    def erase(self, layer, x, y):
        """Remove every shape of a layer that covers the point (x, y)."""
        shapes = self.shapes(layer)
        doomed = [shape for shape in shapes.each_touching(kdb.Box(x, y, x, y))
                  if shape.polygon is not None and shape.polygon.inside(kdb.Point(x, y))]
        assert doomed, f"no {layer} shape at ({x}, {y})"
        for shape in doomed:
            shapes.erase(shape)
        return self

    def erase_within(self, layer, left, bottom, right, top):
        """Remove every shape of a layer that lies wholly inside a box."""
        area = kdb.Box(left, bottom, right, top)
        shapes = self.shapes(layer)
        doomed = [shape for shape in shapes.each_overlapping(area) if shape.bbox().inside(area)]
        assert doomed, f"no {layer} shape inside {area}"
        for shape in doomed:
            shapes.erase(shape)
        return self

    def write(self, path):
        self.layout.write(str(path))
        return path


@pytest.fixture
def sketch():
    return Sketch


@pytest.fixture
def write_json(tmp_path):
    def write(data, name="case.placement.json"):
        path = tmp_path / name
        path.write_text(json.dumps(data))
        return path
    return write


@pytest.fixture(scope="session", params=["sky130", "sg13g2"])
def kit(request):
    """Each kit that the library draws the capacitor array on, in turn."""
    return kits.load(request.param)
