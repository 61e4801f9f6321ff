# ==============================================================================
# gds_cases.py  Built GDS copied with one case edited in
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as kdb

from alrune.pdk import layer

PURPOSES = ("pin", "text")


class CaseError(Exception):
    pass


class Sheet:
    """A flattened layout whose layers are read and redrawn by name."""

    def __init__(self, source, label_layer=None):
        if not Path(source).is_file():
            raise CaseError(f"GDS file not found: {source}")
        self.layout = kdb.Layout()
        self.layout.read(str(source))
        self.top = self.layout.top_cell()

        # Top-cell labels, read before flattening brings in those of subcells
        self.labels = {}
        for purpose in PURPOSES if label_layer else ():
            index = self.layout.find_layer(*layer(label_layer, purpose))
            if index is None:
                continue
            for shape in self.top.shapes(index).each(kdb.Shapes.STexts):
                self.labels.setdefault(shape.text.string, kdb.Point(shape.text.x, shape.text.y))
        self.layout.flatten(self.top.cell_index(), -1, True)

    def shapes(self, name):
        return self.top.shapes(self.layout.layer(*layer(name)))

    def region(self, name):
        return kdb.Region(self.shapes(name)).merged()

    def redraw(self, name, region):
        shapes = self.shapes(name)
        shapes.clear()
        shapes.insert(region)


# ------------------------------------------------------------------------------
# Copy and command line
# ------------------------------------------------------------------------------

def copy(cases, case, source, target, label_layer=None):
    """Write a flattened copy of source edited by one case; return what the case returns."""
    if case not in cases:
        raise CaseError(f"unknown case {case}, expected {' or '.join(cases)}")
    sheet = Sheet(source, label_layer)
    result = cases[case](sheet)
    sheet.layout.write(str(target))
    return result


def command(program, cases, write, done=None, argv=None):
    """Run write(case, source, target) from the shell; print done(case, result) when given."""
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 3:
        print(f"usage: python3 {program}.py {'|'.join(cases)} SOURCE.gds TARGET.gds", file=sys.stderr)
        return 2
    try:
        result = write(*args)
    except CaseError as error:
        print(f"{program}: {error}", file=sys.stderr)
        return 1
    if done is not None:
        print(done(args[0], result))
    return 0
