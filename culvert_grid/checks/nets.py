from dataclasses import dataclass

import klayout.db as kdb

from culvert_grid.blocks.plan import array_ports
from culvert_grid.checks.inputs import CheckError, bits, field, kit_of, load_cell, load_report, text


@dataclass(frozen=True)
class Capacitor:
    box: kdb.Box
    top: str | None
    bottom: str | None
    plate: bool


def inner_point(polygon):
    """A point inside a polygon: the vertex mean of its first convex part."""
    part = next(iter(polygon.decompose_convex()))
    points = list(part.each_point())
    return kdb.Point(round(sum(point.x for point in points) / len(points)),
                     round(sum(point.y for point in points) / len(points)))


class Nets:
    """The nets of one built cell as klayout.db extracts them, named by the labels on the array's metals."""

    def __init__(self, gds, report, kit=None):
        report = load_report(report)
        self.kit = kit_of(report, kit)
        vias, self.capacitor = self.kit.vias, self.kit.capacitor
        self.metals = (self.kit.collector, self.kit.bottom_route, self.kit.bottom_plate, self.kit.top_plate)
        self.top_plate = self.kit.top_plate
        self.bottom_plate = self.kit.bottom_plate
        self.name = text(report, "cell")
        self.layout, self.cell = load_cell(gds, self.name)
        self.dbu = self.layout.dbu
        self._flat = {}

        extractor = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(self.layout, self.cell, []))
        own_via = () if self.kit.capacitor_via in vias else (self.kit.capacitor_via,)
        self.layers = {name: extractor.make_layer(self._index(name), name)
                       for name in self.metals + vias + own_via + (self.capacitor,)}
        for name in self.metals + (self.capacitor,):
            extractor.connect(self.layers[name])
        for lower, via, upper in zip(self.metals[:-2], vias[:-1], self.metals[1:-1]):
            extractor.connect(self.layers[lower], self.layers[via])
            extractor.connect(self.layers[via], self.layers[upper])

        # where one via serves both, it lands on the top plate over the capacitor and on the bottom-plate metal
        # elsewhere; a kit with its own capacitor via keeps that via on the capacitor and the other off it
        top_via, capacitor_via = self.layers[vias[-1]], self.layers[self.kit.capacitor_via]
        on_capacitor = capacitor_via & self.layers[self.capacitor]
        off_capacitor = top_via - self.layers[self.capacitor]
        extractor.register(on_capacitor, f"{self.kit.capacitor_via}.capacitor")
        extractor.register(off_capacitor, f"{vias[-1]}.plate")
        extractor.connect(self.layers[self.capacitor], on_capacitor)
        extractor.connect(on_capacitor, self.layers[self.top_plate])
        extractor.connect(self.layers[self.bottom_plate], off_capacitor)
        extractor.connect(off_capacitor, self.layers[self.top_plate])

        extractor.extract_netlist()
        self.extractor = extractor
        self.circuit = extractor.netlist().circuit_by_name(self.name)
        self.labels = self._read_labels(set(array_ports(bits(report))), field(report, "vector"))

    def _index(self, name):
        layer, datatype = self.kit.layers[name]
        return self.layout.layer(layer, datatype)

    def _read_labels(self, known, vector):
        labels = {}
        for metal in self.metals:
            if f"{metal}.label" not in self.kit.layers:
                continue
            for shape in self.cell.shapes(self._index(f"{metal}.label")).each():
                if not shape.is_text():
                    continue
                label, point = shape.text_string, shape.text_pos
                where = f"label '{label}' at {self.point(point)} on {metal}"
                if label not in known:
                    raise CheckError(f"{where} names no net of an array with vector {vector}")
                net = self.net_at(metal, point)
                if net is None:
                    raise CheckError(f"{where} lies on no {metal} shape")
                labels.setdefault(net.cluster_id, set()).add(label)
        return labels

    def label_names(self):
        return set().union(*self.labels.values())

    def flat(self, name):
        """Every shape of a layer, merged."""
        if name not in self._flat:
            self._flat[name] = kdb.Region(self.cell.begin_shapes_rec(self._index(name))).merged()
        return self._flat[name]

    def require(self, *names):
        for name in names:
            if self.flat(name).is_empty():
                layer, datatype = self.kit.layers[name]
                raise CheckError(f"cell {self.name} has no {name} shapes ({layer}/{datatype})")

    def net_at(self, layer, point):
        return self.extractor.probe_net(self.layers[layer], point)

    def net_name(self, net):
        """The net's label, several labels joined by '+' where nets are shorted, None when unlabelled."""
        if net is None or net.cluster_id not in self.labels:
            return None
        return "+".join(sorted(self.labels[net.cluster_id]))

    def named(self, accept):
        if self.circuit is None:
            return []
        return [net for net in self.circuit.each_net() if self.net_name(net) and accept(self.net_name(net))]

    def region_of(self, nets, layer):
        region = kdb.Region()
        for net in nets:
            region += self.extractor.shapes_of_net(net, self.layers[layer], True)
        return region.merged()

    def capacitors(self):
        found = []
        for polygon in self.flat(self.capacitor).each():
            point = inner_point(polygon)
            plate = self.net_at(self.bottom_plate, point)
            top = self.net_name(self.net_at(self.capacitor, point))
            found.append(Capacitor(polygon.bbox(), top, self.net_name(plate), plate is not None))
        return found

    def um(self, value):
        return f"{value * self.dbu:.3f}"

    def point(self, point):
        return f"({self.um(point.x)}, {self.um(point.y)}) um"

    def box(self, box):
        return f"({self.um(box.left)}, {self.um(box.bottom)}; {self.um(box.right)}, {self.um(box.top)}) um"
