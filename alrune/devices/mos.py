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

MOS_TYPES  = {"sg13_hv_nmos": "n", "sg13_hv_pmos": "p"}
MIN_L      = {"sg13_hv_nmos": "Gat.a3", "sg13_hv_pmos": "Gat.a4"}

# The kit's HV model is specified for fingers up to 10 um wide
FINGER_MAX = 10000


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


def _nets(device, flipped):
    return (device.d, device.s) if flipped else (device.s, device.d)


def _options(device):
    return (False,) if device.s == device.d else (False, True)


def _joins(first, first_right, second, second_left):
    return first.dummy == second.dummy and first_right == second_left


def _preferred(device, following):
    """Source on the left unless only the source can be shared to the right."""
    if following is None or following.dummy or device.dummy:
        return False
    return device.s in (following.d, following.s) and device.d not in (following.d, following.s)


def _crossed(first, first_flipped, second, second_flipped):
    """A drain facing a source across a break between two devices.

    Facing strips couple along the whole finger, so a pair whose drain faces
    its partner's source couples its two halves crosswise.
    """
    if first.dummy or second.dummy or first.name == second.name:
        return False
    return first_flipped == second_flipped


def _chain(devices):
    """Orientation of each finger with the fewest island breaks."""
    count = len(devices)
    if not count:
        return []

    # breaks from each finger to the end, by its orientation
    after = [dict.fromkeys(_options(device), 0) for device in devices]
    for index in range(count - 2, -1, -1):
        device, following = devices[index], devices[index + 1]
        for flipped in after[index]:
            right = _nets(device, flipped)[1]
            after[index][flipped] = min(
                (0 if _joins(device, right, following, _nets(following, turn)[0]) else 1) + rest
                for turn, rest in after[index + 1].items())

    # left to right, sharing first, then the preferred orientation
    chosen = []
    for index, device in enumerate(devices):
        following = devices[index + 1] if index + 1 < count else None
        preferred = _preferred(device, following)

        def cost(flipped):
            step, crossed = 0, False
            if chosen:
                before = devices[index - 1]
                right = _nets(before, chosen[-1])[1]
                step = 0 if _joins(before, right, device, _nets(device, flipped)[0]) else 1
                crossed = step == 1 and _crossed(before, chosen[-1], device, flipped)
            return (step + after[index][flipped], step, crossed, flipped != preferred)

        chosen.append(min(after[index], key=cost))
    return chosen


def _mirrored(flips):
    return [not flipped for flipped in reversed(flips)]


def _orientations(devices):
    """Finger orientations that keep a row's mirror symmetry in its islands.

    A row is planned in the direction whose device names sort first and
    mirrored back, so a row and its reverse get mirror images. A row that
    reads the same both ways is planned on its left half and mirrored. Its
    centre finger, when it has two nets, stands alone, because sharing one
    side only would break the symmetry. Returns the flips and the indices
    that start an island whatever the nets allow.
    """
    names = [device.name for device in devices]
    if names != names[::-1]:
        if names <= names[::-1]:
            return _chain(devices), set()
        flips, _ = _orientations(devices[::-1])
        return _mirrored(flips), set()

    half = len(devices) // 2
    if len(devices) % 2 == 0:
        flips = _chain(devices[:half])
        return flips + _mirrored(flips), set()

    centre = devices[half]
    if centre.s == centre.d:
        flips = _chain(devices[:half + 1])
        return flips + _mirrored(flips[:half]), set()
    flips = _chain(devices[:half])
    return flips + [False] + _mirrored(flips), {half, half + 1}


def plan_row(devices, length):
    """Islands of a row, from its devices in finger order, with x from 0."""
    flips, breaks = _orientations(devices)
    islands = []
    previous = None
    for index, (device, flipped) in enumerate(zip(devices, flips)):
        left, right = _nets(device, flipped)
        shared = (previous is not None and index not in breaks
                  and _joins(previous.device, previous.right, device, left))

        if shared:
            gate = islands[-1].right + STRIP_INNER - STRIP_END
        else:
            x = islands[-1].right + ISLAND_GAP if islands else 0
            islands.append(Island(x, x))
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


def check_length(device_type, length):
    if device_type not in MOS_TYPES:
        raise RowError(f"no MOS row for device {device_type}")
    least = rule(MIN_L[device_type])
    if length < nm(least):
        raise RowError(f"L = {length / 1000:g} um is below {least} um ({MIN_L[device_type]}) for {device_type}")
    if length < CONT + 2 * POLY_CONT:
        raise RowError(f"L = {length / 1000:g} um cannot hold a gate contact")


def check_width(device_type, width):
    if width > FINGER_MAX:
        raise RowError(f"finger width {width / 1000:g} um is above the {FINGER_MAX / 1000:g} um "
                       f"of the {device_type} model")
    contact_rows(width)


def check_size(device_type, width, length):
    check_length(device_type, length)
    check_width(device_type, width)
