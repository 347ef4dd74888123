import klayout.db as kdb


class Layout:
    """A klayout.db layout on one kit's layers, whose cells come from laygo2 templates."""

    def __init__(self, kit):
        self.kit = kit
        self.db = kdb.Layout()
        self.db.dbu = kit.dbu_um

    def layer(self, name):
        return self.db.layer(*self.kit.layer(name))

    def create(self, name):
        if self.db.has_cell(name):
            raise ValueError(f"cell {name} exists already")
        return self.db.create_cell(name)

    def cell_of(self, template):
        """The cell of a template, made from its native elements the first time it is asked for."""
        instance = template.generate()
        if self.db.has_cell(instance.cellname):
            return self.db.cell(instance.cellname)
        cell = self.db.create_cell(instance.cellname)
        for element in instance.native_elements.values():
            (left, bottom), (right, top) = element.xy
            cell.shapes(self.layer(element.layer[0])).insert(kdb.Box(int(left), int(bottom), int(right), int(top)))
        return cell

    def place(self, parent, template, x, y, mirror=False):
        """An instance of the template's cell at x, y, mirrored about the x axis first when asked."""
        transform = kdb.Trans(kdb.Trans.M0, int(x), int(y)) if mirror else kdb.Trans(int(x), int(y))
        parent.insert(kdb.CellInstArray(self.cell_of(template).cell_index(), transform))

    def rect(self, cell, layer, x1, y1, x2, y2):
        left, right = sorted((int(x1), int(x2)))
        bottom, top = sorted((int(y1), int(y2)))
        if left == right or bottom == top:
            raise ValueError(f"empty rectangle on {layer} at ({left}, {bottom})")
        cell.shapes(self.layer(layer)).insert(kdb.Box(left, bottom, right, top))

    def label(self, cell, layer, text, x, y):
        cell.shapes(self.layer(layer)).insert(kdb.Text(text, kdb.Trans(int(x), int(y))))

    def write(self, cell, path):
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        # a fixed timestamp keeps the file the same from build to build
        options.gds2_write_timestamps = False
        options.select_all_layers()
        options.clear_cells()
        options.select_cell(cell.cell_index())
        self.db.write(str(path), options)
