from pathlib import Path

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def _environment():
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES), undefined=jinja2.StrictUndefined,
                              keep_trailing_newline=True)


def array_netlist(array):
    kit = array.kit
    devices = []
    for side in ("p", "n"):
        for (column, row), tile in sorted(array.tiles.items(), key=lambda item: (item[0][1], item[0][0])):
            if tile.dummy:
                top = bottom = "vss"
                label = "dummy"
            else:
                top = f"{tile.top}{side}"
                bottom = f"{tile.bottom}{side}" if tile.bottom == "top" else f"{tile.bottom}_{side}"
                label = tile.bit
            devices.append({"name": f"{label}_{side}_{column}_{row}", "top": top, "bottom": bottom})
    side_um = kit.UNIT_SIDE * kit.DBU_UM
    return _environment().get_template("array.spice.j2").render(
        name=array.drawing.name, ports=array.ports, devices=devices, model=kit.CAPACITOR_MODEL,
        width=f"{side_um:g}", length=f"{side_um:g}")
