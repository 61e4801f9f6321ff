# ==============================================================================
# nbulay_cases.py  nBuLay faults cut into a built nwell ring
# ==============================================================================

import sys
from pathlib import Path

import klayout.db as kdb

# The shared copier sits one folder up, and this file is loaded by path or run
# from the shell, so neither finds it as a package.
sys.path.append(str(Path(__file__).resolve().parents[1]))

from gds_cases import CaseError, command, copy  # noqa: E402

SLOT = 1.0


# ------------------------------------------------------------------------------
# Ring geometry
# ------------------------------------------------------------------------------

def _nbulay(sheet):
    nbulay = sheet.region("nBuLay")
    if nbulay.is_empty():
        raise CaseError(f"no nBuLay in {sheet.top.name}")
    return nbulay


def _nwell_ring(sheet):
    """Outer box and hole box of the innermost closed NWell ring."""
    rings = [polygon for polygon in sheet.region("NWell").each() if polygon.holes() == 1]
    if not rings:
        raise CaseError(f"no closed NWell ring in {sheet.top.name}")
    ring = min(rings, key=lambda polygon: polygon.bbox().area())
    return ring.bbox(), kdb.Region(ring).holes().bbox()


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def slot(sheet):
    """A slot across nBuLay under the west band, from outside the ring to the hole."""
    nbulay = _nbulay(sheet)
    outer, hole = _nwell_ring(sheet)
    width = round(SLOT / sheet.layout.dbu)
    bottom = hole.center().y - width // 2
    cut = kdb.Box(outer.left - width, bottom, hole.left, bottom + width)
    sheet.redraw("nBuLay", nbulay - kdb.Region(cut))


def hole_only(sheet):
    """nBuLay cut back to the NWell hole, with none under the band."""
    _nbulay(sheet)
    _, hole = _nwell_ring(sheet)
    sheet.redraw("nBuLay", kdb.Region(hole))


CASES = {"slot": slot, "hole_only": hole_only}


# ------------------------------------------------------------------------------
# Copy
# ------------------------------------------------------------------------------

def write(case, source, target):
    """Write a flattened copy of source with its nBuLay redrawn by one case."""
    copy(CASES, case, source, target)
    return Path(target)


if __name__ == "__main__":
    sys.exit(command("nbulay_cases", CASES, write))
