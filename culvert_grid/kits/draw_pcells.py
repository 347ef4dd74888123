import json
import sys

import pya


def fail(message):
    # klayout swallows the text of a SystemExit, so the message goes to stderr first
    print(f"draw_pcells: {message}", file=sys.stderr, flush=True)
    sys.exit(1)


request_path, gds_path, table_path = (globals().get(name) for name in ("request", "gds", "table"))
if not (request_path and gds_path and table_path):
    fail("give -rd request=, -rd gds= and -rd table=")

library = pya.Library.library_by_name("SG13_dev")
if library is None:
    fail("the SG13_dev library did not load; is KLAYOUT_PATH the kit's klayout folder?")

with open(request_path) as handle:
    variants = json.load(handle)

layout = pya.Layout()
layout.dbu = 0.001
table = {}
for variant in variants:
    declaration = library.layout().pcell_declaration(variant["pcell"])
    if declaration is None:
        fail(f"SG13_dev has no PCell {variant['pcell']}")
    known = {parameter.name for parameter in declaration.get_parameters()}
    unknown = sorted(set(variant["params"]) - known)
    if unknown:
        fail(f"{variant['pcell']} has no parameter {', '.join(unknown)}")
    cell = layout.create_cell(variant["pcell"], "SG13_dev", variant["params"])
    if cell is None:
        fail(f"{variant['pcell']} with {variant['params']} gave no cell")
    flat = layout.create_cell(variant["name"])
    flat.copy_tree(cell)
    flat.flatten(True)

    shapes, texts = [], []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in flat.shapes(index).each():
            if shape.is_text():
                texts.append([info.layer, info.datatype, shape.text_string, shape.text_pos.x, shape.text_pos.y])
                continue
            polygon = shape.polygon
            if polygon is None:
                continue
            # a PCell draws rectangles here; anything else would be lost in a template of boxes
            region = pya.Region(polygon)
            box = polygon.bbox()
            if not (region ^ pya.Region(box)).is_empty():
                fail(f"{variant['name']} has a shape on {info} that is not a rectangle")
            shapes.append([info.layer, info.datatype, box.left, box.bottom, box.right, box.top])
    box = flat.bbox()
    table[variant["name"]] = {"pcell": variant["pcell"], "params": variant["params"],
                              "bbox": [box.left, box.bottom, box.right, box.top],
                              "shapes": sorted(shapes), "texts": sorted(texts)}

# keep only the flat variants in the library
for cell in list(layout.each_cell()):
    if cell.name not in table:
        layout.delete_cell(cell.cell_index())
options = pya.SaveLayoutOptions()
options.gds2_write_timestamps = False
layout.write(gds_path, options)
with open(table_path, "w") as handle:
    json.dump(table, handle, indent=1, sort_keys=True)
