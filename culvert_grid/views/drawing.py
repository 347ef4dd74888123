from collections import defaultdict

import klayout.db as kdb


class Drawing:
    """Rectangles and labels of one flat cell, in database units."""

    def __init__(self, name, kit):
        self.name = name
        self.kit = kit
        self.shapes = defaultdict(list)
        self.labels = []
        self.pins = []

    def rect(self, layer, x1, y1, x2, y2):
        if layer not in self.kit.LAYERS:
            raise KeyError(f"layer {layer} is not in kit {self.kit.NAME}")
        left, right = sorted((int(x1), int(x2)))
        bottom, top = sorted((int(y1), int(y2)))
        if left == right or bottom == top:
            raise ValueError(f"empty rectangle on {layer} at ({left}, {bottom})")
        self.shapes[layer].append((left, bottom, right, top))

    def pin(self, net, layer, x1, y1, x2, y2):
        self.rect(layer, x1, y1, x2, y2)
        self.rect(f"{layer}.pin", x1, y1, x2, y2)
        self.labels.append((f"{layer}.label", net, (int(x1) + int(x2)) // 2, (int(y1) + int(y2)) // 2))
        self.pins.append((net, layer, tuple(sorted((int(x1), int(x2)))) + tuple(sorted((int(y1), int(y2))))))

    def mirrored(self, axis_x2, rename):
        """A copy reflected about x = axis_x2 / 2, with pin nets renamed."""
        other = Drawing(self.name, self.kit)
        for layer, boxes in self.shapes.items():
            for left, bottom, right, top in boxes:
                other.shapes[layer].append((axis_x2 - right, bottom, axis_x2 - left, top))
        for layer, net, x, y in self.labels:
            other.labels.append((layer, rename(net), axis_x2 - x, y))
        for net, layer, (left, right, bottom, top) in self.pins:
            other.pins.append((rename(net), layer, (axis_x2 - right, axis_x2 - left, bottom, top)))
        return other

    def translate(self, dx, dy):
        for layer, boxes in self.shapes.items():
            self.shapes[layer] = [(left + dx, bottom + dy, right + dx, top + dy) for left, bottom, right, top in boxes]
        self.labels = [(layer, net, x + dx, y + dy) for layer, net, x, y in self.labels]
        self.pins = [(net, layer, (left + dx, right + dx, bottom + dy, top + dy))
                     for net, layer, (left, right, bottom, top) in self.pins]

    def merge(self, other):
        for layer, boxes in other.shapes.items():
            self.shapes[layer].extend(boxes)
        self.labels.extend(other.labels)
        self.pins.extend(other.pins)

    def bbox(self):
        boxes = [box for layer, group in self.shapes.items() for box in group if layer != "boundary"]
        return (min(box[0] for box in boxes), min(box[1] for box in boxes),
                max(box[2] for box in boxes), max(box[3] for box in boxes))

    def layout(self):
        layout = kdb.Layout()
        layout.dbu = self.kit.DBU_UM
        cell = layout.create_cell(self.name)
        for layer in sorted(self.shapes):
            index = layout.layer(*self.kit.LAYERS[layer])
            region = kdb.Region()
            for left, bottom, right, top in self.shapes[layer]:
                region.insert(kdb.Box(left, bottom, right, top))
            # pins and labels stay as drawn, every other layer is merged into clean polygons
            if not layer.endswith(".pin"):
                region.merge()
            cell.shapes(index).insert(region)
        for layer, net, x, y in self.labels:
            cell.shapes(layout.layer(*self.kit.LAYERS[layer])).insert(kdb.Text(net, kdb.Trans(x, y)))
        return layout

    def write_gds(self, path):
        layout = self.layout()
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        # a fixed timestamp keeps the file the same from build to build
        options.gds2_write_timestamps = False
        layout.write(str(path), options)
