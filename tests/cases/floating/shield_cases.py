# ==============================================================================
# shield_cases.py  Shield ties cut out of built layouts
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as kdb

# The shared copier sits one folder up, and this file is loaded by path or run
# from the shell, so neither finds it as a package.
sys.path.append(str(Path(__file__).resolve().parents[1]))

from gds_cases import CaseError, command, copy  # noqa: E402

SLIT = 500


# ------------------------------------------------------------------------------
# MIM arrays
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


# ------------------------------------------------------------------------------
# OTA input shields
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


CASES = {"far_shield": far_shield, "row_strip": row_strip, "middle_shield": middle_shield}


# ------------------------------------------------------------------------------
# Copy
# ------------------------------------------------------------------------------

def write(case, source, target):
    """Write a flattened copy of source with one shield cut loose; return the loose piece's box."""
    return copy(CASES, case, source, target, label_layer="Metal5")


if __name__ == "__main__":
    sys.exit(command("shield_cases", CASES, write, done=lambda case, box: f"{case} cut loose at {box}"))
