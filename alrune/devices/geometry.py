# ==============================================================================
# devices/geometry.py  Shape helpers on the database-unit grid
# ==============================================================================

from pathlib import Path

import klayout.db as db

from alrune.pdk import layer, rule

DBU = 0.001


def nm(value_um):
    grid = round(rule("Grid") / DBU)
    units = round(value_um / DBU)
    if units % grid:
        raise ValueError(f"{value_um} um is off the {rule('Grid')} um drawing grid")
    return units


class LayoutReadError(ValueError):
    pass


def read_layout(gds_path, cell=None):
    """The layout of a GDS file and its named cell, or its one top cell."""
    path = Path(gds_path)
    if not path.is_file():
        raise LayoutReadError(f"GDS file not found: {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise LayoutReadError(f"unreadable GDS {path}: {error}") from None
    if cell is None:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise LayoutReadError(f"{path}: {len(tops)} top cells, name the one to read")
        return layout, tops[0]
    if not layout.has_cell(cell):
        raise LayoutReadError(f"top cell {cell} not found in {path}")
    return layout, layout.cell(cell)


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
