# ==============================================================================
# checks/centroid.py  Centroid coincidence check for MIM arrays
# ==============================================================================

import math
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb

from alrune.checks import command_line
from alrune.compiler import description as spec
from alrune.devices.geometry import LayoutReadError, read_layout
from alrune.pdk import KitError, layer

LIMIT = 1.0
USAGE = "usage: python3 -m alrune.checks.centroid DESCRIPTION.toml LAYOUT.gds"

LAYERS   = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
            "TopVia1", "TopMetal1", "MIM", "Vmim")
LABELLED = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
PURPOSES = ("pin", "text")

# MIM is not joined to Metal5. The MIM shape carries the top plate's node, and
# the Metal5 plate around it is the bottom plate.
LINKS = (
    ("Metal1",  "Via1"),
    ("Via1",    "Metal2"),
    ("Metal2",  "Via2"),
    ("Via2",    "Metal3"),
    ("Metal3",  "Via3"),
    ("Via3",    "Metal4"),
    ("Metal4",  "Via4"),
    ("Via4",    "Metal5"),
    ("Metal5",  "TopVia1"),
    ("TopVia1", "TopMetal1"),
    ("MIM",     "Vmim"),
    ("Vmim",    "TopMetal1"),
)


class CheckError(Exception):
    pass


def _count_units(count):
    return f"{count} unit" if count == 1 else f"{count} units"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Unit:
    x:      float
    y:      float
    bottom: str
    top:    str


@dataclass
class Group:
    net:      str
    expected: int
    units:    list = field(default_factory=list)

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
        if not self.units:
            return None
        return (sum(unit.x for unit in self.units) / len(self.units),
                sum(unit.y for unit in self.units) / len(self.units))


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def _load_description(description):
    if isinstance(description, spec.Description):
        return description
    path = Path(description)
    if not path.is_file():
        raise CheckError(f"description not found: {path}")
    try:
        return spec.load(path)
    except spec.DescriptionError as error:
        raise CheckError(f"bad description {error}") from error
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise CheckError(f"bad description {path}: {type(error).__name__} {error}") from error


def _expected_groups(description):
    try:
        return dict(description.expected_groups())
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

def _labels(layout, top):
    found = []
    for name in LABELLED:
        for purpose in PURPOSES:
            index = layout.find_layer(*layer(name, purpose))
            if index is None:
                continue
            for shape in top.shapes(index).each(kdb.Shapes.STexts):
                text = shape.text
                found.append((name, kdb.Point(text.x, text.y), text.string.strip()))
    return found


# Nets are kept by cluster id. A Net object is only valid while its
# LayoutToNetlist lives, and that ends when the extraction returns.
def _nets_under(l2n, circuit, units, region):
    hits = {}
    for net in circuit.each_net():
        shapes = l2n.shapes_of_net(net, region, True)
        if shapes.is_empty():
            continue
        for polygon in units.overlapping(shapes).each():
            hits.setdefault(polygon, []).append(net.cluster_id)
    return hits


def _extract(layout, top):
    numbers = {name: layer(name) for name in LAYERS}

    # Top-cell labels only, taken before flattening pulls in those of subcells
    labels = _labels(layout, top)
    layout.flatten(top.cell_index(), -1, True)

    mim = layout.find_layer(*numbers["MIM"])
    units = kdb.Region(top.begin_shapes_rec(mim)).merged() if mim is not None else kdb.Region()
    if units.is_empty():
        ln, dt = numbers["MIM"]
        raise CheckError(f"no MIM units found on layer {ln}/{dt} in {top.name}")

    # Connectivity
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    regions = {name: l2n.make_layer(layout.layer(*numbers[name]), name) for name in LAYERS}
    for name in LAYERS:
        l2n.connect(regions[name])
    for lower, upper in LINKS:
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise CheckError(f"no netlist extracted for {top.name}")

    # Net names
    names = {}
    for name, point, string in labels:
        net = l2n.probe_net(regions[name], point)
        if net is not None and string:
            names.setdefault(net.cluster_id, set()).add(string)

    # A name on two separate nets would merge two groups into one
    holders = {}
    for net, strings in names.items():
        for string in strings:
            holders.setdefault(string, set()).add(net)
    split = sorted(string for string, nets in holders.items() if len(nets) > 1)
    if split:
        raise CheckError("label on separate nets: " + ", ".join(split))

    bottoms = _nets_under(l2n, circuit, units, regions["Metal5"])
    tops    = _nets_under(l2n, circuit, units, regions["MIM"])
    return units, bottoms, tops, names


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def _worst_pair(groups):
    placed = sorted((group.net, group.centroid) for group in groups.values() if group.units)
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
        expected = _expected_groups(description)
        layout, top = _read_layout(gds_path, description.name)
        result.dbu = layout.dbu
        units, bottoms, tops, names = _extract(layout, top)
    except CheckError as error:
        result.problems.append(str(error))
        return result
    except KitError as error:
        result.problems.append(f"kit error: {error}")
        return result

    for net, count in expected.items():
        result.groups[net] = Group(net, count)

    # Name every net the units touch
    unlabelled = {}
    shorted = []

    def net_name(net):
        labels = names.get(net)
        if not labels:
            if net not in unlabelled:
                unlabelled[net] = f"unlabelled-{len(unlabelled) + 1}"
            return unlabelled[net]
        if len(labels) > 1:
            joined = ",".join(sorted(labels))
            if joined not in shorted:
                shorted.append(joined)
            return joined
        return next(iter(labels))

    # Units in position order, so unlabelled nets are numbered the same every run
    polygons = sorted(units.each(), key=lambda polygon: (polygon.bbox().center().x, polygon.bbox().center().y))
    for polygon in polygons:
        box = polygon.bbox()
        x, y = (box.left + box.right) / 2, (box.bottom + box.top) / 2
        where = f"({x * result.dbu:.3f}, {y * result.dbu:.3f}) um"
        under = bottoms.get(polygon, [])
        if not under:
            result.problems.append(f"MIM unit at {where} has no Metal5 plate under it")
            continue
        if len(under) > 1:
            plates = ", ".join(sorted(net_name(net) for net in under))
            result.problems.append(f"MIM unit at {where} sits on {len(under)} Metal5 nets ({plates})")
            continue
        top_nets = tops.get(polygon, [])
        unit = Unit(x, y, net_name(under[0]), net_name(top_nets[0]) if top_nets else "")
        result.units.append(unit)
        result.groups.setdefault(unit.bottom, Group(unit.bottom, 0)).units.append(unit)

    # Group counts
    for labels in shorted:
        result.problems.append(f"one net carries the labels {labels}")
    for group in result.groups.values():
        found = _count_units(group.found)
        if group.expected == 0 and group.net in unlabelled.values():
            result.problems.append(f"extra group {group.net}, {found} on a bottom plate net without a label")
        elif group.expected == 0:
            result.problems.append(f"extra group {group.net} with {found}")
        elif group.found == 0:
            result.problems.append(f"missing group {group.net}, {_count_units(group.expected)} expected")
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
            lines.append(f"group {group.net:<{width}}  {counts:>7} units  "
                         f"centroid {x * result.dbu:11.4f} {y * result.dbu:11.4f} um  "
                         f"offset {x - centre[0]:+9.2f} {y - centre[1]:+9.2f} dbu")
        else:
            lines.append(f"group {group.net:<{width}}  {counts:>7} units  "
                         f"centroid {'-':>11} {'-':>11} um  offset {'-':>9} {'-':>9} dbu")

    if result.worst_pair:
        first, second = result.worst_pair
        lines.append(f"worst pair {first} {second}  {result.distance:.2f} dbu")
    elif result.units:
        lines.append("worst pair none, one group only")

    if result.passed:
        lines.append(f"centroid: PASS {len(result.groups)} groups, {_count_units(len(result.units))}, "
                     f"worst pair {result.distance:.2f} dbu within {LIMIT:g} dbu")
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
