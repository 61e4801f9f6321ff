# ==============================================================================
# checks/floating.py  Floating metal and shield tie check
# ==============================================================================

import sys
from dataclasses import dataclass, field

import klayout.db as kdb

from alrune.checks import command_line, flat_region, label_nets, top_labels
from alrune.devices.geometry import LayoutReadError, read_layout
from alrune.pdk import KitError, layer

USAGE = "usage: python3 -m alrune.checks.floating LAYOUT.gds --ground NET [--cell TOP]"

STACK    = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
            "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
WIRES    = tuple(name for name in STACK if "Via" not in name)
DEVICE   = ("Cont", "GatPoly", "MIM", "Vmim")
PURPOSES = ("pin", "text")

# Source and drain (SD) is Activ NOT GatPoly, as in the centroid check. MIM is
# not joined to Metal5: the MIM shape carries the top plate's node, and the
# Metal5 plate around it is the bottom plate.
LINKS = tuple(zip(STACK, STACK[1:])) + (("SD", "Cont"), ("GatPoly", "Cont"), ("Cont", "Metal1"),
                                         ("MIM", "Vmim"), ("Vmim", "TopMetal1"))


class UsageError(Exception):
    pass


def _count(count, kind):
    return f"{count} {kind}" if count == 1 else f"{count} {kind}s"


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Net:
    layers: tuple
    box:    kdb.DBox
    area:   float
    labels: tuple = ()


@dataclass
class Result:
    gds:      str
    ground:   str
    name:     str   = ""
    dbu:      float = 0.001
    devices:  int   = 0
    shields:  int   = 0
    grounded: bool  = False
    floating: list  = field(default_factory=list)
    problems: list  = field(default_factory=list)
    error:    str   = ""

    @property
    def passed(self):
        return not self.error and not self.problems and not self.floating

    @property
    def exit_code(self):
        if self.error:
            return 2
        return 0 if self.passed else 1


# ------------------------------------------------------------------------------
# Tracing
# ------------------------------------------------------------------------------

def _extract(layout, top):
    l2n = kdb.LayoutToNetlist(kdb.RecursiveShapeIterator(layout, top, []))
    l2n.threads = 1
    regions = {name: l2n.make_layer(layout.layer(*layer(name)), name) for name in STACK + DEVICE}
    regions["SD"] = l2n.make_layer(layout.layer(*layer("Activ")), "Activ") - regions["GatPoly"]
    l2n.register(regions["SD"], "SD")
    for region in regions.values():
        l2n.connect(region)
    for lower, upper in LINKS:
        l2n.connect(regions[lower], regions[upper])
    l2n.extract_netlist()
    return l2n, regions


def _device_terminal(l2n, net, regions, metal, units):
    """A contact on diffusion or poly, a MIM top node, or a Metal5 bottom plate."""
    for name in ("SD", "GatPoly", "MIM"):
        if not l2n.shapes_of_net(net, regions[name], True).is_empty():
            return True
    return "Metal5" in metal and not metal["Metal5"].interacting(units).is_empty()


def _describe(metal, labels, dbu):
    box = kdb.Box()
    for shapes in metal.values():
        box += shapes.bbox()
    wires = [shapes for name, shapes in metal.items() if name in WIRES] or list(metal.values())
    area = sum(shapes.merged().area() for shapes in wires) * dbu * dbu
    return Net(tuple(metal), box.to_dtype(dbu), area, tuple(sorted(labels)))


def _ground_problems(result, labels, holders):
    ground = result.ground
    placed = [point for _, point, string in labels if string == ground]
    if not placed:
        return [f"no {ground} label in the top cell {result.name}"]
    nets = holders.get(ground, set())
    if not nets:
        where = ", ".join(f"({point.x * result.dbu:.3f}, {point.y * result.dbu:.3f})" for point in placed)
        return [f"{ground} label at {where} um lies on no metal"]
    if len(nets) > 1:
        return [f"label {ground} on {len(nets)} separate nets"]
    return []


def _trace(layout, top, result):
    result.dbu = layout.dbu

    # Top-cell labels only, taken before flattening pulls in those of subcells
    labels = top_labels(layout, top, WIRES, PURPOSES)
    layout.flatten(top.cell_index(), -1, True)
    units = flat_region(layout, top, "MIM")
    l2n, regions = _extract(layout, top)
    names, holders = label_nets(l2n, regions, labels)
    result.problems += _ground_problems(result, labels, holders)

    circuit = l2n.netlist().circuit_by_name(top.name)
    nets = list(circuit.each_net()) if circuit is not None else []
    for net in nets:
        metal = {name: l2n.shapes_of_net(net, regions[name], True) for name in STACK}
        metal = {name: shapes for name, shapes in metal.items() if not shapes.is_empty()}
        if not metal:
            continue
        tags = names.get(net.cluster_id, set())
        if _device_terminal(l2n, net, regions, metal, units):
            result.devices += 1
            result.grounded |= result.ground in tags
        elif result.ground in tags:
            result.shields += 1
        else:
            result.floating.append(_describe(metal, tags, layout.dbu))

    result.floating.sort(key=lambda found: (found.box.bottom, found.box.left, found.layers))
    if result.floating:
        result.problems.insert(0, f"{_count(len(result.floating), 'floating net')} in {result.name}")


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def measure(gds_path, ground, cell=None):
    result = Result(gds=str(gds_path), ground=ground)
    try:
        layout, top = read_layout(gds_path, cell)
        result.name = top.name
        _trace(layout, top, result)
    except LayoutReadError as error:
        result.error = f"cannot read input, {error}"
    except KitError as error:
        result.error = f"kit error: {error}"
    return result


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def report(result):
    if result.error:
        return f"floating: FAIL {result.error}"

    lines = []
    width = max((len("/".join(net.layers)) for net in result.floating), default=0)
    for net in result.floating:
        box = net.box
        lines.append(f"floating {'/'.join(net.layers):<{width}}  "
                     f"box {box.left:9.3f} {box.bottom:9.3f} {box.right:9.3f} {box.top:9.3f} um  "
                     f"area {net.area:10.3f} um2"
                     + (f"  labelled {','.join(net.labels)}, not {result.ground}" if net.labels else ""))

    lines.append(f"device nets {result.devices:5d}" + (f"  ({result.ground} among them)" if result.grounded else ""))
    lines.append(f"shield nets {result.shields:5d}  traced to {result.ground}")

    if result.passed:
        lines.append(f"floating: PASS {result.name}, {_count(result.devices, 'device net')} and "
                     f"{_count(result.shields, 'shield net')} on {result.ground}, no floating metal")
    else:
        lines.append("floating: FAIL " + "; ".join(result.problems))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def _arguments(args):
    gds, options = None, {"--ground": None, "--cell": None}
    items = list(args)
    while items:
        item = items.pop(0)
        if item in options:
            if options[item] is not None:
                raise UsageError(f"{item} given twice")
            if not items or items[0].startswith("-"):
                raise UsageError(f"{item} needs a value")
            options[item] = items.pop(0)
        elif item.startswith("-") or gds is not None:
            raise UsageError(f"unexpected argument {item}")
        else:
            gds = item
    if gds is None or not options["--ground"]:
        raise UsageError("expected a GDS file and --ground NET")
    return gds, options["--ground"], options["--cell"]


def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    try:
        values = _arguments(args)
    except UsageError as error:
        print(USAGE, file=sys.stderr)
        print(f"floating: FAIL {error}")
        return 2
    return command_line("floating", 3, (USAGE, ""), 2, measure, report, lambda result: result.exit_code,
                        list(values))


if __name__ == "__main__":
    sys.exit(main())
