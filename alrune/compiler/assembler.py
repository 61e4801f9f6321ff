# ==============================================================================
# compiler/assembler.py  Block layout from instances, routes and rings
# ==============================================================================
# Instances are placed as cell references. A route is drawn on its own layer
# along its path, with a via stack wherever one of its ends lands on a pin,
# a route or a ring of its net on another layer. A tap joins a pin to the
# route by a straight wire at right angles to it. Each port is labelled at
# the first point of the first route of its net, which may end in the open
# as the block's pin. Every metal drawn is held with its net, and a shape
# that touches a shape of another net, or a shape of an instance that is not
# a pin of its own net, refuses the block.

from dataclasses import dataclass

import klayout.db as db

from alrune.compiler.mos import TAP_WIDTH, _tap, build_mos_cell
from alrune.compiler.tiler import tile_mim_array
from alrune.devices import mim, ring as bands
from alrune.devices.geometry import Canvas, nm
from alrune.pdk import layer as gds_layer, rule


class AssemblyError(ValueError):
    pass


# ------------------------------------------------------------------------------
# Metal stack
# ------------------------------------------------------------------------------

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
VIAS   = ("Via1", "Via2", "Via3", "Via4", "TopVia1")

MIN_WIDTH = {
    "Metal1":    nm(rule("M1.a")),
    "Metal2":    nm(rule("Mn.a")),
    "Metal3":    nm(rule("Mn.a")),
    "Metal4":    nm(rule("Mn.a")),
    "Metal5":    nm(rule("Mn.a")),
    "TopMetal1": nm(rule("TM1.a")),
}

# via size, array space, and enclosure by the metal below and above; the
# endcap enclosure is taken on every side, and Vn.b1 in every array
VIA_RULES = {
    "Via1":    (nm(rule("V1.a")),  nm(rule("Vn.b1")), nm(rule("V1.c1")), nm(rule("Mn.c1"))),
    "Via2":    (nm(rule("Vn.a")),  nm(rule("Vn.b1")), nm(rule("Vn.c1")), nm(rule("Mn.c1"))),
    "Via3":    (nm(rule("Vn.a")),  nm(rule("Vn.b1")), nm(rule("Vn.c1")), nm(rule("Mn.c1"))),
    "Via4":    (nm(rule("Vn.a")),  nm(rule("Vn.b1")), nm(rule("Vn.c1")), nm(rule("Mn.c1"))),
    "TopVia1": (nm(rule("TV1.a")), nm(rule("TV1.b")), nm(rule("TV1.c")), nm(rule("TV1.d"))),
}

ORIENT = {
    "R0":   (0, False),
    "R90":  (1, False),
    "R180": (2, False),
    "R270": (3, False),
    "MX":   (0, True),
    "MY":   (2, True),
}

# cap_cmim pins: bottom on the Metal5 plate's south edge, top on the
# TopMetal1 patch's south edge, at opposite ends
CAP_PIN = 1000

# side of a bin of the short check's shape index
BIN = 10000


@dataclass
class Pin:
    net:   str
    layer: str
    point: tuple
    box:   tuple


@dataclass
class Wire:
    net:   str
    layer: str
    box:   tuple
    owner: str


def _box(points, half):
    (x1, y1), (x2, y2) = points
    return (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def _inside(point, box):
    return box[0] <= point[0] <= box[2] and box[1] <= point[1] <= box[3]


def _overlap(first, second):
    box = (max(first[0], second[0]), max(first[1], second[1]), min(first[2], second[2]), min(first[3], second[3]))
    return box if box[0] < box[2] and box[1] < box[3] else None


def _touch(first, second):
    """Common box of two boxes, also where they share only an edge or a corner."""
    box = (max(first[0], second[0]), max(first[1], second[1]), min(first[2], second[2]), min(first[3], second[3]))
    return box if box[0] <= box[2] and box[1] <= box[3] else None


# ------------------------------------------------------------------------------
# Shapes by net
# ------------------------------------------------------------------------------

def _reach(point, box):
    """Distance from a point to the nearest point of a box, along the axes."""
    x = min(max(point[0], box[0]), box[2])
    y = min(max(point[1], box[1]), box[3])
    return abs(x - point[0]) + abs(y - point[1])


@dataclass
class Shape:
    box:  tuple
    nets: frozenset      # nets that may touch the shape
    name: str


class _Index:
    """Shapes binned on a square grid."""

    def __init__(self):
        self.shapes = []
        self.bins = {}

    @staticmethod
    def _keys(box):
        for column in range(box[0] // BIN, box[2] // BIN + 1):
            for row in range(box[1] // BIN, box[3] // BIN + 1):
                yield column, row

    def add(self, shape):
        number = len(self.shapes)
        self.shapes.append(shape)
        for key in self._keys(shape.box):
            self.bins.setdefault(key, []).append(number)

    def touching(self, box):
        numbers = set()
        for key in self._keys(box):
            numbers.update(self.bins.get(key, ()))
        found = []
        for number in sorted(numbers):
            common = _touch(box, self.shapes[number].box)
            if common:
                found.append((self.shapes[number], common))
        return found


def _cell_metal(canvas, pins, metal):
    """Boxes of one metal of a cell, each with the pins on its merged shape."""
    index = canvas.layout.find_layer(*gds_layer(metal))
    if index is None:
        return []
    points = [(name, point) for name, (pin_metal, point, _) in pins.items() if pin_metal == metal]
    labels = canvas.layout.find_layer(*gds_layer(metal, "pin"))
    if labels is not None:
        points += [(shape.text.string, (shape.text.x, shape.text.y))
                   for shape in canvas.cell.shapes(labels).each(db.Shapes.STexts)]

    boxes = []
    for polygon in db.Region(canvas.cell.begin_shapes_rec(index)).merged().each():
        names = frozenset(name for name, point in points if polygon.inside(db.Point(*point)))
        for part in polygon.decompose_trapezoids():
            box = part.bbox()
            boxes.append(((box.left, box.bottom, box.right, box.top), names))
    return boxes


# ------------------------------------------------------------------------------
# Via stacks
# ------------------------------------------------------------------------------

def _via_array(canvas, name, box, where):
    size, space, below, above = VIA_RULES[name]
    margin = max(below, above)
    centres = []
    for low, high in ((box[0], box[2]), (box[1], box[3])):
        span = high - low - 2 * margin
        count = (span - size) // (size + space) + 1 if span >= size else 0
        if count < 1:
            raise AssemblyError(f"{where}: the crossing of {(high - low) / 1000:g} um holds no {name} "
                                f"({(size + 2 * margin) / 1000:g} um needed)")
        used = count * size + (count - 1) * space
        first = (low + high - used) // 2 // 5 * 5
        centres.append([first + index * (size + space) for index in range(count)])
    for x in centres[0]:
        for y in centres[1]:
            canvas.box(name, x, y, x + size, y + size)


def via_stack(canvas, lower, upper, box, where):
    """Vias and pads between two metals over one crossing box."""
    low, high = sorted((METALS.index(lower), METALS.index(upper)))
    for level in range(low, high):
        _via_array(canvas, VIAS[level], box, where)
        if level > low:
            canvas.box(METALS[level], *box)


# ------------------------------------------------------------------------------
# Cells of instances
# ------------------------------------------------------------------------------

def _cap_cell(instance):
    width, length = nm(instance.w), nm(instance.l)
    name = f"cap_cmim_{instance.w:g}x{instance.l:g}".replace(".", "p")
    canvas = Canvas(name)
    unit = mim.cmim_unit(canvas, 0, 0, width, length)
    plate, top = unit.plate, unit.top
    pins = {
        "bottom": ("Metal5", (plate[0] + CAP_PIN, plate[1] + CAP_PIN // 4),
                   (plate[0], plate[1], plate[0] + 2 * CAP_PIN, plate[1] + CAP_PIN // 2)),
        "top":    ("TopMetal1", (top[2] - CAP_PIN, top[1] + CAP_PIN),
                   (top[2] - 2 * CAP_PIN, top[1], top[2], top[1] + 2 * CAP_PIN)),
    }
    return canvas, pins


def _labels(canvas):
    """Pins of a built cell from the labels in its top cell."""
    pins = {}
    for metal in METALS:
        index = canvas.index(metal, "pin")
        boxes = [shape.box for shape in canvas.cell.shapes(index).each(db.Shapes.SBoxes)]
        for shape in canvas.cell.shapes(index).each(db.Shapes.STexts):
            point = (shape.text.x, shape.text.y)
            found = [box for box in boxes if box.contains(db.Point(*point))]
            box = found[0] if found else db.Box(point[0] - 100, point[1] - 100, point[0] + 100, point[1] + 100)
            pins.setdefault(shape.text.string, (metal, point, (box.left, box.bottom, box.right, box.top)))
    return pins


def build_cell(description, built=None):
    """Canvas and pins of any cell: a grid cell, a MIM array or a placed block."""
    built = {} if built is None else built
    if description.name in built:
        return built[description.name]
    if description.is_block:
        canvas = assemble(description, built)
    elif description.is_mos:
        canvas = build_mos_cell(description)
    else:
        canvas = tile_mim_array(description)
    built[description.name] = (canvas, _labels(canvas))
    return built[description.name]


# ------------------------------------------------------------------------------
# Block
# ------------------------------------------------------------------------------

class _Assembly:
    def __init__(self, block, built):
        self.block = block
        self.built = built
        self.canvas = Canvas(block.name)
        self.cells = {}
        self.pins = {}           # instance name -> {pin: Pin}
        self.extents = {}        # instance name -> box
        self.wires = []
        self.stacks = []         # (lower, upper, box) of every via stack drawn
        self.placed = {}         # instance name -> (cell name, canvas, pins, trans, nets)
        self.footprints = _Index()
        self.metals = {}         # (cell name, metal) -> boxes with their pins
        self.loaded = set()      # (instance name, metal) in the index
        self.shapes = {}         # metal -> _Index
        self.drawn = []          # (metal, box, net, kind, origin, where) in drawing order

    def stack(self, lower, upper, box, net, where):
        """A via stack, once: a second landing on the same crossing reuses the first."""
        pair = tuple(sorted((METALS.index(lower), METALS.index(upper))))
        if any(drawn == pair and _overlap(box, other) for drawn, other in self.stacks):
            return
        via_stack(self.canvas, lower, upper, box, where)
        self.stacks.append((pair, box))
        centre = ((box[0] + box[2]) // 2, (box[1] + box[3]) // 2)
        for metal in METALS[pair[0]:pair[1] + 1]:
            self.drawn.append((metal, box, net, "via landing", centre, where))

    def where(self, line):
        return f"{self.block.path}:{line}"

    # instances
    def _cell_index(self, name, canvas):
        if name not in self.cells:
            target = self.canvas.layout.create_cell(name)
            target.copy_tree(canvas.cell)
            self.cells[name] = target.cell_index()
        return self.cells[name]

    def place(self):
        for instance in self.block.instances:
            where = self.where(instance.line)
            if instance.cell is not None:
                canvas, pins = build_cell(instance.cell, self.built)
                name = instance.cell.name
            elif instance.device == "cap_cmim":
                canvas, pins = _cap_cell(instance)
                name = canvas.cell.name
            else:
                raise AssemblyError(f"{where}: {instance.device} {instance.name} has no layout of its own, "
                                    f"so a placed block takes it inside a grid cell")

            rotation, mirror = ORIENT[instance.orient]
            trans = db.Trans(rotation, mirror, nm(instance.at[0]), nm(instance.at[1]))
            self.canvas.cell.insert(db.CellInstArray(self._cell_index(name, canvas), trans))

            bbox = canvas.cell.bbox().transformed(trans)
            self.extents[instance.name] = (bbox.left, bbox.bottom, bbox.right, bbox.top)
            self.placed[instance.name] = (name, canvas, pins, trans, instance.pins)
            self.footprints.add(Shape(self.extents[instance.name], frozenset(), instance.name))
            placed = {}
            for pin, (metal, point, box) in pins.items():
                moved = db.Box(*box).transformed(trans)
                moved_point = trans * db.Point(*point)
                placed[pin] = Pin(instance.pins.get(pin, ""), metal, (moved_point.x, moved_point.y),
                                  (moved.left, moved.bottom, moved.right, moved.top))
                self._index(metal).add(Shape(placed[pin].box, frozenset((placed[pin].net,)) - {""},
                                             f"pin {instance.name}.{pin} of net {placed[pin].net or 'none'}"))
            self.pins[instance.name] = placed

        names = list(self.extents)
        for index, first in enumerate(names):
            for second in names[index + 1:]:
                if _overlap(self.extents[first], self.extents[second]):
                    raise AssemblyError(f"{self.where(self.block.instance(second).line)}: instances {first} "
                                        f"and {second} overlap")

    # pins
    def pin(self, reference, net, where, what):
        name, pin = reference.split(".")
        if name not in self.pins:
            raise AssemblyError(f"{where}: {what} {reference} is on no pin, since there is no instance {name}")
        if pin not in self.pins[name]:
            raise AssemblyError(f"{where}: {what} {reference} is on no pin, since {name} has no pin {pin}")
        found = self.pins[name][pin]
        if found.net != net:
            raise AssemblyError(f"{where}: {what} {reference} is a pin of net {found.net}, not {net}")
        return found

    def point(self, value, net, where):
        if isinstance(value, str):
            return self.pin(value, net, where, "route end").point
        coordinates = []
        for axis, coordinate in enumerate(value):
            if isinstance(coordinate, str):
                coordinates.append(self.pin(coordinate, net, where, "route point").point[axis])
            else:
                coordinates.append(nm(coordinate))
        return tuple(coordinates)

    # rings
    def rings(self):
        for ring in self.block.rings:
            where = self.where(ring.line)
            inner = tuple(nm(value) for value in ring.box)
            outer = bands.grow(inner, TAP_WIDTH)
            for name, extent in self.extents.items():
                if name in ring.encloses:
                    if not (inner[0] <= extent[0] and inner[1] <= extent[1]
                            and extent[2] <= inner[2] and extent[3] <= inner[3]):
                        raise AssemblyError(f"{where}: the ring does not enclose instance {name}")
                elif _overlap(extent, outer) and not (inner[0] < extent[0] and inner[1] < extent[1]
                                                      and extent[2] < inner[2] and extent[3] < inner[3]):
                    raise AssemblyError(f"{where}: the ring crosses instance {name}, which it does not name")
            _tap(self.canvas, inner, bands.SIDES, True)
            for _, box in bands.bands(inner, TAP_WIDTH, bands.SIDES):
                self.wires.append(Wire(ring.supply, "Metal1", box, "ring"))
                self.drawn.append(("Metal1", box, ring.supply, "ring", box[:2], where))

    # routes
    def routes(self):
        drawn = []
        for number, route in enumerate(self.block.routes):
            where = f"{self.where(route.line)}: {route.label}" if route.label else self.where(route.line)
            width = nm(route.width)
            if width < MIN_WIDTH[route.layer]:
                raise AssemblyError(f"{where}: width {route.width:g} um is under the "
                                    f"{MIN_WIDTH[route.layer] / 1000:g} um minimum of {route.layer}")
            points = [self.point(value, route.net, where) for value in route.path]
            for start, end in zip(points, points[1:]):
                if start[0] != end[0] and start[1] != end[1]:
                    raise AssemblyError(f"{where}: segment from {start[0] / 1000:g}, {start[1] / 1000:g} to "
                                        f"{end[0] / 1000:g}, {end[1] / 1000:g} um is neither horizontal nor "
                                        f"vertical")
                box = _box((start, end), width // 2)
                self.canvas.box(route.layer, *box)
                self.wires.append(Wire(route.net, route.layer, box, f"route {number}"))
                self.drawn.append((route.layer, box, route.net, "route", start, where))
            drawn.append((route, points, width, where, number))

        for route, points, width, where, number in drawn:
            for tap in route.taps:
                self._tap(route, tap, points, width, where)
        # a port's pin is the first point of the first route of its net
        pins = {}
        for route, points, width, where, number in drawn:
            if route.net in self.block.ports and route.net not in pins:
                pins[route.net] = number
        for route, points, width, where, number in drawn:
            for index in (0, len(points) - 1):
                open_end = index == 0 and pins.get(route.net) == number
                self._land(route, route.path[index], points[index], width, where, number, open_end)

    def _land(self, route, value, point, width, where, number, open_end=False):
        end = _box((point, point), width // 2)
        if isinstance(value, str):
            pin = self.pin(value, route.net, where, "route end")
            if pin.layer != route.layer:
                self.stack(pin.layer, route.layer, _overlap(end, pin.box) or end, route.net, where)
            return

        for name, pins in self.pins.items():
            for pin_name, pin in pins.items():
                if _inside(point, pin.box):
                    if pin.net != route.net:
                        raise AssemblyError(f"{where}: route end at {point[0] / 1000:g}, {point[1] / 1000:g} um "
                                            f"is on pin {name}.{pin_name} of net {pin.net}")
                    if pin.layer != route.layer:
                        self.stack(pin.layer, route.layer, _overlap(end, pin.box), route.net, where)
                    return

        landed = False
        for wire in self.wires:
            if wire.owner == f"route {number}" or not _inside(point, wire.box):
                continue
            if wire.net != route.net:
                raise AssemblyError(f"{where}: route end at {point[0] / 1000:g}, {point[1] / 1000:g} um is on a "
                                    f"{wire.layer} wire of net {wire.net}")
            if wire.layer != route.layer and not landed:
                self.stack(wire.layer, route.layer, _overlap(end, wire.box), route.net, where)
            landed = True
        if not landed and not open_end:
            raise AssemblyError(f"{where}: route end at {point[0] / 1000:g}, {point[1] / 1000:g} um is on no pin, "
                                f"route or ring of net {route.net}")

    def _tap(self, route, tap, points, width, where):
        pin = self.pin(f"{tap.instance}.{tap.pin}", route.net, where, "tap")
        layer = tap.layer or pin.layer
        across = width
        width = nm(tap.width or route.tap_width)
        if width < MIN_WIDTH[layer]:
            raise AssemblyError(f"{where}: a tap {width / 1000:g} um wide is under the "
                                f"{MIN_WIDTH[layer] / 1000:g} um minimum of {layer}")
        x, y = pin.point
        best = None
        for start, end in zip(points, points[1:]):
            if start[1] == end[1] and min(start[0], end[0]) <= x <= max(start[0], end[0]):
                foot = (x, start[1])
            elif start[0] == end[0] and min(start[1], end[1]) <= y <= max(start[1], end[1]):
                foot = (start[0], y)
            else:
                continue
            distance = abs(foot[0] - x) + abs(foot[1] - y)
            if best is None or distance < best[0]:
                best = (distance, foot)
        if best is None:
            raise AssemblyError(f"{where}: tap {tap.instance}.{tap.pin} faces no segment of the route")

        foot = best[1]
        wire = _box((pin.point, foot), width // 2)
        self.canvas.box(layer, *wire)
        self.wires.append(Wire(route.net, layer, wire, f"tap {tap.instance}.{tap.pin}"))
        self.drawn.append((layer, wire, route.net, f"tap {tap.instance}.{tap.pin}", pin.point, where))
        if layer != pin.layer:
            self.stack(pin.layer, layer, _overlap(wire, pin.box), route.net, where)
        if layer != route.layer:
            self.stack(layer, route.layer, _overlap(wire, _box((foot, foot), across // 2)), route.net, where)

    # shorts
    def _index(self, metal):
        if metal not in self.shapes:
            self.shapes[metal] = _Index()
        return self.shapes[metal]

    def _load(self, metal, box):
        """Shapes of the instances that a box reaches, read on first use."""
        for footprint, _ in self.footprints.touching(box):
            name = footprint.name
            if (name, metal) in self.loaded:
                continue
            self.loaded.add((name, metal))
            cell, canvas, pins, trans, nets = self.placed[name]
            if (cell, metal) not in self.metals:
                self.metals[(cell, metal)] = _cell_metal(canvas, pins, metal)
            for cell_box, names in self.metals[(cell, metal)]:
                moved = db.Box(*cell_box).transformed(trans)
                allowed = frozenset(nets.get(pin, "") for pin in names) - {""}
                if names:
                    pin = sorted(names)[0]
                    text = f"pin {name}.{pin} of net {nets.get(pin) or 'none'}"
                else:
                    text = f"a shape of instance {name} on no pin"
                self._index(metal).add(Shape((moved.left, moved.bottom, moved.right, moved.top), allowed, text))

    def shorts(self):
        """Every shape drawn against the shapes before it and the instances below it."""
        for metal, box, net, kind, origin, where in self.drawn:
            self._load(metal, box)
            index = self._index(metal)
            found = [(shape, common) for shape, common in index.touching(box) if net not in shape.nets]
            if found:
                # the short nearest the start of the shape is named
                shape, common = min(found, key=lambda item: _reach(origin, item[1]))
                x, y = (common[0] + common[2]) // 2, (common[1] + common[3]) // 2
                raise AssemblyError(f"{where}: {kind} of net {net} touches {shape.name} "
                                    f"at {x / 1000:g}, {y / 1000:g} um on {metal}")
            article = "a" if kind in ("route", "via landing") else "the"
            index.add(Shape(box, frozenset((net,)), f"{article} {kind} of net {net}"))

    # labels
    def labels(self):
        for port in self.block.ports:
            route = next((route for route in self.block.routes if route.net == port), None)
            if route is None:
                raise AssemblyError(f"{self.block.path}: port {port} has no route to carry its label")
            point = self.point(route.path[0], port, self.where(route.line))
            half = min(nm(route.width) // 2, 500)
            self.canvas.label(route.layer, port, point[0], point[1], half=half)


def assemble(block, built=None):
    """Layout of a placed block, its cells built once each."""
    if not block.placed:
        raise AssemblyError(f"{block.path}: block {block.name} has no placement")
    assembly = _Assembly(block, {} if built is None else built)
    assembly.place()
    assembly.rings()
    assembly.routes()
    assembly.shorts()
    assembly.labels()
    return assembly.canvas
