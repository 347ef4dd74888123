from pathlib import Path

import jinja2

from culvert_grid.blocks.plan import SIDES, net

TEMPLATES = Path(__file__).parent / "templates"


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def array_netlist(array):
    kit = array.kit
    devices = []
    for side in SIDES:
        for (column, row), tile in sorted(array.tiles.items(), key=lambda item: (item[0][1], item[0][0])):
            label = "dummy" if tile.dummy else tile.bit
            devices.append({"name": f"{label}_{side}_{column}_{row}", "top": net(tile.top, side),
                            "bottom": net(tile.bottom, side)})
    side_um = array.tile.unit_side * kit.dbu_um
    return _environment().get_template("array.spice.j2").render(
        name=array.name, ports=array.ports, devices=devices, model=kit.capacitor_model,
        width=f"{side_um:g}", length=f"{side_um:g}")
