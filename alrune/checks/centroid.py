# ==============================================================================
# checks/centroid.py  Centroid coincidence check for MIM and MOS arrays
# ==============================================================================

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from alrune.checks import LOAD_ERRORS, command_line, flat_region, label_nets, load_description, top_labels
from alrune.compiler import description as spec
from alrune.devices.geometry import LayoutReadError, read_layout
from alrune.pdk import KitError, layer

LIMIT = 1.0
USAGE = "usage: python3 -m alrune.checks.centroid DESCRIPTION.toml LAYOUT.gds"

STACK    = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
            "TopVia1", "TopMetal1")
LABELLED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
PURPOSES = ("pin", "text")

# MIM is not joined to Metal5. The MIM shape carries the top plate's node, and
# the Metal5 plate around it is the bottom plate.
MIM_LINKS = tuple(zip(STACK, STACK[1:])) + (("MIM", "Vmim"), ("Vmim", "TopMetal1"))

# Source and drain (SD) is Activ NOT GatPoly, so the channel under a gate
# never joins the diffusion on its two sides into one net.
MOS_LINKS = tuple(zip(STACK, STACK[1:])) + (("SD", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"))


class CheckError(Exception):
    pass


def _count(count, kind="unit"):
    return f"{count} {kind}" if count == 1 else f"{count} {kind}s"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Unit:
    x:     float
    y:     float
    net:   str
    other: str = ""


@dataclass
class Group:
    net:      str
    expected: int
    units:    list = field(default_factory=list)
    dummy:    bool = False

    @property
    def found(self):
        return len(self.units)

    @property
    def centroid(self):
        if not self.units:
            return None
        return (sum(unit.x for unit in self.units) / len(self.units),
                sum(unit.y for unit in self.units) / len(self.units))


@dataclass
class Result:
    name:       str
    gds:        str
    kind:       str   = "unit"
    dbu:        float = 0.0
    groups:     dict  = field(default_factory=dict)
    units:      list  = field(default_factory=list)
    worst_pair: tuple = None
    distance:   float = 0.0
    problems:   list  = field(default_factory=list)

    @property
    def passed(self):
        return not self.problems

    @property
    def centre(self):
        units = [unit for unit in self.units if not self.groups[unit.net].dummy] or self.units
        if not units:
            return None
        return (sum(unit.x for unit in units) / len(units),
                sum(unit.y for unit in units) / len(units))


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def _load_description(description):
    if isinstance(description, spec.Description):
        return description
    path = Path(description)
    if not path.is_file():
        raise CheckError(f"description not found: {path}")
    return load_description(path, CheckError, LOAD_ERRORS)


def _expected_groups(description):
    try:
        return dict(description.expected_groups()), description.dummy_groups()
    except spec.DescriptionError as error:
        raise CheckError(f"bad description {error}") from error
    except (KeyError, ValueError, TypeError, AttributeError) as error:
        raise CheckError(f"bad description {description.path}: {type(error).__name__} {error}") from error


def _read_layout(gds_path, top_name):
    try:
        return read_layout(gds_path, top_name)
    except LayoutReadError as error:
        raise CheckError(str(error)) from None


# ------------------------------------------------------------------------------
# Extraction
# ------------------------------------------------------------------------------

def _layers(l2n, layout, names):
    return {name: l2n.make_layer(layout.layer(*layer(name)), name) for name in names}


# Nets are kept by cluster id. A Net object is only valid while its
# LayoutToNetlist lives, and that ends when the extraction returns.
def _nets_under(l2n, circuit, polygons, region):
    hits = {}
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, region, True)
        if shapes.is_empty():
            continue
        for polygon in polygons.overlapping(shapes).each():
            hits.setdefault(polygon, []).append(net.cluster_id)
    return hits


def _netlist(l2n, top, labels, regions, links):
    for region in regions.values():
        l2n.connect(region)
    for lower, upper in links:
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"no netlist extracted for {top.name}")

    # A name on two separate nets would merge two groups into one
    names, holders = label_nets(l2n, regions, labels)
    split = sorted(string for string, nets in holders.items() if len(nets) > 1)
    if split:
        raise CheckError("label on separate nets: " + ", ".join(split))
    return circuit, names


def _by_position(region):
    return sorted(region.each(), key=lambda polygon: (polygon.bbox().center().x, polygon.bbox().center().y))


def _extract_units(layout, top, labels):
    units = flat_region(layout, top, "MIM")
    if units.is_empty():
        ln, dt = layer("MIM")
        raise CheckError(f"no MIM units found on layer {ln}/{dt} in {top.name}")

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions = _layers(l2n, layout, STACK + ("MIM", "Vmim"))
    circuit, names = _netlist(l2n, top, labels, regions, MIM_LINKS)
    bottoms = _nets_under(l2n, circuit, units, regions["Metal5"])
    tops    = _nets_under(l2n, circuit, units, regions["MIM"])
    return [(unit.bbox(), (bottoms.get(unit, []), tops.get(unit, []))) for unit in _by_position(units)], names


def _extract_gates(layout, top, labels):
    activ = flat_region(layout, top, "Activ")
    poly  = flat_region(layout, top, "GatPoly")
    gates = (poly & activ).merged()
    if gates.is_empty():
        (pn, pd), (an, ad) = layer("GatPoly"), layer("Activ")
        raise CheckError(f"no MOS gates found on GatPoly {pn}/{pd} over Activ {an}/{ad} in {top.name}")
    pieces = (activ - poly).merged()

    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions = _layers(l2n, layout, STACK + ("GatPoly", "Cont"))
    regions["SD"] = l2n.make_layer(layout.layer(*layer("Activ")), "Activ") - regions["GatPoly"]
    l2n.register(regions["SD"], "SD")
    circuit, names = _netlist(l2n, top, labels, regions, MOS_LINKS)
    nets = _nets_under(l2n, circuit, pieces, regions["SD"])

    # Side nets of every gate, left to right or bottom to top
    sites = []
    for gate in _by_position(gates):
        sides = _by_position(pieces.interacting(kdb.Region(gate)))
        sites.append((gate.bbox(), [nets[piece][0] for piece in sides]))
    return sites, names


def _extract(layout, top, gather):
    # Top-cell labels only, taken before flattening pulls in those of subcells
    labels = top_labels(layout, top, LABELLED, PURPOSES)
    layout.flatten(top.cell_index(), -1, True)
    return gather(layout, top, labels)


# ------------------------------------------------------------------------------
# Grouping
# ------------------------------------------------------------------------------

class _Names:
    """Net names from labels, with unlabelled nets numbered as they are met."""

    def __init__(self, labels):
        self.labels     = labels
        self.unlabelled = {}
        self.shorted    = []

    def __call__(self, net):
        labels = self.labels.get(net)
        if not labels:
            if net not in self.unlabelled:
                self.unlabelled[net] = f"unlabelled-{len(self.unlabelled) + 1}"
            return self.unlabelled[net]
        if len(labels) > 1:
            joined = ",".join(sorted(labels))
            if joined not in self.shorted:
                self.shorted.append(joined)
            return joined
        return next(iter(labels))


def _plate(terminals, name, where):
    bottoms, tops = terminals
    if not bottoms:
        raise CheckError(f"MIM unit at {where} has no Metal5 plate under it")
    if len(bottoms) > 1:
        plates = ", ".join(sorted(name(net) for net in bottoms))
        raise CheckError(f"MIM unit at {where} sits on {len(bottoms)} Metal5 nets ({plates})")
    return name(bottoms[0]), name(tops[0]) if tops else ""


class _Drains:
    """Tells the drain side of a gate from the terminal nets of the description."""

    def __init__(self, description, expected):
        self.ports   = set(description.ports)
        self.drains  = set(expected)
        self.sources = {device.s for device in description.devices.values()}
        self.pairs   = {}
        for device in description.devices.values():
            self.pairs.setdefault(frozenset((device.d, device.s)), set()).add(device.d)

    # When no device pairs the two side nets, the higher rank is the drain.
    # A net that is a drain and also a source (a supply that ties the dummies)
    # ranks below an unlabelled net, so a drain that lost its label still
    # forms its own group.
    def rank(self, net):
        if net in self.drains:
            return 1 if net in self.sources else 3
        return 2 if net not in self.ports else 0

    def __call__(self, terminals, name, where):
        if len(terminals) != 2:
            sides = "no source or drain" if not terminals else \
                    "source or drain on one side only" if len(terminals) == 1 else \
                    f"{len(terminals)} source and drain pieces"
            raise CheckError(f"gate at {where} has {sides}")
        first, second = (name(net) for net in terminals)
        if first == second:
            return first, second

        matched = self.pairs.get(frozenset((first, second)), set())
        if len(matched) == 1:
            drain = next(iter(matched))
        else:
            ranks = {net: self.rank(net) for net in (first, second)}
            best = max(ranks.values())
            if best == 0:
                raise CheckError(f"gate at {where} has no drain net on either side ({first}, {second})")
            if list(ranks.values()).count(best) > 1:
                low, high = sorted((first, second))
                raise CheckError(f"gate at {where} lies between two drain nets, {low} and {high}")
            drain = first if ranks[first] == best else second
        return drain, second if drain == first else first


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def _worst_pair(groups):
    placed = sorted((group.net, group.centroid) for group in groups.values() if group.units and not group.dummy)
    worst, distance = None, 0.0
    for first in range(len(placed)):
        for second in range(first + 1, len(placed)):
            (net_a, (xa, ya)), (net_b, (xb, yb)) = placed[first], placed[second]
            gap = math.hypot(xa - xb, ya - yb)
            if worst is None or gap > distance:
                worst, distance = (net_a, net_b), gap
    return worst, distance


def measure(description, gds_path):
    result = Result(name="", gds=str(gds_path))
    try:
        description = _load_description(description)
        result.name = description.name
        expected, dummies = _expected_groups(description)
        if description.is_mos:
            result.kind, terminal = "gate", "drain"
            gather, classify = _extract_gates, _Drains(description, expected)
        else:
            terminal = "bottom plate"
            gather, classify = _extract_units, _plate
        layout, top = _read_layout(gds_path, description.name)
        result.dbu = layout.dbu
        sites, labels = _extract(layout, top, gather)
    except CheckError as error:
        result.problems.append(str(error))
        return result
    except KitError as error:
        result.problems.append(f"kit error: {error}")
        return result

    for net, count in expected.items():
        result.groups[net] = Group(net, count, dummy=net in dummies)

    # Units in position order, so unlabelled nets are numbered the same every run
    name = _Names(labels)
    for box, terminals in sites:
        x, y = (box.left + box.right) / 2, (box.bottom + box.top) / 2
        try:
            net, other = classify(terminals, name, f"({x * result.dbu:.3f}, {y * result.dbu:.3f}) um")
        except CheckError as error:
            result.problems.append(str(error))
            continue
        unit = Unit(x, y, net, other)
        result.units.append(unit)
        result.groups.setdefault(net, Group(net, 0)).units.append(unit)

    # Group counts
    for joined in name.shorted:
        result.problems.append(f"one net carries the labels {joined}")
    for group in result.groups.values():
        found = _count(group.found, result.kind)
        if group.expected == 0 and group.net in name.unlabelled.values():
            result.problems.append(f"extra group {group.net}, {found} on a {terminal} net without a label")
        elif group.expected == 0:
            result.problems.append(f"extra group {group.net} with {found}")
        elif group.found == 0:
            result.problems.append(f"missing group {group.net}, {_count(group.expected, result.kind)} expected")
        elif group.found != group.expected:
            result.problems.append(f"wrong count in {group.net}, {found} found, {group.expected} expected")

    # Centroid spread, with a small allowance for rounding in hypot
    result.worst_pair, result.distance = _worst_pair(result.groups)
    if result.worst_pair and result.distance > LIMIT + 1e-9:
        first, second = result.worst_pair
        result.problems.append(f"centroids of {first} and {second} are {result.distance:.2f} dbu apart, "
                               f"limit {LIMIT:g} dbu")
    return result


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(result):
    lines = []
    centre = result.centre
    width = max((len(net) for net in result.groups), default=0)
    for group in result.groups.values():
        counts = f"{group.found}/{group.expected}"
        if group.units:
            x, y = group.centroid
            lines.append(f"group {group.net:<{width}}  {counts:>7} {result.kind}s  "
                         f"centroid {x * result.dbu:11.4f} {y * result.dbu:11.4f} um  "
                         f"offset {x - centre[0]:+9.2f} {y - centre[1]:+9.2f} dbu"
                         + ("  dummies, not compared" if group.dummy else ""))
        else:
            lines.append(f"group {group.net:<{width}}  {counts:>7} {result.kind}s  "
                         f"centroid {'-':>11} {'-':>11} um  offset {'-':>9} {'-':>9} dbu")

    if result.worst_pair:
        first, second = result.worst_pair
        lines.append(f"worst pair {first} {second}  {result.distance:.2f} dbu")
    elif result.units:
        lines.append("worst pair none, one group only")

    if result.passed:
        dummies = sum(group.dummy for group in result.groups.values())
        lines.append(f"centroid: PASS {len(result.groups)} groups, {_count(len(result.units), result.kind)}, "
                     f"worst pair {result.distance:.2f} dbu within {LIMIT:g} dbu"
                     + (f", {_count(dummies, 'dummy group')} not compared" if dummies else ""))
    else:
        lines.append("centroid: FAIL " + "; ".join(result.problems))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    return command_line("centroid", 2, (USAGE, "expected a description and a GDS file"), 1,
                        measure, report, lambda result: 0 if result.passed else 1, argv)


if __name__ == "__main__":
    sys.exit(main())
