# ==============================================================================
# devices/mim.py  cap_cmim unit drawn from the rule table
# ==============================================================================

from dataclasses import dataclass

from alrune.devices.geometry import nm
from alrune.pdk import rule

# The kit's cmim cells space Vmim at twice the via width, wider than TV1.b.
VMIM_SPACE = 840


@dataclass
class MimUnit:
    mim:   tuple
    plate: tuple
    top:   tuple


def vmim_array(width, height):
    size = nm(rule("TV1.a"))
    border = nm(rule("MIM.d"))
    pitch = size + VMIM_SPACE

    def axis(span):
        count = (span - 2 * border - size) // pitch + 1
        if count < 1:
            raise ValueError(f"MIM side of {span} nm holds no Vmim")
        used = count * size + (count - 1) * VMIM_SPACE
        offset = (span - used) // 2 // 5 * 5
        return [offset + i * pitch for i in range(count)]

    return axis(width), axis(height), size


def cmim_unit(canvas, x0, y0, width, height):
    """Draw one unit with the MIM's lower-left corner at (x0, y0), in nm."""
    if width < nm(rule("MIM.a")) or height < nm(rule("MIM.a")):
        raise ValueError("MIM side below MIM.a")
    area_um2 = width * height * 1e-6
    if not rule("MIM.f") <= area_um2 <= rule("MIM.g"):
        raise ValueError(f"MIM area {area_um2:.3f} um2 outside MIM.f to MIM.g")

    enclosure = nm(rule("MIM.c"))
    xs, ys, size = vmim_array(width, height)
    via_enclosure = nm(rule("TV1.d"))

    mim = (x0, y0, x0 + width, y0 + height)
    plate = (x0 - enclosure, y0 - enclosure, x0 + width + enclosure, y0 + height + enclosure)
    top = (x0 + xs[0] - via_enclosure, y0 + ys[0] - via_enclosure,
           x0 + xs[-1] + size + via_enclosure, y0 + ys[-1] + size + via_enclosure)

    canvas.box("MIM", *mim)
    canvas.box("Metal5", *plate)
    canvas.box("TopMetal1", *top)
    for x in xs:
        for y in ys:
            canvas.box("Vmim", x0 + x, y0 + y, x0 + x + size, y0 + y + size)
    return MimUnit(mim, plate, top)
