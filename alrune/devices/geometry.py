# ==============================================================================
# devices/geometry.py  Shape helpers on the database-unit grid
# ==============================================================================

import klayout.db as db

from alrune.pdk import layer, rule

DBU = 0.001


def nm(value_um):
    grid = round(rule("Grid") / DBU)
    units = round(value_um / DBU)
    if units % grid:
        raise ValueError(f"{value_um} um is off the {rule('Grid')} um drawing grid")
    return units


class Canvas:
    """One cell with its layers looked up from the kit by name."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self._index = {}

    def index(self, name, purpose="drawing"):
        key = (name, purpose)
        if key not in self._index:
            number, datatype = layer(name, purpose)
            self._index[key] = self.layout.layer(number, datatype)
        return self._index[key]

    def box(self, name, x1, y1, x2, y2, purpose="drawing"):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.cell.shapes(self.index(name, purpose)).insert(db.Box(left, bottom, right, top))

    def label(self, name, text, x, y, half=500):
        self.box(name, x - half, y - half, x + half, y + half, "pin")
        self.cell.shapes(self.index(name, "pin")).insert(db.Text(text, db.Trans(x, y)))

    def region(self, name, purpose="drawing"):
        return db.Region(self.cell.begin_shapes_rec(self.index(name, purpose)))
