# Havlic cell drawing helpers

import klayout.db as db


def snap(value):
    """Round a coordinate to the 5 nm grid that Magic reads without snapping."""
    return round(value / 0.005) * 0.005


class Builder:
    """Draws shapes, kit cells and port labels into one top cell."""

    def __init__(self, name, layers):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = "sg13g2"
        self.top = self.layout.create_cell(name)
        self.index = {layer: self.layout.layer(*spec) for layer, spec in layers.items()}

    def box(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = (snap(v) for v in (x1, y1, x2, y2))
        self.top.shapes(self.index[layer]).insert(
            db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def label(self, net, x1, y1, x2, y2):
        """Mark a port on Metal1 with a pin shape and its name, over Metal1 of the top cell."""
        self.box("m1", x1, y1, x2, y2)
        self.box("m1pin", x1, y1, x2, y2)
        text = db.DText(net, db.DTrans(snap((x1 + x2) / 2), snap((y1 + y2) / 2)))
        self.top.shapes(self.index["m1pin"]).insert(text)
        self.top.shapes(self.index["m1text"]).insert(text)

    def place(self, name, params, x, y, rotation=0):
        """Place one kit PCell and return its cell and transformation."""
        cell = self.layout.create_cell(name, "SG13_dev", params)
        # Raise rather than exit, because klayout ends with status 0 after sys.exit.
        if cell is None:
            raise RuntimeError(f"layout: no PCell {name} in SG13_dev; is KLAYOUT_PATH the kit's klayout folder?")
        trans = db.DTrans(rotation, False, snap(x), snap(y))
        self.top.insert(db.DCellInstArray(cell.cell_index(), trans))
        return cell, trans

    def shapes_of(self, cell, layer, trans):
        """Return a placed cell's boxes on one layer, in top-cell coordinates."""
        return [trans * shape.dbox for shape in cell.shapes(self.layout.layer(*layer)).each()]
