# ==============================================================================
# devices/mos.py  Thick-oxide MOS finger rows from the rule table
# ==============================================================================
# A row is a run of fingers, one per grid letter. Adjacent fingers share a
# diffusion strip when they have a net in common there, and a row splits into
# diffusion islands where they do not and around every dummy. Each strip gets a
# Metal1 column over its contacts, each gate one poly contact below the
# diffusion.

from dataclasses import dataclass, field

from alrune.devices.geometry import nm
from alrune.pdk import rule

MOS_TYPES = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
MIN_L     = {"sg13_hv_nmos": "Gat.a3", "sg13_hv_pmos": "Gat.a4"}


# ------------------------------------------------------------------------------
# Dimensions (nm)
# ------------------------------------------------------------------------------

CONT       = nm(rule("Cnt.a"))
CONT_SPACE = nm(rule("Cnt.b"))
CONT_PITCH = CONT + CONT_SPACE
ACT_CONT   = nm(rule("Cnt.c"))
POLY_CONT  = nm(rule("Cnt.d"))
CONT_GATE  = nm(rule("Cnt.f"))
GCONT_ACT  = nm(rule("Cnt.e"))
ENDCAP     = nm(rule("Gat.c"))
ISLAND_GAP = nm(rule("Act.b"))
M1_END     = nm(rule("M1.c1"))
VIA1       = nm(rule("V1.a"))
VIA1_END   = nm(rule("V1.c1"))

STRIP_INNER = 2 * CONT_GATE + CONT
STRIP_END   = CONT_GATE + CONT + ACT_CONT

# Strip columns are wider than a contact so a Via1 lands on them with V1.c to
# spare. Gate stubs stay at contact width to keep M1.b from the end columns
# of a 0.40 um PMOS finger.
COLUMN      = 260
STUB        = CONT
VIA_PAD     = VIA1 + 2 * nm(rule("V1.c"))

# gate contact centre below the diffusion, and the poly end below that
GCONT_Y     = -(GCONT_ACT + CONT // 2)
POLY_BOTTOM = -(GCONT_ACT + CONT + POLY_CONT)


class RowError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Row plan
# ------------------------------------------------------------------------------

@dataclass
class Finger:
    device: object
    x:      int          # gate left edge
    left:   str          # net of the strip to the left
    right:  str


@dataclass
class Strip:
    net: str
    x:   int             # contact centre


@dataclass
class Island:
    left:    int
    right:   int
    fingers: list = field(default_factory=list)
    strips:  list = field(default_factory=list)


def _orient(device, following):
    """Left and right nets of a finger, so that its right strip can be shared."""
    first, second = device.s, device.d
    if following is not None and not following.dummy and not device.dummy:
        if first in (following.d, following.s) and second not in (following.d, following.s):
            first, second = second, first
    return first, second


def plan_row(devices, length):
    """Islands of a row, from its devices in finger order, with x from 0."""
    islands = []
    x = 0
    previous = None
    for index, device in enumerate(devices):
        following = devices[index + 1] if index + 1 < len(devices) else None
        shared = (previous is not None and previous.device.dummy == device.dummy
                  and previous.right in (device.d, device.s))

        if shared:
            left = previous.right
            right = device.s if left == device.d else device.d
            gate = islands[-1].right + STRIP_INNER - STRIP_END
        else:
            if islands:
                x = islands[-1].right + ISLAND_GAP
            islands.append(Island(x, x))
            left, right = _orient(device, following)
            gate = x + STRIP_END
            islands[-1].strips.append(Strip(left, gate - CONT_GATE - CONT // 2))

        island = islands[-1]
        finger = Finger(device, gate, left, right)
        island.fingers.append(finger)
        island.strips.append(Strip(right, gate + length + CONT_GATE + CONT // 2))
        island.right = gate + length + STRIP_END
        previous = finger
    return islands


def contact_rows(width):
    """Contact centres along a strip of the given width, from its lower edge."""
    count = (width - 2 * ACT_CONT - CONT) // CONT_PITCH + 1
    if count < 1:
        raise RowError(f"finger width {width / 1000:g} um holds no contact")
    used = (count - 1) * CONT_PITCH + CONT
    first = (width - used) // 2 + CONT // 2
    return [first + index * CONT_PITCH for index in range(count)]


def check_size(device_type, width, length):
    if device_type not in MOS_TYPES:
        raise RowError(f"no MOS row for device {device_type}")
    least = rule(MIN_L[device_type])
    if length < nm(least):
        raise RowError(f"L = {length / 1000:g} um is below {least} um ({MIN_L[device_type]}) for {device_type}")
    if length < CONT + 2 * POLY_CONT:
        raise RowError(f"L = {length / 1000:g} um cannot hold a gate contact")
    contact_rows(width)
