# ==============================================================================
# shield_cases.py  Shield ties cut out of a built MIM array
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as kdb

from alrune.pdk import layer

USAGE = "usage: python3 shield_cases.py far_shield|row_strip SOURCE.gds TARGET.gds"
SLIT  = 500


class CaseError(Exception):
    pass


class Sheet:
    """A flattened layout whose layers are read and redrawn by name."""

    def __init__(self, source):
        self.layout = kdb.Layout()
        self.layout.read(str(source))
        self.top = self.layout.top_cell()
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
# Cases
# ------------------------------------------------------------------------------

def far_shield(sheet):
    """Remove the TopVia1 ties of the lowest TopMetal1 shield that stands alone.

    A shield stands alone when its TopMetal1 polygon holds TopVia1 but no Vmim
    and no TopVia2, so those TopVia1 are its only ties. In the tiler's arrays
    that is the far shield below the lower summing bus.
    """
    vias, vmim, upper = sheet.region("TopVia1"), sheet.region("Vmim"), sheet.region("TopVia2")
    alone = [polygon for polygon in sheet.region("TopMetal1").each()
             if not vias.interacting(kdb.Region(polygon)).is_empty()
             and vmim.interacting(kdb.Region(polygon)).is_empty()
             and upper.interacting(kdb.Region(polygon)).is_empty()]
    if not alone:
        raise CaseError(f"no TopMetal1 shield tied by TopVia1 alone in {sheet.top.name}")
    shield = kdb.Region(min(alone, key=lambda polygon: (polygon.bbox().bottom, polygon.bbox().left)))
    sheet.redraw("TopVia1", kdb.Region(sheet.shapes("TopVia1")).not_interacting(shield))
    return shield.bbox()


def _stacked_pair(units, centre):
    """The two MIM units one above the other that lie nearest the centre."""
    pairs = []
    for low in units:
        above = [high for high in units
                 if high.left == low.left and high.right == low.right and high.bottom > low.top]
        if above:
            high = min(above, key=lambda box: box.bottom)
            middle = kdb.Point(low.center().x, (low.top + high.bottom) // 2)
            pairs.append(((middle - centre).abs(), middle.x, middle.y, low, high))
    if not pairs:
        return None
    return min(pairs, key=lambda pair: pair[:3])[3:]


def row_strip(sheet):
    """Cut loose the middle of the Metal5 strip between the two units nearest the centre.

    The strip between a unit and the unit above it is slit on Metal5 just
    inside the MIM's left and right edges, and every TopVia1 on the part
    between the slits is removed, so that part keeps no tie to the mesh.
    """
    metal = sheet.region("Metal5")
    mim = sheet.region("MIM")

    # Units on plates of their own, so that the strip is not part of a plate
    units = []
    for unit in mim.each():
        plate = metal.interacting(kdb.Region(unit))
        if mim.interacting(plate).count() == 1:
            units.append(unit.bbox())
    pair = _stacked_pair(units, metal.bbox().center())
    if pair is None:
        raise CaseError(f"no MIM unit above another in {sheet.top.name}")
    low, high = pair

    # Metal5 between the plates, clear of both
    plates = metal.interacting(kdb.Region(low)) + metal.interacting(kdb.Region(high))
    gap = kdb.Box(low.left, low.top, low.right, high.bottom)
    strip = (metal & kdb.Region(gap)) - plates
    if strip.is_empty():
        raise CaseError(f"no Metal5 strip between the units at {low} and {high}")
    bottom, top = strip.bbox().bottom, strip.bbox().top

    slits = kdb.Region()
    slits.insert(kdb.Box(low.left, bottom, low.left + SLIT, top))
    slits.insert(kdb.Box(low.right - SLIT, bottom, low.right, top))
    piece = strip & kdb.Region(kdb.Box(low.left + SLIT, bottom, low.right - SLIT, top))
    sheet.redraw("Metal5", metal - slits)
    sheet.redraw("TopVia1", kdb.Region(sheet.shapes("TopVia1")).not_interacting(piece))
    return piece.bbox()


CASES = {"far_shield": far_shield, "row_strip": row_strip}


# ------------------------------------------------------------------------------
# Copy
# ------------------------------------------------------------------------------

def write(case, source, target):
    """Write a flattened copy of source with one shield cut loose; return the loose piece's box."""
    if case not in CASES:
        raise CaseError(f"unknown case {case}, expected {' or '.join(CASES)}")
    if not Path(source).is_file():
        raise CaseError(f"GDS file not found: {source}")
    sheet = Sheet(source)
    box = CASES[case](sheet)
    sheet.layout.write(str(target))
    return box


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        box = write(*args)
    except CaseError as error:
        print(f"shield_cases: {error}", file=sys.stderr)
        return 1
    print(f"{args[0]} cut loose at {box}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
