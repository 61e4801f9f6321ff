# ==============================================================================
# compiler/mos.py  MOS pair and mirror layout with guard rings
# ==============================================================================
# Grid rows are stacked bottom to top and centred on x = 0. Each row has its
# gate tracks on Metal2 below the diffusion and its strip tracks on Metal2
# above it, one track a net, and every second row is drawn mirrored in y.
# Every net has a Metal3 bus right of the rows that collects its tracks and
# runs down across the south sides of all rings to a pin at the foot of the
# cell. A ring is tied where the bus of its net crosses its south side. The
# rings follow the description from the inside out.

from alrune.devices import mos, ring as bands
from alrune.devices.geometry import Canvas, nm
from alrune.pdk import rule


class MosError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Pitches and clearances (nm)
# ------------------------------------------------------------------------------

TRACK_WIDTH    = 400
TRACK_PITCH    = 700
GATE_BAND      = 700     # diffusion to the first gate track
STRIP_BAND     = 600     # diffusion to the first strip track
ROW_GAP        = 800

VIA2           = nm(rule("Vn.a"))
VIA_END        = nm(rule("Vn.c1"))
BUS_WIDTH      = 800
BUS_PITCH      = 1200
BUS_GAP        = 1000    # thick oxide to the first bus
TIE_OFFSET     = 205     # two vias of a tie, either side of the bus centre
PIN_HALF       = 300
PIN_DROP       = 1500    # bus end below the outermost ring

TAP_WIDTH      = 500
RING_CLEAR     = 600     # core or well edge to the next ring
WELL_MARGIN    = 600     # ring to the well edge around it
NWELL_WIDTH    = 2000
NBL_INSET      = 500     # nBuLay edge inside the outer NWell edge, clear of the n+ tap
PSD_OVER_TAP   = nm(rule("pSD.c1"))

TGO_OVER       = max(nm(rule("TGO.a")), nm(rule("TGO.c")))
PSD_OVER_X     = nm(rule("pSD.c"))
PSD_OVER_Y     = nm(rule("pSD.i1"))


# ------------------------------------------------------------------------------
# Description checks
# ------------------------------------------------------------------------------

def _check(description):
    if not description.is_mos:
        raise MosError(f"{description.path}: unit device {description.unit_device} is not a MOS device")
    try:
        mos.check_size(description.unit_device, nm(description.unit_w), nm(description.unit_l))
    except mos.RowError as error:
        raise MosError(f"{description.path}: {error}") from None

    kinds = [ring.kind for ring in description.rings]
    well_kind = "nwell" if description.unit_device == "sg13_hv_nmos" else "ntap"
    if well_kind not in kinds:
        raise MosError(f"{description.path}: {description.unit_device} rows need an {well_kind} ring for their body")
    grids = [grid.name for grid in description.grids]
    for ring in description.rings:
        if sorted(ring.encloses) != sorted(grids):
            raise MosError(f"{description.path}:{ring.line}: a ring must enclose every grid of the cell")

    well = description.rings[kinds.index(well_kind)]
    body = well.well if well_kind == "nwell" else well.supply
    for device in description.devices.values():
        if device.b != body:
            raise MosError(f"{description.path}: body {device.b} of {device.name} is not the well net {body}")


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

class _Tracks:
    """Metal2 tracks of a cell by net, with their Via1 and Via2 positions."""

    def __init__(self):
        self.rows = []          # (net, y, [via1 x])
        self.nets = []

    def vias(self, net, y):
        return next(list(xs) for found, level, xs in self.rows if found == net and level == y)

    def add(self, net, y, x):
        for entry in self.rows:
            if entry[0] == net and entry[1] == y:
                entry[2].append(x)
                return
        self.rows.append((net, y, [x]))
        if net not in self.nets:
            self.nets.append(net)


def _band(found, order, what):
    """Track nets of a band in the described order, shields included."""
    if not order:
        return found
    missing = [net for net in found if net not in order]
    if missing:
        raise MosError(f"{what} in [cell] leaves out {', '.join(missing)}")
    return [net for net in order if net in found]


def _draw_row(canvas, tracks, devices, width, length, base, flip, orders=((), ()), full=False):
    """One row from base upwards, or its mirror image in y when flipped."""
    islands = mos.plan_row(devices, length)
    offset = -islands[-1].right // 2

    gate_nets, strip_nets = [], []
    for island in islands:
        for finger in island.fingers:
            if finger.device.g not in gate_nets:
                gate_nets.append(finger.device.g)
        for strip in island.strips:
            if strip.net not in strip_nets:
                strip_nets.append(strip.net)
    gate_nets = _band(gate_nets, orders[0], "gates")
    strip_nets = _band(strip_nets, orders[1], "strips")

    bottom = base + GATE_BAND + len(gate_nets) * TRACK_PITCH
    top = bottom + width
    height = top + STRIP_BAND + len(strip_nets) * TRACK_PITCH - base
    gate_all = [(net, bottom - GATE_BAND - TRACK_WIDTH // 2 - k * TRACK_PITCH) for k, net in enumerate(gate_nets)]
    strip_all = [(net, top + STRIP_BAND + TRACK_WIDTH // 2 + k * TRACK_PITCH) for k, net in enumerate(strip_nets)]
    gate_y, strip_y = {}, {}
    for found, band in ((gate_y, gate_all), (strip_y, strip_all)):
        for net, y in band:
            found.setdefault(net, y)
    contacts = mos.contact_rows(width)

    # full columns and gate stubs run across their whole band, so the two
    # halves of a pair see the same columns whatever their tracks
    column_top = strip_all[-1][1]
    stub_bottom = gate_all[-1][1]
    via_half = mos.VIA1 // 2

    def level(y):
        return 2 * base + height - y if flip else y

    def draw(name, x1, y1, x2, y2):
        canvas.box(name, x1, level(y1), x2, level(y2))

    def via(net, x, y):
        draw("Via1", x - via_half, y - via_half, x + via_half, y + via_half)
        tracks.add(net, level(y), x)

    for island in islands:
        draw("Activ", island.left + offset, bottom, island.right + offset, top)

        # strips
        for strip in island.strips:
            x = strip.x + offset
            for y in contacts:
                draw("Cont", x - mos.CONT // 2, bottom + y - mos.CONT // 2, x + mos.CONT // 2, bottom + y + mos.CONT // 2)
            y_via = strip_y[strip.net]
            draw("Metal1", x - mos.COLUMN // 2, bottom + contacts[0] - mos.CONT // 2 - mos.M1_END,
                 x + mos.COLUMN // 2, (column_top if full else y_via) + via_half + mos.VIA1_END)
            via(strip.net, x, y_via)

        # gates
        for finger in island.fingers:
            x = finger.x + offset + length // 2
            draw("GatPoly", finger.x + offset, bottom + mos.POLY_BOTTOM, finger.x + offset + length, top + mos.ENDCAP)
            y_cont = bottom + mos.GCONT_Y
            draw("Cont", x - mos.CONT // 2, y_cont - mos.CONT // 2, x + mos.CONT // 2, y_cont + mos.CONT // 2)
            y_via = gate_y[finger.device.g]
            draw("Metal1", x - mos.STUB // 2, stub_bottom if full else y_via,
                 x + mos.STUB // 2, y_cont + mos.CONT // 2 + mos.M1_END)
            draw("Metal1", x - mos.VIA_PAD // 2, y_via - via_half - mos.VIA1_END,
                 x + mos.VIA_PAD // 2, y_via + via_half + mos.VIA1_END)
            via(finger.device.g, x, y_via)

    # shield tracks span the vias of their net's own track
    for band, first in ((gate_all, gate_y), (strip_all, strip_y)):
        for net, y in band:
            if y != first[net]:
                for x in tracks.vias(net, level(first[net])):
                    tracks.add(net, level(y), x)

    left = islands[0].left + offset
    right = islands[-1].right + offset
    poly = sorted((level(bottom + mos.POLY_BOTTOM), level(top + mos.ENDCAP)))
    diffusion = sorted((level(bottom), level(top)))
    return (left, diffusion[0], right, diffusion[1]), (left, poly[0], right, poly[1]), base + height + ROW_GAP


# ------------------------------------------------------------------------------
# Buses
# ------------------------------------------------------------------------------

def _draw_tracks(canvas, tracks, bus_x, shields=()):
    for net, y, xs in tracks.rows:
        stops = [bus_x[net]] + [x for found, x in shields if found == net]
        left = min(xs) - mos.VIA1 // 2 - VIA_END
        right = max(stops) + VIA2 // 2 + VIA_END
        canvas.box("Metal2", left, y - TRACK_WIDTH // 2, right, y + TRACK_WIDTH // 2)
        for x in stops:
            _via(canvas, "Via2", x, y)


def _via(canvas, name, x, y):
    canvas.box(name, x - VIA2 // 2, y - VIA2 // 2, x + VIA2 // 2, y + VIA2 // 2)


# ------------------------------------------------------------------------------
# Rings
# ------------------------------------------------------------------------------

def _tap(canvas, inner, sides, p_type):
    """A tap ring: Activ, contacts and Metal1, with pSD for a p+ tap."""
    south = None
    for side, box in bands.bands(inner, TAP_WIDTH, sides):
        canvas.box("Activ", *box)
        canvas.box("Metal1", *box)
        if p_type:
            canvas.box("pSD", *bands.grow(box, PSD_OVER_TAP))
        for x, y in bands.band_contacts(side, box):
            canvas.box("Cont", x - mos.CONT // 2, y - mos.CONT // 2, x + mos.CONT // 2, y + mos.CONT // 2)
        if side == "south":
            south = box
    return bands.grow(inner, TAP_WIDTH), south


def _tie(canvas, south, net, bus_x, reach):
    """Via1 and Via2 from a ring's south side up to the bus of its net."""
    if south is None:
        return
    x = bus_x[net]
    reach[net] = max(reach.get(net, south[3]), south[3])
    y = (south[1] + south[3]) // 2
    canvas.box("Metal2", x - BUS_WIDTH // 2, south[1], x + BUS_WIDTH // 2, south[3])
    for dx in (-TIE_OFFSET, TIE_OFFSET):
        _via(canvas, "Via1", x + dx, y)
        _via(canvas, "Via2", x + dx, y)


def _rings(canvas, description, core, bus_x, reach):
    inner = bands.grow(core, RING_CLEAR)
    for ring in description.rings:
        if ring.kind == "psub":
            outer, south = _tap(canvas, inner, ring.sides, True)
            _tie(canvas, south, ring.supply, bus_x, reach)
            inner = bands.grow(outer, RING_CLEAR)

        elif ring.kind == "ntap":
            outer, south = _tap(canvas, inner, ring.sides, False)
            _tie(canvas, south, ring.supply, bus_x, reach)
            well = bands.grow(outer, WELL_MARGIN)
            canvas.box("NWell", *well)
            inner = bands.grow(well, RING_CLEAR)

        else:
            # isolated p-well tap, then the NWell ring with its n+ tap over nBuLay
            tap_outer, tap_south = _tap(canvas, inner, bands.SIDES, True)
            _tie(canvas, tap_south, ring.well, bus_x, reach)

            hole = bands.grow(tap_outer, WELL_MARGIN)
            for side, box in bands.bands(hole, NWELL_WIDTH, ring.sides):
                canvas.box("NWell", *box)
            margin = (NWELL_WIDTH - TAP_WIDTH) // 2
            _, south = _tap(canvas, bands.grow(hole, margin), ring.sides, False)
            _tie(canvas, south, ring.supply, bus_x, reach)
            well = bands.grow(hole, NWELL_WIDTH)
            canvas.box("nBuLay", *bands.grow(well, -NBL_INSET))
            inner = bands.grow(well, RING_CLEAR)
    return bands.grow(inner, -RING_CLEAR)


# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------

def build_mos_cell(description):
    _check(description)
    width, length = nm(description.unit_w), nm(description.unit_l)
    p_type = mos.MOS_TYPES[description.unit_device] == "p"

    canvas = Canvas(description.name)
    tracks = _Tracks()
    diffusions, polys = [], []
    # every second row is flipped, so rows meet strip band to strip band
    base = 0
    for grid in description.grids:
        for row in grid.rows:
            devices = [description.devices[grid.legend[letter]] for letter in row]
            try:
                diffusion, poly, base = _draw_row(canvas, tracks, devices, width, length, base, len(polys) % 2 == 1,
                                                  (description.gates, description.strips),
                                                  description.columns == "full")
            except MosError as error:
                raise MosError(f"{description.path}: {error}") from None
            diffusions.append(diffusion)
            polys.append(poly)

    # thick oxide and implant over all rows
    left = min(box[0] for box in diffusions)
    right = max(box[2] for box in diffusions)
    bottom = min(box[1] for box in polys)
    top = max(box[3] for box in polys)
    oxide = (left - TGO_OVER, bottom - TGO_OVER, right + TGO_OVER, top + TGO_OVER)
    canvas.box("ThickGateOx", *oxide)
    if p_type:
        canvas.box("pSD", left - PSD_OVER_X, min(box[1] for box in diffusions) - PSD_OVER_Y,
                   right + PSD_OVER_X, max(box[3] for box in diffusions) + PSD_OVER_Y)

    # one bus a net, in the described order or device nets first
    nets = list(tracks.nets)
    for ring in description.rings:
        for net in (ring.supply, ring.well):
            if net and net not in nets:
                nets.append(net)
    order = nets
    if description.buses:
        if sorted(set(description.buses)) != sorted(nets):
            raise MosError(f"{description.path}: buses in [cell] must name exactly the nets {', '.join(sorted(nets))}")
        order = list(description.buses)
    first = oxide[2] + BUS_GAP + BUS_WIDTH // 2
    positions = [(net, first + index * BUS_PITCH) for index, net in enumerate(order)]

    # a net named again gets a shield bus, joined by its tracks
    bus_x, shields = {}, []
    for net, x in positions:
        if net in bus_x:
            shields.append((net, x))
        else:
            bus_x[net] = x
    _draw_tracks(canvas, tracks, bus_x, shields)

    lowest = min(y for _, y, _ in tracks.rows) - TRACK_WIDTH // 2
    highest = max(y for _, y, _ in tracks.rows) + TRACK_WIDTH // 2
    core = (oxide[0], min(lowest, oxide[1]), positions[-1][1] + BUS_WIDTH // 2, max(highest, oxide[3]))

    reach = {}
    for net, y, _ in tracks.rows:
        edge = y + VIA2 // 2 + VIA_END
        reach[net] = max(reach.get(net, edge), edge)
    outer = _rings(canvas, description, core, bus_x, reach)

    # buses run from their highest track or tie down to the pins
    foot = outer[1] - PIN_DROP
    for net, x in positions:
        if net not in reach:
            raise MosError(f"{description.path}: net {net} has a bus but no track or tie")
        canvas.box("Metal3", x - BUS_WIDTH // 2, foot, x + BUS_WIDTH // 2, reach[net])
        if x == bus_x[net]:
            canvas.label("Metal3", net, x, foot + PIN_HALF + VIA_END, half=PIN_HALF)
    return canvas
