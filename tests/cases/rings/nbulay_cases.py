# ==============================================================================
# nbulay_cases.py  nBuLay faults cut into a built nwell ring
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as kdb

from alrune.pdk import layer

USAGE = "usage: python3 nbulay_cases.py slot|hole_only SOURCE.gds TARGET.gds"
SLOT  = 1.0


class CaseError(Exception):
    pass


# ------------------------------------------------------------------------------
# Ring geometry
# ------------------------------------------------------------------------------

def _region(layout, top, name):
    return kdb.Region(top.shapes(layout.layer(*layer(name)))).merged()


def _nwell_ring(layout, top):
    """Outer box and hole box of the innermost closed NWell ring."""
    rings = [polygon for polygon in _region(layout, top, "NWell").each() if polygon.holes() == 1]
    if not rings:
        raise CaseError(f"no closed NWell ring in {top.name}")
    ring = min(rings, key=lambda polygon: polygon.bbox().area())
    return ring.bbox(), kdb.Region(ring).holes().bbox()


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def slot(layout, top):
    """A slot across nBuLay under the west band, from outside the ring to the hole."""
    outer, hole = _nwell_ring(layout, top)
    width = round(SLOT / layout.dbu)
    bottom = hole.center().y - width // 2
    cut = kdb.Box(outer.left - width, bottom, hole.left, bottom + width)
    return _region(layout, top, "nBuLay") - kdb.Region(cut)


def hole_only(layout, top):
    """nBuLay cut back to the NWell hole, with none under the band."""
    _, hole = _nwell_ring(layout, top)
    return kdb.Region(hole)


CASES = {"slot": slot, "hole_only": hole_only}


# ------------------------------------------------------------------------------
# Copy
# ------------------------------------------------------------------------------

def write(case, source, target):
    """Write a flattened copy of source with its nBuLay redrawn by one case."""
    if case not in CASES:
        raise CaseError(f"unknown case {case}, expected {' or '.join(CASES)}")
    if not Path(source).is_file():
        raise CaseError(f"GDS file not found: {source}")
    layout = kdb.Layout()
    layout.read(str(source))
    top = layout.top_cell()
    layout.flatten(top.cell_index(), -1, True)

    if _region(layout, top, "nBuLay").is_empty():
        raise CaseError(f"no nBuLay in {top.name}")
    nbulay = CASES[case](layout, top)
    shapes = top.shapes(layout.layer(*layer("nBuLay")))
    shapes.clear()
    shapes.insert(nbulay)
    layout.write(str(target))
    return Path(target)


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        write(*args)
    except CaseError as error:
        print(f"nbulay_cases: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
