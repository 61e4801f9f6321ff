# ==============================================================================
# devices/ring.py  Guard ring bands, taps and contacts
# ==============================================================================

from alrune.devices.geometry import nm
from alrune.pdk import rule

CONT       = nm(rule("Cnt.a"))
CONT_PITCH = CONT + nm(rule("Cnt.b"))
CONT_EDGE  = nm(rule("Cnt.b")) // 2
SIDES      = ("north", "east", "south", "west")


def grow(box, margin):
    left, bottom, right, top = box
    return left - margin, bottom - margin, right + margin, top + margin


def bands(inner, width, sides):
    """Side boxes of a ring of the given width around an inner box."""
    left, bottom, right, top = inner
    boxes = {
        "north": (left - width, top, right + width, top + width),
        "south": (left - width, bottom - width, right + width, bottom),
        "east":  (right, bottom, right + width, top),
        "west":  (left - width, bottom, left, top),
    }
    return [(side, boxes[side]) for side in SIDES if side in sides]


def band_contacts(side, box):
    """Contact centres in one row along the middle of a side box."""
    left, bottom, right, top = box
    along_x = side in ("north", "south")
    start, end = (left, right) if along_x else (bottom, top)
    middle = (bottom + top) // 2 if along_x else (left + right) // 2

    # north and south hold the corners, so east and west keep Cnt.b off them
    margin = CONT // 2 + (nm(rule("Cnt.c")) if along_x else CONT_EDGE)
    span = end - start - 2 * margin
    if span < 0:
        return []
    count = span // CONT_PITCH + 1
    first = start + margin + (span - (count - 1) * CONT_PITCH) // 2
    positions = [first + index * CONT_PITCH for index in range(count)]
    return [(p, middle) if along_x else (middle, p) for p in positions]
