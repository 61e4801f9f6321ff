# ==============================================================================
# compiler/tiler.py  MIM array layout from a placement description
# ==============================================================================
# Units sit on a fixed pitch, with a routing channel to the left of every
# column and one after the last. A channel holds, from left to right on
# TopMetal1, shield, right-hand summing track, shield, left-hand summing track,
# shield, all over a grounded Metal5 strip. Bottom-plate tracks run on Metal3
# under that strip. The first summing net of the description leaves each unit
# to the left and is collected above the array, the second leaves to the right
# and is collected below it, so summing wires never cross.

import klayout.db as db

from alrune.devices.geometry import Canvas, nm
from alrune.devices.mim import cmim_unit
from alrune.pdk import rule


class TilerError(Exception):
    pass


# ------------------------------------------------------------------------------
# Pitches and offsets (nm)
# ------------------------------------------------------------------------------

TM_WIDTH  = nm(rule("TM1.a"))
TM_SPACE  = nm(rule("TM1.b"))
TM_PITCH  = TM_WIDTH + TM_SPACE
ENCLOSURE = nm(rule("MIM.c"))

# Shields start this far out of a plate: TM1.b from the inset top plate.
SHIELD_IN   = 900
STRIP_GAP   = 1000
CHANNEL     = 2 * SHIELD_IN + 5 * TM_WIDTH + 4 * TM_SPACE
ROW_GAP     = 2 * SHIELD_IN + TM_WIDTH

SLOT_SHIELD_A = 0
SLOT_RIGHT    = 1
SLOT_SHIELD_B = 2
SLOT_LEFT     = 3
SLOT_SHIELD_C = 4

# Summing lead and bottom-plate tab heights above the plate's lower edge. The
# Via4 of a bottom plate sits on a tab outside the plate, 0.85 um from the MIM,
# because Magic's deck still keeps Via4 0.81 um off a MIM bottom plate.
LEAD_Y      = 10000
TAB_Y       = 1500
TAB_HEIGHT  = 2000
TAB_WIDTH   = 600
VIA_SIZE    = nm(rule("Vn.a"))
VIA_PITCH   = 500

TRACK_FIRST = 3000
TRACK_PITCH = 1200
TRACK_WIDTH = 600

BUS_WIDTH   = 1000
BUS_PITCH   = 2000
SHEET_IN    = 1000
SHEET_OUT   = 9600
SHEET_MARGIN = nm(rule("Mn.f"))

TOPVIA      = nm(rule("TV1.a"))
TOPVIA_TM   = nm(rule("TV1.d"))
TOPVIA_M5   = nm(rule("TV1.c"))
TOPVIA_STEP = 3000
MIM_KEEPOUT = 1000      # no shield tie near a MIM edge
PIECE_VERTICES = 8      # complement pieces for the via tests


# ------------------------------------------------------------------------------
# Tiler
# ------------------------------------------------------------------------------

def slot(channel_x, index):
    left = channel_x + SHIELD_IN + index * TM_PITCH
    return left, left + TM_WIDTH


def tile_mim_array(description):
    if len(description.grids) != 1:
        raise TilerError(f"{description.path}: a MIM array takes exactly one grid")
    if description.rings:
        raise TilerError(f"{description.path}: the tiler draws no rings around a MIM array")
    grid = description.grids[0]
    ground = description.ground
    if not ground:
        raise TilerError(f"{description.path}: a MIM array needs a ground net for dummies and shields")

    sites = description.sites(grid)
    summing = []
    plates = []
    for site in sites:
        if site.device.top != ground and site.device.top not in summing:
            summing.append(site.device.top)
        if site.device.bottom != ground and site.device.bottom not in plates:
            plates.append(site.device.bottom)
    if len(summing) > 2:
        raise TilerError(f"{description.path}: {len(summing)} summing nets, the tiler routes two")
    if TRACK_FIRST + len(plates) * TRACK_PITCH > CHANNEL - TRACK_FIRST:
        raise TilerError(f"{description.path}: {len(plates)} bottom-plate nets do not fit a channel")

    width_nm = {nm(d.w) for d in description.devices.values()}
    height_nm = {nm(d.l) for d in description.devices.values()}
    if len(width_nm) != 1 or len(height_nm) != 1:
        raise TilerError(f"{description.path}: every unit of an array must have one size")
    mim_w, mim_l = width_nm.pop(), height_nm.pop()

    plate_w = mim_w + 2 * ENCLOSURE
    plate_l = mim_l + 2 * ENCLOSURE
    pitch_x = plate_w + CHANNEL
    pitch_y = plate_l + ROW_GAP
    columns, rows = grid.ncols, grid.nrows
    width = columns * pitch_x + CHANNEL
    height = rows * plate_l + (rows - 1) * ROW_GAP

    canvas = Canvas(description.name)
    shields = db.Region()
    grounded = db.Region()

    def shield(x1, y1, x2, y2):
        canvas.box("TopMetal1", x1, y1, x2, y2)
        shields.insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def ground_m5(x1, y1, x2, y2):
        canvas.box("Metal5", x1, y1, x2, y2)
        grounded.insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    # units and their leads
    leads = {}
    tracks = {}
    for site in sites:
        channel_x = site.col * pitch_x
        plate_x = channel_x + CHANNEL
        plate_y = (rows - 1 - site.row) * pitch_y
        unit = cmim_unit(canvas, plate_x + ENCLOSURE, plate_y + ENCLOSURE, mim_w, mim_l)
        lead = (plate_y + LEAD_Y, plate_y + LEAD_Y + TM_WIDTH)

        top = site.device.top
        if top == ground:
            x_end = slot(channel_x, SLOT_SHIELD_C)[0]
            canvas.box("TopMetal1", x_end, lead[0], unit.top[0] + TM_WIDTH, lead[1])
        elif top == summing[0]:
            x_end = slot(channel_x, SLOT_LEFT)[0]
            canvas.box("TopMetal1", x_end, lead[0], unit.top[0] + TM_WIDTH, lead[1])
            leads.setdefault((site.col, SLOT_LEFT), []).append(lead)
        else:
            next_channel = channel_x + pitch_x
            x_end = slot(next_channel, SLOT_RIGHT)[1]
            canvas.box("TopMetal1", unit.top[2] - TM_WIDTH, lead[0], x_end, lead[1])
            leads.setdefault((site.col + 1, SLOT_RIGHT), []).append(lead)

        bottom = site.device.bottom
        tab = (plate_y + TAB_Y, plate_y + TAB_Y + TAB_HEIGHT)
        if bottom == ground:
            ground_m5(plate_x - STRIP_GAP, tab[0], plate_x, tab[1])
            continue
        canvas.box("Metal5", plate_x - TAB_WIDTH, tab[0], plate_x, tab[1])
        via_x = plate_x - TAB_WIDTH // 2 - VIA_SIZE // 2 - 50
        for k in range(3):
            via_y = tab[0] + VIA_PITCH * (k + 1) - VIA_SIZE // 2
            canvas.box("Via4", via_x, via_y, via_x + VIA_SIZE, via_y + VIA_SIZE)
        track_x = channel_x + TRACK_FIRST + plates.index(bottom) * TRACK_PITCH
        lead_m4 = (tab[0] + 300, tab[1] - 300)
        canvas.box("Metal4", track_x - 400, lead_m4[0], plate_x - 200, lead_m4[1])
        for offset in (-250, 250):
            via_y = (lead_m4[0] + lead_m4[1]) // 2 + offset - VIA_SIZE // 2
            canvas.box("Via3", track_x - VIA_SIZE // 2, via_y, track_x + VIA_SIZE // 2, via_y + VIA_SIZE)
        tracks.setdefault((site.col, bottom), []).append(lead_m4[1])

    # shields between rows
    for column in range(columns):
        plate_x = column * pitch_x + CHANNEL
        for row in range(rows - 1):
            gap_low = row * pitch_y + plate_l
            ground_m5(plate_x - STRIP_GAP, gap_low + STRIP_GAP, plate_x + plate_w + STRIP_GAP,
                      gap_low + ROW_GAP - STRIP_GAP)
            shield(slot(plate_x - CHANNEL, SLOT_SHIELD_C)[1], gap_low + SHIELD_IN,
                   slot(plate_x + plate_w, SLOT_SHIELD_A)[0], gap_low + SHIELD_IN + TM_WIDTH)

    # bottom-plate tracks and buses
    bus_y = {net: -SHEET_IN - BUS_PITCH * (k + 1) for k, net in enumerate(plates)}
    for (column, net), tops in tracks.items():
        track_x = column * pitch_x + TRACK_FIRST + plates.index(net) * TRACK_PITCH
        bus_centre = bus_y[net] + BUS_WIDTH // 2
        canvas.box("Metal3", track_x - TRACK_WIDTH // 2, bus_centre - 400, track_x + TRACK_WIDTH // 2, max(tops))
        for offset in (-250, 250):
            via_y = bus_centre + offset - VIA_SIZE // 2
            canvas.box("Via3", track_x - VIA_SIZE // 2, via_y, track_x + VIA_SIZE // 2, via_y + VIA_SIZE)
    sheet_low = min([-SHEET_OUT] + [y - SHEET_MARGIN for y in bus_y.values()])
    for net, y in bus_y.items():
        canvas.box("Metal4", SHEET_IN, y, width - SHEET_IN, y + BUS_WIDTH)
        canvas.label("Metal4", net, 2 * SHEET_IN, y + BUS_WIDTH // 2)

    # grounded Metal5 strips and sheets
    for k in range(columns + 1):
        channel_x = k * pitch_x
        left = 0 if k == 0 else channel_x + STRIP_GAP
        right = width if k == columns else channel_x + CHANNEL - STRIP_GAP
        ground_m5(left, -SHEET_IN, right, height + SHEET_IN)
    ground_m5(0, height + SHEET_IN, width, height + SHEET_OUT)
    ground_m5(0, sheet_low, width, -SHEET_IN)
    canvas.label("Metal5", ground, SHEET_IN // 2, height + (SHEET_IN + SHEET_OUT) // 2)

    # summing tracks, buses and shields above and below
    inner_top = height + SHIELD_IN
    inner_bottom = -SHIELD_IN
    bands = {
        "top":    (inner_top, inner_top + TM_WIDTH, inner_top + TM_PITCH, inner_top + 2 * TM_PITCH),
        "bottom": (inner_bottom - TM_WIDTH, inner_bottom, inner_bottom - TM_PITCH - TM_WIDTH,
                   inner_bottom - 2 * TM_PITCH - TM_WIDTH),
    }
    edge_left, edge_right = SHIELD_IN, width - SHIELD_IN
    gaps = {"top": [], "bottom": []}
    for k in range(columns + 1):
        channel_x = k * pitch_x
        for index, band, net in ((SLOT_LEFT, "top", summing[0] if summing else None),
                                 (SLOT_RIGHT, "bottom", summing[1] if len(summing) > 1 else None)):
            found = leads.get((k, index))
            if not found:
                continue
            x1, x2 = slot(channel_x, index)
            if band == "top":
                canvas.box("TopMetal1", x1, min(l[0] for l in found), x2, bands["top"][2] + TM_WIDTH)
            else:
                canvas.box("TopMetal1", x1, bands["bottom"][2], x2, max(l[1] for l in found))
            gaps[band].append((x1 - TM_SPACE, x2 + TM_SPACE))

    for band in ("top", "bottom"):
        near_low, near_high, bus_low, far_low = bands[band]
        x = edge_left
        for gap_left, gap_right in sorted(gaps[band]):
            shield(x, near_low, gap_left, near_high)
            x = gap_right
        shield(x, near_low, edge_right, near_high)
        shield(edge_left, far_low, edge_right, far_low + TM_WIDTH)

    for index, net, band in ((SLOT_LEFT, summing[0] if summing else None, "top"),
                             (SLOT_RIGHT, summing[1] if len(summing) > 1 else None, "bottom")):
        if net is None:
            continue
        bus_low = bands[band][2]
        canvas.box("TopMetal1", edge_left, bus_low, edge_right, bus_low + TM_WIDTH)
        canvas.label("TopMetal1", net, edge_left + SHEET_IN, bus_low + TM_WIDTH // 2)

    # vertical shields, cut where a lead passes
    for k in range(columns + 1):
        channel_x = k * pitch_x
        cuts = {SLOT_SHIELD_A: leads.get((k, SLOT_RIGHT), []), SLOT_SHIELD_B: [],
                SLOT_SHIELD_C: leads.get((k, SLOT_LEFT), [])}
        for index, passing in cuts.items():
            x1, x2 = slot(channel_x, index)
            y = inner_bottom
            for low, high in sorted(passing):
                shield(x1, y, x2, low - TM_SPACE)
                y = high + TM_SPACE
            shield(x1, y, x2, inner_top)

    # shield ties
    half = TOPVIA // 2
    candidates = []
    for piece in shields.each():
        box = piece.bbox()
        along_x = box.width() >= box.height()
        start, stop = (box.left, box.right) if along_x else (box.bottom, box.top)
        middle = box.center().y if along_x else box.center().x
        for position in range(start + TOPVIA_TM + half, stop - TOPVIA_TM - half + 1, TOPVIA_STEP):
            x, y = (position, middle) if along_x else (middle, position)
            x, y = x // 5 * 5, y // 5 * 5
            candidates.append(db.Box(x - half, y - half, x - half + TOPVIA, y - half + TOPVIA))

    keepout = canvas.region("MIM").sized(MIM_KEEPOUT)
    allowed = (_inside(candidates, TOPVIA_TM, shields.merged())
               & _inside(candidates, TOPVIA_M5, grounded.merged()))
    allowed -= {_key(p.bbox()) for p in _loose(candidates).interacting(keepout).each()}

    # Candidates are taken in drawing order and each one blocks its neighbours,
    # so the order of this loop sets which of two close vias is kept.
    placed = _Buckets(3 * TOPVIA)
    for via in candidates:
        if _key(via) not in allowed or placed.touches(via.enlarged(TOPVIA, TOPVIA)):
            continue
        placed.add(via)
        canvas.box("TopVia1", via.left, via.bottom, via.right, via.top)

    return canvas


# ------------------------------------------------------------------------------
# Whole-region tests
# ------------------------------------------------------------------------------

def _key(box):
    return box.left, box.bottom, box.right, box.top


def _loose(boxes, grow=0):
    region = db.Region()
    region.merged_semantics = False
    for box in boxes:
        region.insert(box.enlarged(grow, grow))
    return region


def _inside(vias, enclosure, region):
    """Vias whose box grown by the enclosure lies wholly in the region."""
    # Region.inside against the merged ground mesh, one polygon as large as
    # the array, grew with the square of the site count. A via lies inside
    # exactly when it overlaps no area of the complement, and the complement
    # can be cut into small pieces that are paired with near vias only.
    grown = _loose(vias, enclosure)
    frame = db.Region((region.bbox() + grown.bbox()).enlarged(1, 1))
    outside = (frame - region).break_(PIECE_VERTICES, 0.0)
    outside.merged_semantics = False
    kept = grown.not_overlapping(outside)
    return {_key(polygon.bbox().enlarged(-enclosure, -enclosure)) for polygon in kept.each()}


class _Buckets:
    """Boxes binned on a square grid, for touch tests against near boxes only."""

    def __init__(self, size):
        self.size = size
        self.bins = {}

    def _span(self, low, high):
        return range(low // self.size, high // self.size + 1)

    def add(self, box):
        for i in self._span(box.left, box.right):
            for j in self._span(box.bottom, box.top):
                self.bins.setdefault((i, j), []).append(box)

    def touches(self, box):
        for i in self._span(box.left, box.right):
            for j in self._span(box.bottom, box.top):
                for other in self.bins.get((i, j), ()):
                    if (other.left <= box.right and box.left <= other.right
                            and other.bottom <= box.top and box.bottom <= other.top):
                        return True
        return False
