import os

import klayout.db as db

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0),
          "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
          "NWell": (31, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIAS = ["Via1", "Via2", "Via3", "Via4", "TopVia1"]


class Drawing:
    """One top cell and the few shapes every block script draws by hand."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.layer = {key: self.layout.layer(*number) for key, number in LAYERS.items()}

    def rect(self, name, x0, y0, x1, y1):
        self.top.shapes(self.layer[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))

    def via_stack(self, x, y, low, high, pad=0.3):
        """Single vias from metal `low` up to metal `high` at (x, y), with pads between."""
        for index in range(METALS.index(low), METALS.index(high)):
            self.rect(VIAS[index], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
            if index > METALS.index(low):
                self.rect(METALS[index], x - 0.13, y - pad, x + 0.13, y + pad)

    def via_array(self, name, x0, y0, x1, y1, size, space):
        count_x = max(1, int((x1 - x0 + space) // (size + space)))
        count_y = max(1, int((y1 - y0 + space) // (size + space)))
        start_x = (x0 + x1 - count_x * size - (count_x - 1) * space) / 2
        start_y = (y0 + y1 - count_y * size - (count_y - 1) * space) / 2
        for i in range(count_x):
            for j in range(count_y):
                x, y = start_x + i * (size + space), start_y + j * (size + space)
                self.rect(name, x, y, x + size, y + size)

    def pcell(self, name, **params):
        """A kit PCell: floats are lengths in um, other values go as written (ng=2, b=0)."""
        values = {key: f"{value}u" if isinstance(value, float) else str(value) for key, value in params.items()}
        cell = self.layout.create_cell(name, "SG13_dev", values)
        if cell is None:
            raise SystemExit(f"PCell {name} not found: run klayout with KLAYOUT_PATH set to the kit's klayout folder")
        return cell

    def place(self, cell, x, y, rotation=db.DTrans.R0):
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, db.DVector(x, y))))

    def place_item(self, item, transform):
        """An item's cell and its local shapes, with its extent, Activ and terminals in top coordinates."""
        self.top.insert(db.DCellInstArray(item.cell.cell_index(), transform))
        for name, box in item.local:
            self.top.shapes(self.layer[name]).insert(transform * box)
        item.transform = transform
        item.world = transform * item.extent
        item.world_activ = transform * item.activ
        item.points = [(net, transform * db.DPoint(x, y)) for net, x, y in item.terminals]

    def boxes(self, cell, name):
        return sorted((shape.dbox for shape in cell.shapes(self.layer[name]).each() if shape.is_box()),
                      key=lambda box: box.left)

    def label(self, net, metal, box):
        """Port label on metal in the top cell: pin shape (datatype 2) and text (datatype 25)."""
        number = LAYERS[metal][0]
        self.top.shapes(self.layout.layer(number, 2)).insert(box)
        self.top.shapes(self.layout.layer(number, 25)).insert(db.DText(net, db.DTrans(box.center().to_v())))

    def write(self):
        output = os.environ.get("GDS", f"build/gds/{self.name}.gds")
        os.makedirs(os.path.dirname(output), exist_ok=True)
        self.layout.write(output)
        box = self.top.dbbox()
        print(f"{self.name}: {box.width():.1f} x {box.height():.1f} um, written to {output}")


class Tie:
    """Substrate or well tie in local coordinates, one column of Metal1 with its via at the top end."""

    def __init__(self, drawing, kind, net, height):
        self.name, self.kind = f"tap_{net}", kind
        self.cell = drawing.pcell(kind, w=1.0, l=height)
        self.activ = self.cell.dbbox_per_layer(drawing.layer["Activ"])
        self.terminals = [(net, 0.5, height - 0.45)]
        self.local = []
        self.extent = db.DBox(self.activ)
