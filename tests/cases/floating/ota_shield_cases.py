# ==============================================================================
# ota_shield_cases.py  OTA input shield cut loose from VSSA
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as kdb

from alrune.pdk import layer

USAGE    = "usage: python3 ota_shield_cases.py SOURCE.gds TARGET.gds"
PURPOSES = ("pin", "text")


class CaseError(Exception):
    pass


class Sheet:
    """A flattened layout with the Metal5 labels of its top cell."""

    def __init__(self, source):
        self.layout = kdb.Layout()
        self.layout.read(str(source))
        self.top = self.layout.top_cell()

        # Top-cell labels, read before flattening brings in those of subcells
        self.labels = {}
        for purpose in PURPOSES:
            index = self.layout.find_layer(*layer("Metal5", purpose))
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
# Case
# ------------------------------------------------------------------------------

def _spine(sheet, metal, net):
    """Box of the Metal5 polygon under the top-cell label of a net."""
    point = sheet.labels.get(net)
    if point is None:
        raise CaseError(f"no Metal5 {net} label in the top cell {sheet.top.name}")
    found = [polygon.bbox() for polygon in metal.each() if polygon.inside(point)]
    if not found:
        raise CaseError(f"{net} label of {sheet.top.name} lies on no Metal5")
    return found[0]


def middle_shield(sheet):
    """Remove every Via4 under the VSSA shield spine between the VINP and VINN spines.

    In ota_amp that is the Metal5 spine at x = 6.2 um, tied at both ends by
    Via4 stacks onto the Metal4 VSSA trunks at y = -238.1 and -383.2 um, so
    the spine is left without a tie. The shields at x = 3.0 and 9.4 um are
    kept.
    """
    metal = sheet.region("Metal5")
    west, east = sorted((_spine(sheet, metal, net) for net in ("VINP", "VINN")), key=lambda box: box.left)
    channel = kdb.Box(west.right, max(west.bottom, east.bottom), east.left, min(west.top, east.top))
    strips = [polygon for polygon in metal.each()
              if polygon.bbox().overlaps(channel)
              and west.right <= polygon.bbox().left and polygon.bbox().right <= east.left]
    if len(strips) != 1:
        raise CaseError(f"{len(strips)} Metal5 strips between the VINP and VINN spines of {sheet.top.name}, "
                        f"1 expected")
    strip = kdb.Region(strips[0])
    box = strip.bbox()

    # Both end stacks must be there to cut
    vias = kdb.Region(sheet.shapes("Via4"))
    ties = vias.interacting(strip)
    middle = box.center().y
    if not any(via.bbox().top < middle for via in ties.each()) \
            or not any(via.bbox().bottom > middle for via in ties.each()):
        raise CaseError(f"shield strip at {box} is not tied by Via4 at both ends")
    sheet.redraw("Via4", vias.not_interacting(strip))
    return box


# ------------------------------------------------------------------------------
# Copy
# ------------------------------------------------------------------------------

def write(source, target):
    """Write a flattened copy of source with the middle shield cut loose; return its box."""
    if not Path(source).is_file():
        raise CaseError(f"GDS file not found: {source}")
    sheet = Sheet(source)
    box = middle_shield(sheet)
    sheet.layout.write(str(target))
    return box


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        box = write(*args)
    except CaseError as error:
        print(f"ota_shield_cases: {error}", file=sys.stderr)
        return 1
    print(f"middle shield cut loose at {box}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
