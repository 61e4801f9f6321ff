# ==============================================================================
# checks/rings.py  Guard ring closure, contact and tie check
# ==============================================================================

import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from alrune.checks import LOAD_ERRORS, command_line, flat_region, label_nets, load_description, top_labels
from alrune.compiler.assembler import ORIENT
from alrune.compiler.mos import TAP_WIDTH
from alrune.devices.geometry import LayoutReadError, read_layout
from alrune.pdk import KitError, layer, rule

USAGE = ("usage: python3 -m alrune.checks.rings DESCRIPTION.toml LAYOUT.gds "
         "[DESCRIPTION.toml LAYOUT.gds ...]")

METALS   = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5")
LABELLED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
PURPOSES = ("pin", "text")
LAYERS   = ("Activ", "pSD", "NWell", "nBuLay", "GatPoly", "Cont", "Metal1")
SIDES    = ("north", "east", "south", "west")

PDIFF = "Activ AND pSD"
NDIFF = "Activ NOT pSD"


class CheckError(Exception):
    pass


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Band:
    layer:  str
    pieces: int   = 0
    holes:  int   = 0
    gap:    float = 0.0

    @property
    def closed(self):
        return self.pieces == 1 and self.holes == 1

    @property
    def state(self):
        if not self.pieces:
            return "missing"
        if self.pieces > 1:
            return f"{self.pieces} pieces, gap {self.gap:.3f} um"
        if not self.holes:
            return f"open, gap {self.gap:.3f} um"
        return "closed" if self.holes == 1 else f"{self.holes} holes"


@dataclass
class Guard:
    name:     str
    net:      str
    guarded:  int
    found:    bool = False
    bands:    list = field(default_factory=list)
    contacts: dict = field(default_factory=dict)
    gates:    int  = 0
    ties:     list = field(default_factory=list)
    notes:    list = field(default_factory=list)

    @property
    def problems(self):
        if not self.found:
            return [f"{self.name} not found, {self.notes[0]}"]
        found = []
        for band in self.bands:
            if not band.pieces:
                found.append(f"{self.name} has no {band.layer} ring")
            elif not band.closed:
                found.append(f"{self.name} {band.layer} {band.state}")
        bare = [side for side in SIDES if not self.contacts.get(side)]
        if bare:
            found.append(f"{self.name} has no Cont on the {', '.join(bare)} side" + ("s" if len(bare) > 1 else ""))
        if self.gates != self.guarded:
            found.append(f"{self.name} holds {self.gates} gates, {self.guarded} expected")
        for labels in self.ties:
            if not labels:
                found.append(f"{self.name} Metal1 is untied, no label on its net")
            elif labels != {self.net}:
                found.append(f"{self.name} is tied to {','.join(sorted(labels))}, not {self.net}")
        return found + [f"{self.name} {note}" for note in self.notes]


@dataclass
class Result:
    name:     str
    gds:      str
    guards:   list = field(default_factory=list)
    errors:   list = field(default_factory=list)
    ringless: bool = False

    @property
    def problems(self):
        return [problem for guard in self.guards for problem in guard.problems] + self.errors

    @property
    def passed(self):
        return not self.problems

    @property
    def worst(self):
        gaps = [(band.gap, guard.name, band.layer) for guard in self.guards for band in guard.bands]
        return max(gaps, key=lambda gap: gap[0], default=None)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

class Cell:
    """Flattened layers of one cell and the labels on its metal nets."""

    def __init__(self, layout, top):
        self.dbu = layout.dbu
        labels = top_labels(layout, top, LABELLED, PURPOSES)
        layout.flatten(top.cell_index(), -1, True)

        # Every layer on its own, merged
        shapes = {name: flat_region(layout, top, name) for name in LAYERS}
        self.pdiff  = shapes["Activ"] & shapes["pSD"]
        self.ndiff  = shapes["Activ"] - shapes["pSD"]
        self.gates  = shapes["GatPoly"] & shapes["Activ"]
        self.nwell  = shapes["NWell"]
        self.nbulay = shapes["nBuLay"]
        self.cont   = shapes["Cont"]
        self.metal1 = shapes["Metal1"]

        # Metal connectivity, no diffusion or well paths
        self.l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
        self.metals = {name: self.l2n.make_layer(layout.layer(*layer(name)), name) for name in METALS}
        for name in METALS:
            self.l2n.connect(self.metals[name])
        for lower, upper in zip(METALS, METALS[1:]):
            self.l2n.connect(self.metals[lower], self.metals[upper])
        self.l2n.extract_netlist()

        self.names, self.holders = label_nets(self.l2n, self.metals, labels)

    def ties(self, metal):
        """Label sets of the nets under each Metal1 piece."""
        found = []
        for polygon in metal.each():
            net = self.l2n.probe_net(self.metals["Metal1"], polygon.decompose_trapezoids()[0].bbox().center())
            found.append(set(self.names.get(net.cluster_id, ())) if net is not None else set())
        return found

    def um2(self, region):
        return region.area() * self.dbu * self.dbu


# ------------------------------------------------------------------------------
# Ring geometry
# ------------------------------------------------------------------------------

def _candidates(region, gates):
    """Closed polygons of a layer, and open ones that wrap gates without touching them."""
    pool = {"closed": [], "open": []}
    for polygon in region.each():
        if polygon.holes():
            pool["closed"].append(polygon)
        elif gates.overlapping(kdb.Region(polygon)).is_empty() \
                and not gates.inside(kdb.Region(polygon.bbox())).is_empty():
            pool["open"].append(polygon)
    return pool


def _pick(pool, count, within=None, avoid=None):
    """Up to count rings from a pool, innermost first, closed ones before open ones."""
    def size(polygon):
        return polygon.bbox().area()

    def fits(polygon):
        return within is None or not kdb.Region(polygon).overlapping(within).is_empty()

    def rank(polygon):
        return avoid is not None and not kdb.Region(polygon).overlapping(avoid).is_empty(), size(polygon)

    closed = sorted((polygon for polygon in pool["closed"] if fits(polygon)), key=rank)[:count]
    opened = sorted((polygon for polygon in pool["open"] if fits(polygon)), key=size, reverse=True)
    chosen = closed + opened[:count - len(closed)]
    for polygon in chosen:
        pool["closed" if polygon.holes() else "open"].remove(polygon)
    return sorted(chosen, key=size)


def _band(guard, name, pieces, dbu):
    """Record one ring layer; return its outer box, inner box and hole."""
    band = Band(name, pieces.count())
    guard.bands.append(band)
    if not band.pieces:
        return None
    band.holes = sum(polygon.holes() for polygon in pieces.each())
    box = pieces.bbox()

    # The largest empty piece inside the box is the hole, or the hole and the
    # gap of an open ring. An edge it reaches is taken to be one band width.
    empty = max((kdb.Region(box) - pieces).each(), key=lambda polygon: polygon.area(), default=None)
    if empty is None:
        return box, box, kdb.Region()
    core = empty.bbox()
    margins = [core.left - box.left, core.bottom - box.bottom, box.right - core.right, box.top - core.top]
    width = min((margin for margin in margins if margin > 0), default=0)
    left, bottom, right, top = (margin or width for margin in margins)
    inner = kdb.Box(box.left + left, box.bottom + bottom, box.right - right, box.top - top)

    # Gap as the centre-line length of the largest uncovered piece of the frame
    if not band.closed and width:
        frame = kdb.Region(box) - kdb.Region(box.enlarged(-width, -width))
        lengths = [polygon.perimeter() / 2 - width for polygon in (frame - pieces).each()]
        band.gap = max(lengths + [0]) * dbu
    hole = pieces.holes() if band.closed else kdb.Region(inner)
    return box, inner, hole


def _sides(box, inner):
    return {
        "north": kdb.Box(inner.left, inner.top, inner.right, box.top),
        "east":  kdb.Box(inner.right, inner.bottom, box.right, inner.top),
        "south": kdb.Box(inner.left, box.bottom, inner.right, inner.bottom),
        "west":  kdb.Box(box.left, inner.bottom, inner.left, inner.top),
    }


def _contacts(cell, guard, diffusion, metal, box, inner):
    """Cont under the Metal1 on each side, and the ties of that Metal1."""
    contacts = cell.cont.inside(diffusion).inside(metal)
    for side, part in _sides(box, inner).items():
        guard.contacts[side] = contacts.overlapping(kdb.Region(part)).count()
    guard.ties = cell.ties(metal)


def _tap(cell, guard, name, polygon):
    """Diffusion, Metal1, Cont and tie of one tap ring; return its hole."""
    diffusion = kdb.Region(polygon)
    box, inner, hole = _band(guard, name, diffusion, cell.dbu)
    metal = cell.metal1.interacting(diffusion)
    _band(guard, "Metal1", metal, cell.dbu)
    _contacts(cell, guard, diffusion, metal, box, inner)
    return hole


# ------------------------------------------------------------------------------
# Ring kinds
# ------------------------------------------------------------------------------

def _over_nbulay(cell, guard, band):
    over = band & cell.nbulay
    if not over.is_empty():
        guard.notes.append(f"lies over nBuLay ({cell.um2(over):.3f} um2)")


def _psub(cell, guard, polygon):
    hole = _tap(cell, guard, PDIFF, polygon)
    guard.gates = cell.gates.inside(hole).count()
    _over_nbulay(cell, guard, kdb.Region(polygon))


def _ntap(cell, guard, polygon):
    hole = _tap(cell, guard, NDIFF, polygon)
    guard.gates = cell.gates.inside(hole).count()
    bare = (kdb.Region(polygon).hulls() + hole) - cell.nwell
    if not bare.is_empty():
        guard.notes.append(f"NWell leaves {cell.um2(bare):.3f} um2 of the ring and its hole uncovered")


def _nwell(cell, guard, tap, polygon, pools):
    well = kdb.Region(polygon)
    _, _, hole = _band(guard, "NWell", well, cell.dbu)
    guard.gates = cell.gates.inside(hole).count()
    bare = hole - cell.nbulay
    if not bare.is_empty():
        guard.notes.append(f"nBuLay leaves {cell.um2(bare):.3f} um2 of the NWell hole uncovered")

    # NWell AND nBuLay unbroken and nmosi.d wide round the hole
    reach = rule("nmosi.d")
    near = hole.sized(round(reach / cell.dbu)) - hole
    short = near - well
    if not short.is_empty():
        guard.notes.append(f"NWell band is narrower than {reach:g} um next to the hole, "
                           f"{cell.um2(short):.3f} um2 short (nmosi.d)")
    bare = (near & well) - cell.nbulay
    if not bare.is_empty():
        guard.notes.append(f"nBuLay leaves {cell.um2(bare):.3f} um2 of the NWell band within {reach:g} um "
                           f"of the hole uncovered (nmosi.d)")

    # n+ tap in the NWell band
    chosen = _pick(pools[NDIFF], 1, within=well)
    if chosen:
        _tap(cell, guard, NDIFF, chosen[0])
        bare = kdb.Region(chosen[0]) - cell.nwell
        if not bare.is_empty():
            guard.notes.append(f"n+ tap lies outside NWell ({cell.um2(bare):.3f} um2)")
    else:
        guard.bands += [Band(NDIFF), Band("Metal1")]

    # p+ tap of the isolated p-well
    chosen = _pick(pools[PDIFF], 1, within=hole)
    if not chosen:
        tap.notes.append(f"no {PDIFF} ring in the NWell hole")
        return
    tap.found = True
    inner_hole = _tap(cell, tap, PDIFF, chosen[0])
    tap.gates = cell.gates.inside(inner_hole).count()
    outside = kdb.Region(chosen[0]) - cell.nbulay
    if not outside.is_empty():
        tap.notes.append(f"lies outside nBuLay ({cell.um2(outside):.3f} um2)")


def _check(description, cell, result):
    pools = {
        PDIFF:   _candidates(cell.pdiff, cell.gates),
        NDIFF:   _candidates(cell.ndiff, cell.gates),
        "NWell": _candidates(cell.nwell, cell.gates),
    }

    # One guard a ring, and one more for the p-well tap inside an nwell ring
    guards = []
    for number, ring in enumerate(description.rings, 1):
        guarded = description.guarded(ring)
        tap = Guard(f"ring {number} p+ tap {ring.well}", ring.well, guarded) if ring.kind == "nwell" else None
        guards.append((ring, Guard(f"ring {number} {ring.kind} {ring.supply}", ring.supply, guarded), tap))
        result.guards += [guard for guard in guards[-1][1:] if guard]

    # Well rings first, so their own p+ taps leave the substrate pool
    for kind, pool in (("nwell", "NWell"), ("ntap", NDIFF), ("psub", PDIFF)):
        wanted = [(guard, tap) for ring, guard, tap in guards if ring.kind == kind]
        chosen = _pick(pools[pool], len(wanted), avoid=cell.nbulay if kind == "psub" else None)
        for (guard, tap), polygon in zip(wanted, chosen):
            guard.found = True
            if kind == "nwell":
                _nwell(cell, guard, tap, polygon, pools)
            else:
                {"ntap": _ntap, "psub": _psub}[kind](cell, guard, polygon)
        for guard, tap in wanted[len(chosen):]:
            guard.notes.append(f"no {pool} ring" + (" outside the NWell rings" if kind == "psub" else ""))
            if tap:
                tap.notes.append("its NWell ring is missing")

    supplies = {net for ring in description.rings for net in (ring.supply, ring.well) if net}
    _shared_labels(cell, supplies, result)

    for name, pool in pools.items():
        for polygon in pool["closed"]:
            centre = polygon.bbox().center()
            result.errors.append(f"extra closed {name} ring at ({centre.x * cell.dbu:.3f}, "
                                 f"{centre.y * cell.dbu:.3f}) um")
    _gate_total(cell, sum(grid.nrows * grid.ncols for grid in description.grids), result)


def _shared_labels(cell, supplies, result):
    # A supply label on two nets would let a ring with its own label pass as tied
    for net in sorted(supplies):
        if len(cell.holders.get(net, ())) > 1:
            result.errors.append(f"label {net} on {len(cell.holders[net])} separate nets")


def _gate_total(cell, described, result):
    # Counts inside the holes alone would pass a guarded gate moved out while
    # a stray one stands inside.
    if cell.gates.count() != described:
        result.errors.append(f"{cell.gates.count()} gates in the cell, {described} described")


# ------------------------------------------------------------------------------
# Block rings
# ------------------------------------------------------------------------------
# A block draws its p+ ring at the box of its description, so the band is
# taken from there rather than searched for among the closed polygons, which
# include the rings of every cell it places.

def _gates(description):
    """Fingers of a grid cell, or of every grid cell below a block, dummies too."""
    if description.is_block:
        return sum(_gates(instance.cell) for instance in description.instances if instance.cell is not None)
    return sum(grid.nrows * grid.ncols for grid in description.grids) if description.is_mos else 0


def _placements(layout, top):
    """(cell name, transformation, box) of every instance in the top cell."""
    found = []
    for instance in top.each_inst():
        name = layout.cell(instance.cell_index).name.split("$")[0]
        found.append((name, instance.trans, instance.bbox()))
    return found


def _enclosed(block, ring, guard, placements, inner, dbu):
    for name in ring.encloses:
        instance = block.instance(name)
        rotation, mirror = ORIENT[instance.orient]
        trans = kdb.Trans(rotation, mirror, round(instance.at[0] / dbu), round(instance.at[1] / dbu))
        boxes = [box for cell, placed, box in placements
                 if placed == trans and (instance.cell is None or cell == instance.cell.name)]
        if not boxes:
            guard.notes.append(f"finds no instance {name} at ({instance.at[0]:.3f}, {instance.at[1]:.3f}) um")
        elif not inner.contains(boxes[0].p1) or not inner.contains(boxes[0].p2):
            guard.notes.append(f"does not enclose instance {name}")


def _block_psub(cell, guard, inner):
    width = round(TAP_WIDTH * 0.001 / cell.dbu)
    outer = inner.enlarged(width, width)
    frame = kdb.Region(outer) - kdb.Region(inner)
    diffusion = cell.pdiff & frame
    metal = cell.metal1 & frame
    for name, pieces in ((PDIFF, diffusion), ("Metal1", metal)):
        _band(guard, name, pieces, cell.dbu)
        short = frame - pieces
        if guard.bands[-1].closed and not short.is_empty():
            guard.notes.append(f"{name} leaves {cell.um2(short):.3f} um2 of the band uncovered")
    _contacts(cell, guard, diffusion, metal, outer, inner)
    guard.gates = cell.gates.inside(kdb.Region(inner)).count()
    _over_nbulay(cell, guard, frame)


def _check_block(block, layout, top, result):
    placements = _placements(layout, top)
    cell = Cell(layout, top)
    for number, ring in enumerate(block.rings, 1):
        guarded = sum(_gates(block.instance(name).cell) for name in ring.encloses
                      if block.instance(name).cell is not None)
        guard = Guard(f"ring {number} {ring.kind} {ring.supply}", ring.supply, guarded, found=True)
        result.guards.append(guard)
        inner = kdb.Box(*(round(value / cell.dbu) for value in ring.box))
        _block_psub(cell, guard, inner)
        _enclosed(block, ring, guard, placements, inner, cell.dbu)
    _shared_labels(cell, {ring.supply for ring in block.rings}, result)
    _gate_total(cell, _gates(block), result)


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(description, gds_path):
    result = Result(name="", gds=str(gds_path))
    try:
        description = load_description(description, CheckError, LOAD_ERRORS)
        result.name = description.name
        if not description.rings and not description.is_block:
            raise CheckError(f"{description.path} describes no [[ring]]")
        try:
            layout, top = read_layout(gds_path, description.name)
        except LayoutReadError as error:
            raise CheckError(str(error)) from None
        if not description.is_block:
            _check(description, Cell(layout, top), result)
        elif description.rings:
            _check_block(description, layout, top, result)
        else:
            result.ringless = True
    except CheckError as error:
        result.errors.append(str(error))
    except KitError as error:
        result.errors.append(f"kit error: {error}")
    return result


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(results):
    results = [results] if isinstance(results, Result) else list(results)
    lines = []
    cells = max((len(result.name) for result in results), default=0)
    width = max((len(guard.name) for result in results for guard in result.guards), default=0)
    for result in results:
        if result.ringless:
            lines.append(f"{result.name:<{cells}} {'no rings':<{width}}  block draws no [[ring]]")
        for guard in result.guards:
            name = f"{result.name:<{cells}} {guard.name:<{width}}"
            if not guard.found:
                lines.append(f"{name}  not found")
                continue
            bands = "  ".join(f"{band.layer} {band.state}" for band in guard.bands)
            contacts = " ".join(f"{side[0].upper()}{guard.contacts.get(side, 0)}" for side in SIDES)
            tie = " ".join(",".join(sorted(labels)) or "untied" for labels in guard.ties) or "-"
            lines.append(f"{name}  {bands}  Cont {contacts}  gates {guard.gates}/{guard.guarded}  tie {tie}")

    # Worst gap over every cell, ties going to the first ring listed
    worst = None
    for result in results:
        if result.worst and (worst is None or result.worst[0] > worst[0]):
            worst = result.worst + (result.name,)
    if worst and worst[0] > 0:
        gap, guard, band, cell = worst
        lines.append(f"worst gap {cell} {guard} {band} {gap:.3f} um")
    elif worst:
        lines.append("worst gap 0.000 um, every ring layer closed")

    problems = []
    for result in results:
        prefix = f"{result.name}: " if len(results) > 1 and result.name else ""
        problems += [prefix + problem for problem in result.problems]
    if problems:
        lines.append("rings: FAIL " + "; ".join(problems))
    else:
        rings = sum(len(result.guards) for result in results)
        where = results[0].name if len(results) == 1 else f"{len(results)} cells"
        if rings:
            lines.append(f"rings: PASS {rings} rings in {where} closed, contacted on every side "
                         f"and tied to their supplies")
        else:
            lines.append(f"rings: PASS no rings in {where}, blocks without [[ring]]")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    count = len(args) if args and len(args) % 2 == 0 else -1
    return command_line("rings", count, (USAGE, "expected pairs of a description and a GDS file"), 2,
                        lambda *paths: [measure(*pair) for pair in zip(paths[::2], paths[1::2])], report,
                        lambda results: 0 if all(result.passed for result in results) else 1, args)


if __name__ == "__main__":
    sys.exit(main())
