# ==============================================================================
# compiler/description.py  Placement description reader
# ==============================================================================

import json
import math
import re
import string
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from alrune.devices import mos

UNIT_DEVICE = "cap_cmim"
MOS_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
PRIMITIVES  = MOS_DEVICES + (UNIT_DEVICE,)
LETTERS     = frozenset(string.ascii_letters)

TOP_KEYS    = {"cell", "unit", "device", "grid", "ring"}
CELL_KEYS   = {"name", "ports", "ground", "buses", "strips", "gates", "columns"}
UNIT_KEYS   = {"device", "w", "l"}
DEVICE_KEYS = {"top", "bottom", "dummy", "w", "l"}
MOS_KEYS    = {"d", "g", "s", "b", "dummy"}
GRID_KEYS   = {"name", "legend", "rows"}
RING_KEYS   = {"kind", "supply", "well", "encloses", "sides"}
COLUMNS     = ("own", "full")

BLOCK_KEYS      = {"cell", "instance", "route", "routes", "ring", "symmetry"}
BLOCK_CELL_KEYS = {"name", "ports", "nets"}
INSTANCE_KEYS   = {"name", "device", "cell", "w", "l", "ng", "pins", "at", "orient"}
ROUTE_KEYS      = {"net", "layer", "width", "path", "taps", "tap_width"}
TAP_KEYS        = {"pin", "layer", "width"}
BLOCK_RING_KEYS = {"kind", "supply", "encloses", "box"}
ORIENTATIONS    = ("R0", "R90", "R180", "R270", "MX", "MY")
ROUTE_LAYERS    = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")

# instance origins sit on this grid, route points on the drawing grid (um)
PLACEMENT_GRID  = 0.1
DRAWING_GRID    = 0.005
MOS_PINS        = ("d", "g", "s", "b")
CAP_PINS        = ("top", "bottom")
GRID_ONLY       = {
    "unit":   "[unit]",
    "device": "[device] tables",
    "grid":   "[[grid]] tables",
}

# psub: p+ substrate ring; nwell: NWell ring over nBuLay with the p+ tap of
# the isolated p-well inside; ntap: n+ tap ring in the NWell of PMOS devices
RING_KINDS  = ("psub", "nwell", "ntap")
SIDES       = ("north", "east", "south", "west")


class DescriptionError(Exception):
    def __init__(self, path, line, message):
        self.path = str(path)
        self.line = line
        self.message = message
        super().__init__(f"{self.path}:{line}: {message}")


# ------------------------------------------------------------------------------
# Data
# ------------------------------------------------------------------------------

@dataclass
class Device:
    name:   str
    top:    str
    bottom: str
    dummy:  bool
    w:      float
    l:      float


@dataclass
class MosDevice:
    name:  str
    d:     str
    g:     str
    s:     str
    b:     str
    dummy: bool
    w:     float
    l:     float

    @property
    def terminals(self):
        return {"d": self.d, "g": self.g, "s": self.s, "b": self.b}


@dataclass
class Ring:
    kind:     str
    supply:   str
    well:     str
    encloses: list
    sides:    list
    line:     int


@dataclass
class Site:
    row:    int
    col:    int
    letter: str
    device: Device


@dataclass
class Grid:
    name:   str
    rows:   list
    legend: dict
    line:   int

    @property
    def nrows(self):
        return len(self.rows)

    @property
    def ncols(self):
        return len(self.rows[0]) if self.rows else 0


@dataclass
class Description:
    path:        str
    name:        str
    ports:       list
    ground:      str
    unit_device: str
    unit_w:      float
    unit_l:      float
    devices:     dict
    grids:       list = field(default_factory=list)
    rings:       list = field(default_factory=list)
    buses:       list = field(default_factory=list)
    strips:      list = field(default_factory=list)
    gates:       list = field(default_factory=list)
    columns:     str = "own"

    is_block = False

    @property
    def is_mos(self):
        return self.unit_device in MOS_DEVICES

    def grid(self, name):
        for grid in self.grids:
            if grid.name == name:
                return grid
        raise KeyError(name)

    def sites(self, grid):
        return [Site(r, c, letter, self.devices[grid.legend[letter]])
                for r, row in enumerate(grid.rows) for c, letter in enumerate(row)]

    def expected_groups(self):
        """Unit counts by the net that groups them: bottom plate or drain."""
        counts = {}
        for grid in self.grids:
            for site in self.sites(grid):
                net = site.device.d if self.is_mos else site.device.bottom
                counts[net] = counts.get(net, 0) + 1
        return counts

    def dummy_groups(self):
        """Nets that group only dummies, so no centroid is compared on them."""
        nets = {}
        for device in self.devices.values():
            net = device.d if self.is_mos else device.bottom
            nets.setdefault(net, set()).add(device.dummy)
        shared = sorted(net for net, kinds in nets.items() if kinds == {True, False})
        if shared:
            raise DescriptionError(self.path, 0, f"{', '.join(shared)} groups dummies and matched devices alike")
        return {net for net, kinds in nets.items() if kinds == {True}}

    def fingers(self):
        """Units or fingers of every active device, dummies left out."""
        counts = {}
        for grid in self.grids:
            for site in self.sites(grid):
                if not site.device.dummy:
                    counts[site.device.name] = counts.get(site.device.name, 0) + 1
        return counts

    def guarded(self, ring):
        """Gate count inside a ring: every finger of its grids, dummies too."""
        return sum(self.grid(name).nrows * self.grid(name).ncols for name in ring.encloses)


@dataclass
class Instance:
    name:   str
    device: str
    cell:   object
    w:      float
    l:      float
    ng:     int
    pins:   dict
    line:   int
    at:     tuple = None
    orient: str   = "R0"


@dataclass
class Tap:
    instance: str
    pin:      str
    layer:    str
    width:    float = 0.0


@dataclass
class Route:
    net:   str
    layer: str
    width: float
    path:  list          # points: "INST.PIN" or [x, y] with x or y a number or "INST.PIN"
    taps:  list
    line:  int
    tap_width: float = 0.0
    label:     str   = ""


@dataclass
class BlockRing:
    kind:     str
    supply:   str
    encloses: list
    box:      tuple
    line:     int


@dataclass
class Block:
    path:      str
    name:      str
    ports:     list
    nets:      list
    instances: list
    routes:    list = field(default_factory=list)
    rings:     list = field(default_factory=list)

    is_block = True

    @property
    def placed(self):
        return any(instance.at is not None for instance in self.instances)

    def instance(self, name):
        for instance in self.instances:
            if instance.name == name:
                return instance
        raise KeyError(name)

    def cells(self):
        """Every cell below the block once, children ahead of their parents."""
        found = {}
        for instance in self.instances:
            if instance.cell is None or instance.cell.name in found:
                continue
            if instance.cell.is_block:
                for cell in instance.cell.cells():
                    found.setdefault(cell.name, cell)
            found[instance.cell.name] = instance.cell
        return list(found.values())


# ------------------------------------------------------------------------------
# Source positions
# ------------------------------------------------------------------------------
# tomllib reports no positions, so header and key lines are found by scanning
# the text. Only lines that begin outside strings, arrays and inline tables are
# looked at, because every header and key of a valid file begins there.

_PART         = r"""(?:[A-Za-z0-9_-]+|"(?:[^"\\]|\\.)*"|'[^']*')"""
_KEY          = rf"\s*{_PART}\s*(?:\.\s*{_PART}\s*)*"
_ARRAY_HEADER = re.compile(rf"\s*\[\[({_KEY})\]\]")
_TABLE_HEADER = re.compile(rf"\s*\[({_KEY})\]")
_KEY_LINE     = re.compile(rf"({_KEY})=")


def _key_parts(text):
    parts = []
    for part in re.findall(_PART, text):
        if part[0] in "\"'":
            part = next(iter(tomllib.loads(f"{part} = 0")))
        parts.append(part)
    return tuple(parts)


def _scan(line, state, depth):
    i = 0
    while i < len(line):
        char = line[i]
        if state is None:
            if line.startswith('"""', i) or line.startswith("'''", i):
                state = line[i:i + 3]
                i += 3
                continue
            if char == "#":
                break
            if char in "\"'":
                state = char
            elif char in "[{":
                depth += 1
            elif char in "]}":
                depth -= 1
        elif char == "\\" and state[0] == '"':
            i += 1
        elif line.startswith(state, i):
            if len(state) == 3:
                # Up to two quotes before the closing three belong to the string.
                i += len(line) - i - len(line[i:].lstrip(char)) - 1
            state = None
        i += 1
    return state, depth


class _Source:
    def __init__(self, text):
        self.lines = text.split("\n")
        self.found = {}
        arrays = {}
        table = ()
        state, depth = None, 0
        for number, line in enumerate(self.lines, 1):
            if state is None and depth == 0:
                table = self._index(number, line, table, arrays)
            state, depth = _scan(line, state, depth)

    def _index(self, number, line, table, arrays):
        if match := _ARRAY_HEADER.match(line):
            parts = _key_parts(match[1])
            arrays[parts] = arrays.get(parts, -1) + 1
        elif match := _TABLE_HEADER.match(line):
            parts = _key_parts(match[1])
        elif match := _KEY_LINE.match(line):
            self.found.setdefault(table + _key_parts(match[1]), number)
            return table
        else:
            return table

        # array tables take the index of their latest entry
        path = ()
        for count in range(1, len(parts) + 1):
            path += (parts[count - 1],)
            if parts[:count] in arrays:
                path += (arrays[parts[:count]],)
        self.found.setdefault(path, number)
        return path

    def first(self, *keys):
        return min((number for found, number in self.found.items() if found[:len(keys)] == keys), default=0)

    def line(self, *keys):
        while keys:
            if keys in self.found:
                return self.found[keys]
            keys = keys[:-1]
        return 0

    def text_start(self, *keys):
        number = self.found.get(keys)
        if not number:
            return self.line(*keys)
        value = self.lines[number - 1].split("=", 1)[1].lstrip()

        # TOML drops a newline right after the opening quotes
        if value[:3] in ('"""', "'''") and not value[3:].rstrip("\r"):
            return number + 1
        return number


# ------------------------------------------------------------------------------
# Checks
# ------------------------------------------------------------------------------

class _Table:
    def __init__(self, path, source, data, keys, label):
        self.path   = path
        self.source = source
        self.data   = data
        self.keys   = keys
        self.label  = label

    def line(self, *key):
        return self.source.line(*self.keys, *key)

    def error(self, line, message):
        return DescriptionError(self.path, line, message)

    def known(self, allowed):
        for key in self.data:
            if key not in allowed:
                raise self.error(self.line(key), f"unknown key '{key}' in {self.label}")

    def get(self, key, required=True):
        if key in self.data:
            return self.data[key]
        if required:
            raise self.error(self.line(), f"missing key '{key}' in {self.label}")
        return None

    def text(self, key, required=True):
        value = self.get(key, required)
        if value is None:
            return None
        if not isinstance(value, str) or not value.strip():
            raise self.error(self.line(key), f"{key} in {self.label} must be a non-empty string")
        return value

    def size(self, key, default=None):
        value = self.get(key, required=default is None)
        if value is None:
            return default
        if isinstance(value, bool) or not isinstance(value, (int, float)) \
                or not math.isfinite(value) or value <= 0:
            shown = json.dumps(value, default=str)
            raise self.error(self.line(key), f"{key} = {shown} in {self.label} must be a positive number of um")
        return float(value)

    def table(self, key, label):
        if key not in self.data:
            raise self.error(self.line(), f"missing {label}")
        value = self.data[key]
        if not isinstance(value, dict):
            raise self.error(self.line(key), f"{label} must be a table")
        return _Table(self.path, self.source, value, self.keys + (key,), label)


def _read(path):
    try:
        raw = path.read_bytes()
    except OSError as err:
        raise DescriptionError(path, 0, f"cannot read the file ({err.strerror})") from None
    try:
        return raw.decode("utf-8")
    except UnicodeDecodeError as err:
        raise DescriptionError(path, raw.count(b"\n", 0, err.start) + 1, "text is not UTF-8") from None


def _parse(path, text):
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as err:
        message = str(err)
        where = re.search(r" \(at line (\d+), column (\d+)\)$", message)
        if where:
            line = int(where[1])
            message = f"{message[:where.start()]} (column {where[2]})"
        else:
            line = text.rstrip("\n").count("\n") + 1
            message = message.replace(" (at end of document)", " at end of file")
        raise DescriptionError(path, line, f"TOML syntax error: {message}") from None


def _cell_header(top, allowed):
    cell = top.table("cell", "[cell]")
    cell.known(allowed)
    name = cell.text("name")

    ports = cell.get("ports")
    if not isinstance(ports, list) or not ports \
            or not all(isinstance(port, str) and port.strip() for port in ports):
        raise cell.error(cell.line("ports"), "ports in [cell] must be a non-empty list of net names")
    for number, port in enumerate(ports):
        if port in ports[:number]:
            raise cell.error(cell.line("ports"), f"port '{port}' is listed twice in [cell]")
    return cell, name, list(ports)


def _cell(top):
    cell, name, ports = _cell_header(top, CELL_KEYS)
    ground = cell.text("ground", required=False)
    if ground is not None and ground not in ports:
        raise cell.error(cell.line("ground"), f"ground '{ground}' is not one of the ports in [cell]")
    buses = _track_order(cell, "buses", ports)
    tracks = {key: _track_order(cell, key, ports) for key in ("strips", "gates")}
    tracks["columns"] = cell.text("columns", required=False) or "own"
    if tracks["columns"] not in COLUMNS:
        raise cell.error(cell.line("columns"), f"columns in [cell] must be one of {', '.join(COLUMNS)}")
    return name, ports, ground or "", buses, tracks


def _track_order(cell, key, ports):
    """Track or bus order, where a net named again is a shield."""
    value = cell.get(key, required=False)
    if value is None:
        return []
    if not isinstance(value, list) or not value or not all(isinstance(item, str) for item in value):
        raise cell.error(cell.line(key), f"{key} in [cell] must be a non-empty list of ports")
    for number, item in enumerate(value):
        if item not in ports:
            raise cell.error(cell.line(key), f"{key} in [cell] names '{item}', which is not a port")
        if number and value[number - 1] == item:
            raise cell.error(cell.line(key), f"{key} in [cell] names '{item}' on two neighbouring tracks")
    return list(value)


def _unit(top):
    unit = top.table("unit", "[unit]")
    unit.known(UNIT_KEYS)
    device = unit.text("device", required=False) or UNIT_DEVICE
    if device != UNIT_DEVICE and device not in MOS_DEVICES:
        known = ", ".join((UNIT_DEVICE,) + MOS_DEVICES)
        raise unit.error(unit.line("device"), f"device '{device}' in [unit] is not one of {known}")
    return device, unit.size("w"), unit.size("l")


def _flag(entry, key, label):
    value = entry.get(key, required=False)
    if value is None:
        return False
    if not isinstance(value, bool):
        raise entry.error(entry.line(key), f"{key} in {label} must be true or false")
    return value


def _mos_devices(top, ports, unit_w, unit_l):
    tables = top.table("device", "[device]")
    devices = {}
    for name in tables.data:
        label = f"[device.{name}]"
        entry = tables.table(name, label)
        entry.known(MOS_KEYS)

        nets = {key: entry.text(key) for key in ("d", "g", "s", "b")}
        for key, net in nets.items():
            if net not in ports:
                raise entry.error(entry.line(key),
                                  f"{key} net '{net}' of device {name} is not one of the ports in [cell]")

        # LVS drops a dummy only when every terminal is on one net
        dummy = _flag(entry, "dummy", label)
        if dummy and len(set(nets.values())) != 1:
            raise entry.error(entry.line("dummy"), f"dummy {name} must tie d, g, s and b to one net")
        devices[name] = MosDevice(name, nets["d"], nets["g"], nets["s"], nets["b"], dummy, unit_w, unit_l)
    return devices


def _devices(top, ports, unit_w, unit_l):
    if "device" not in top.data:
        return {}
    tables = top.table("device", "[device]")
    devices = {}
    for name in tables.data:
        entry = tables.table(name, f"[device.{name}]")
        entry.known(DEVICE_KEYS)

        nets = {key: entry.text(key) for key in ("top", "bottom")}
        for key, net in nets.items():
            if net not in ports:
                raise entry.error(entry.line(key),
                                  f"{key} net '{net}' of device {name} is not one of the ports in [cell]")

        dummy = _flag(entry, "dummy", f"[device.{name}]")

        devices[name] = Device(name, nets["top"], nets["bottom"], dummy,
                               entry.size("w", unit_w), entry.size("l", unit_l))
    return devices


def _legend(grid, devices):
    legend = grid.table("legend", f"legend of {grid.label}")
    for letter, name in legend.data.items():
        if len(letter) != 1 or letter not in LETTERS:
            raise grid.error(legend.line(letter),
                             f"legend key '{letter}' of {grid.label} is not a single letter A-Z or a-z")
        if not isinstance(name, str):
            raise grid.error(legend.line(letter), f"legend letter '{letter}' of {grid.label} must name a device")
        if name not in devices:
            raise grid.error(legend.line(letter),
                             f"legend letter '{letter}' of {grid.label} names device '{name}', "
                             f"which has no [device.{name}] table")
    return legend


def _rows(grid, legend):
    text = grid.get("rows")
    if not isinstance(text, str):
        raise grid.error(grid.line("rows"), f"rows of {grid.label} must be a multi-line string")
    start = grid.source.text_start(*grid.keys, "rows")

    rows = []
    for offset, raw in enumerate(text.split("\n")):
        row = "".join(raw.split())
        if not row:
            continue
        line = start + offset
        for letter in row:
            if letter not in LETTERS:
                raise grid.error(line, f"'{letter}' in row {len(rows)} of {grid.label} is not a letter A-Z or a-z")
        if rows and len(row) != len(rows[0]):
            raise grid.error(line, f"ragged rows: row {len(rows)} of {grid.label} has {len(row)} sites "
                                   f"but row 0 has {len(rows[0])}")
        for letter in row:
            if letter not in legend.data:
                raise grid.error(line, f"letter '{letter}' in row {len(rows)} of {grid.label} has no legend entry")
        rows.append(list(row))

    if not rows:
        raise grid.error(grid.line("rows"), f"{grid.label} is empty")
    used = {letter for row in rows for letter in row}
    for letter in legend.data:
        if letter not in used:
            raise grid.error(legend.line(letter), f"legend letter '{letter}' of {grid.label} is not used in the grid")
    return rows


def _grids(top, devices):
    entries = top.get("grid", required=False)
    if entries is None:
        raise top.error(0, "the description has no [[grid]] table")
    if not isinstance(entries, list):
        raise top.error(top.line("grid"), "grids must be written as [[grid]] tables")

    grids = []
    for index, data in enumerate(entries):
        if not isinstance(data, dict):
            raise top.error(top.line("grid"), "grids must be written as [[grid]] tables")
        grid = _Table(top.path, top.source, data, ("grid", index), f"[[grid]] {index + 1}")
        name = grid.text("name")
        if any(other.name == name for other in grids):
            raise grid.error(grid.line("name"), f"grid name '{name}' is used twice")
        grid.label = f"grid '{name}'"
        grid.known(GRID_KEYS)

        legend = _legend(grid, devices)
        rows = _rows(grid, legend)
        grids.append(Grid(name, rows, dict(legend.data), grid.line()))
    return grids


def _names(entry, key, allowed, what, default):
    value = entry.get(key, required=False)
    if value is None:
        return list(default)
    if not isinstance(value, list) or not all(isinstance(item, str) for item in value):
        raise entry.error(entry.line(key), f"{key} in {entry.label} must be a list of {what}")
    for number, item in enumerate(value):
        if item not in allowed:
            raise entry.error(entry.line(key), f"{key} in {entry.label} names '{item}', which is not a {what[:-1]}")
        if item in value[:number]:
            raise entry.error(entry.line(key), f"{key} in {entry.label} names '{item}' twice")
    return list(value)


def _ring_tables(top, allowed):
    """Each [[ring]] table of a description, its keys checked."""
    entries = top.get("ring", required=False)
    if entries is None:
        return []
    if not isinstance(entries, list) or not all(isinstance(data, dict) for data in entries):
        raise top.error(top.line("ring"), "rings must be written as [[ring]] tables")
    tables = []
    for index, data in enumerate(entries):
        entry = _Table(top.path, top.source, data, ("ring", index), f"[[ring]] {index + 1}")
        entry.known(allowed)
        tables.append(entry)
    return tables


def _rings(top, ports, unit_device, grids):
    rings = []
    grid_names = [grid.name for grid in grids]
    for entry in _ring_tables(top, RING_KEYS):
        data = entry.data

        kind = entry.text("kind")
        if kind not in RING_KINDS:
            raise entry.error(entry.line("kind"), f"kind '{kind}' of {entry.label} is not one of {', '.join(RING_KINDS)}")
        wanted = {"nwell": "sg13_hv_nmos", "ntap": "sg13_hv_pmos"}.get(kind)
        if wanted and unit_device != wanted:
            raise entry.error(entry.line("kind"), f"an {kind} ring guards {wanted} devices, not {unit_device}")
        if kind != "psub" and any(ring.kind == kind for ring in rings):
            raise entry.error(entry.line("kind"), f"a second {kind} ring in one cell")

        nets = {}
        for key in ("supply", "well"):
            if key == "well" and kind != "nwell":
                if "well" in data:
                    raise entry.error(entry.line("well"), f"well names the isolated p-well tap of an nwell ring, "
                                                          f"not of a {kind} ring")
                nets[key] = ""
                continue
            nets[key] = entry.text(key)
            if nets[key] not in ports:
                raise entry.error(entry.line(key), f"{key} net '{nets[key]}' of {entry.label} is not one of the ports in [cell]")

        encloses = _names(entry, "encloses", grid_names, "grid names", grid_names)
        if not encloses:
            raise entry.error(entry.line("encloses"), f"{entry.label} encloses no grid")
        sides = _names(entry, "sides", SIDES, "sides", SIDES)
        rings.append(Ring(kind, nets["supply"], nets["well"], encloses, sides, entry.line()))

    # an inner ring must come before the rings around it
    order = [ring.kind for ring in rings]
    if "psub" in order and any(kind != "psub" for kind in order[order.index("psub"):]):
        raise top.error(rings[order.index("psub")].line, "a psub ring must come after the well rings it encloses")
    return rings


# ------------------------------------------------------------------------------
# Blocks
# ------------------------------------------------------------------------------

def _nets(cell, ports):
    nets = cell.get("nets", required=False)
    if nets is None:
        return []
    if not isinstance(nets, list) or not all(isinstance(net, str) and net.strip() for net in nets):
        raise cell.error(cell.line("nets"), "nets in [cell] must be a list of net names")
    for number, net in enumerate(nets):
        if net in ports:
            raise cell.error(cell.line("nets"), f"net '{net}' in nets of [cell] is a port")
        if net in nets[:number]:
            raise cell.error(cell.line("nets"), f"net '{net}' is listed twice in nets of [cell]")
    return list(nets)


def _primitive(entry, name):
    device = entry.text("device")
    if device not in PRIMITIVES:
        raise entry.error(entry.line("device"),
                          f"device '{device}' of instance {name} is not one of {', '.join(PRIMITIVES)}")
    w, l = entry.size("w"), entry.size("l")
    if device not in MOS_DEVICES:
        if "ng" in entry.data:
            raise entry.error(entry.line("ng"), f"unknown key 'ng' in instance {name}, a {device} takes w and l")
        return device, w, l, 0, CAP_PINS

    ng = entry.get("ng")
    if isinstance(ng, bool) or not isinstance(ng, int) or ng < 1:
        shown = json.dumps(ng, default=str)
        raise entry.error(entry.line("ng"),
                          f"ng = {shown} in instance {name} must be a whole number of fingers, at least 1")

    for key, check, size in (("l", mos.check_length, l), ("w", mos.check_width, w / ng)):
        try:
            check(device, round(size * 1000))
        except mos.RowError as error:
            raise entry.error(entry.line(key), f"instance {name} ({w:g} / {l:g} um in {ng} fingers): "
                                               f"{error}") from None
    return device, w, l, ng, MOS_PINS


def _child(entry, name, folder, loaded, stack):
    cell = entry.text("cell")
    for key in ("w", "l", "ng"):
        if key in entry.data:
            raise entry.error(entry.line(key), f"instance {name} of cell {cell} takes no parameter {key}")

    path = folder / f"{cell}.toml"
    if Path(cell).name != cell or cell in (".", "..") or not path.is_file():
        raise entry.error(entry.line("cell"), f"cell '{cell}' of instance {name} has no description "
                                              f"{cell}.toml in {folder}")
    resolved = path.resolve()
    if resolved in stack:
        chain = [item.stem for item in stack[stack.index(resolved):]] + [cell]
        raise entry.error(entry.line("cell"), f"instance {name} closes a cycle of cells: {', '.join(chain)}")
    if resolved not in loaded:
        loaded[resolved] = _load(path, loaded, stack)

    # the netlist calls every subcircuit by its file name
    child = loaded[resolved]
    if child.name != cell:
        raise entry.error(entry.line("cell"), f"cell '{cell}' of instance {name} is named '{child.name}' "
                                              f"in the [cell] of {path}")
    return child


def _pins(entry, name, pins, nets):
    value = entry.get("pins")
    if not isinstance(value, dict):
        raise entry.error(entry.line("pins"), f"pins of instance {name} must be a table of pin = net")
    table = _Table(entry.path, entry.source, value, entry.keys + ("pins",), f"pins of instance {name}")
    for pin in value:
        if pin not in pins:
            raise table.error(table.line(pin), f"instance {name} has no pin '{pin}', "
                                               f"its pins are {', '.join(pins)}")
        net = table.text(pin)
        if net not in nets:
            raise table.error(table.line(pin), f"net '{net}' on pin {pin} of instance {name} "
                                               f"is neither a port nor one of the nets in [cell]")
    for pin in pins:
        if pin not in value:
            raise table.error(table.line(), f"pin {pin} of instance {name} is not mapped")
    return {pin: value[pin] for pin in pins}


def _instances(top, name, nets, loaded, stack):
    entries = top.get("instance")
    if not isinstance(entries, list) or not entries or not all(isinstance(data, dict) for data in entries):
        raise top.error(top.line("instance"), "instances must be written as [[instance]] tables")

    instances = []
    folder = Path(top.path).parent
    for index, data in enumerate(entries):
        entry = _Table(top.path, top.source, data, ("instance", index), f"[[instance]] {index + 1}")
        label = entry.text("name")
        if any(other.name == label for other in instances):
            raise entry.error(entry.line("name"), f"instance name '{label}' is used twice")
        entry.label = f"instance {label}"
        entry.known(INSTANCE_KEYS)

        if ("device" in data) == ("cell" in data):
            line = entry.line("cell") if "cell" in data else entry.line()
            raise entry.error(line, f"instance {label} must name exactly one of device and cell")
        if "device" in data:
            device, w, l, ng, pins = _primitive(entry, label)
            child = None
        else:
            child = _child(entry, label, folder, loaded, stack)
            used = [child] + (child.cells() if child.is_block else [])
            if any(cell.name == name for cell in used):
                raise entry.error(entry.line("cell"), f"instance {label} brings in a cell named '{name}', "
                                                      f"the name of this block")
            device, w, l, ng, pins = "", 0.0, 0.0, 0, child.ports
        mapped = _pins(entry, label, pins, nets)
        at, orient = _placement(entry, label)
        instances.append(Instance(label, device, child, w, l, ng, mapped, entry.line(), at, orient))

    placed = [instance.at is not None for instance in instances]
    if any(placed) and not all(placed):
        missing = instances[placed.index(False)]
        raise top.error(missing.line, f"instance {missing.name} has no position, and every instance of a "
                                      f"placed block needs one")
    return instances


def _number(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _on_grid(value, grid):
    return abs(value / grid - round(value / grid)) < 1e-6


def _placement(entry, name):
    at = entry.get("at", required=False)
    orient = entry.get("orient", required=False)
    if at is None:
        if orient is not None:
            raise entry.error(entry.line("orient"), f"instance {name} has an orientation but no position")
        return None, "R0"
    if not isinstance(at, list) or len(at) != 2 or not all(_number(value) for value in at):
        raise entry.error(entry.line("at"), f"at of instance {name} must be [x, y] in um")
    if not all(_on_grid(value, PLACEMENT_GRID) for value in at):
        raise entry.error(entry.line("at"), f"at of instance {name} is off the {PLACEMENT_GRID} um placement grid")
    orient = "R0" if orient is None else orient
    if orient not in ORIENTATIONS:
        raise entry.error(entry.line("orient"), f"orient '{orient}' of instance {name} is not one of "
                                                f"{', '.join(ORIENTATIONS)}")
    return (float(at[0]), float(at[1])), orient


# ------------------------------------------------------------------------------
# Routes and block rings
# ------------------------------------------------------------------------------

def _pin_ref(value):
    """(instance, pin) of an 'INST.PIN' text, or None when it is not one."""
    if not isinstance(value, str) or value.count(".") != 1:
        return None
    name, pin = value.split(".")
    return (name, pin) if name and pin else None


def _point(entry, value, what):
    if isinstance(value, str):
        if _pin_ref(value) is None:
            raise entry.error(entry.line("path"), f"{what} '{value}' of {entry.label} is not INSTANCE.PIN")
        return value
    if not isinstance(value, list) or len(value) != 2:
        raise entry.error(entry.line("path"), f"{what} of {entry.label} must be INSTANCE.PIN or [x, y]")
    point = []
    for coordinate in value:
        if isinstance(coordinate, str):
            if _pin_ref(coordinate) is None:
                raise entry.error(entry.line("path"), f"{what} of {entry.label} names '{coordinate}', "
                                                      f"which is not INSTANCE.PIN")
            point.append(coordinate)
        elif _number(coordinate):
            if not _on_grid(coordinate, DRAWING_GRID):
                raise entry.error(entry.line("path"), f"{coordinate:g} um in {what} of {entry.label} is off "
                                                      f"the {DRAWING_GRID} um drawing grid")
            point.append(float(coordinate))
        else:
            raise entry.error(entry.line("path"), f"{what} of {entry.label} must hold numbers of um "
                                                  f"or INSTANCE.PIN")
    return point


def _route_entries(top):
    """(table keys, label, data) of every route: [[route]] tables, then the groups of [routes]."""
    found = []
    entries = top.get("route", required=False)
    if entries is not None:
        if not isinstance(entries, list) or not all(isinstance(data, dict) for data in entries):
            raise top.error(top.line("route"), "routes must be written as [[route]] tables")
        found += [(("route", index), f"[[route]] {index + 1}", data) for index, data in enumerate(entries)]

    groups = top.get("routes", required=False)
    if groups is not None:
        if not isinstance(groups, dict):
            raise top.error(top.line("routes"), "[routes] must be a table of route lists")
        for group, entries in groups.items():
            if not isinstance(entries, list) or not all(isinstance(data, dict) for data in entries):
                raise top.error(top.line("routes", group), f"routes.{group} must be a list of route tables")
            found += [(("routes", group), f"route {index + 1} of routes.{group}", data)
                      for index, data in enumerate(entries)]
    return found


def _block_net(entry, key, nets):
    net = entry.text(key)
    if net not in nets:
        raise entry.error(entry.line(key), f"{key} '{net}' of {entry.label} is neither a port nor one of "
                                           f"the nets in [cell]")
    return net


def _routes(top, nets):
    routes = []
    for keys, label, data in _route_entries(top):
        entry = _Table(top.path, top.source, data, keys, label)
        entry.known(ROUTE_KEYS)
        net = _block_net(entry, "net", nets)
        layer = entry.text("layer")
        if layer not in ROUTE_LAYERS:
            raise entry.error(entry.line("layer"), f"layer '{layer}' of {entry.label} is not one of "
                                                   f"{', '.join(ROUTE_LAYERS)}")
        width = entry.size("width")

        path = entry.get("path")
        if not isinstance(path, list) or len(path) < 2:
            raise entry.error(entry.line("path"), f"path of {entry.label} must list at least two points")
        points = [_point(entry, value, f"point {number + 1}") for number, value in enumerate(path)]

        taps = []
        listed = entry.get("taps", required=False)
        if listed is not None and not isinstance(listed, list):
            raise entry.error(entry.line("taps"), f"taps of {entry.label} must be a list of INSTANCE.PIN")
        for value in listed or []:
            if isinstance(value, dict):
                table = _Table(entry.path, entry.source, value, entry.keys + ("taps",), f"a tap of {entry.label}")
                table.known(TAP_KEYS)
                pin, layer_name = table.text("pin"), table.text("layer", required=False) or ""
                tap_width = table.size("width", 0.0) if "width" in value else 0.0
                if tap_width and not _on_grid(tap_width, 2 * DRAWING_GRID):
                    raise entry.error(entry.line("taps"), f"tap width {tap_width:g} um of {entry.label} is not "
                                                          f"a whole number of {2 * DRAWING_GRID:g} um")
                if layer_name and layer_name not in ROUTE_LAYERS:
                    raise entry.error(entry.line("taps"), f"tap layer '{layer_name}' of {entry.label} is not "
                                                          f"one of {', '.join(ROUTE_LAYERS)}")
            else:
                pin, layer_name, tap_width = value, "", 0.0
            ref = _pin_ref(pin)
            if ref is None:
                raise entry.error(entry.line("taps"), f"tap '{pin}' of {entry.label} is not INSTANCE.PIN")
            taps.append(Tap(ref[0], ref[1], layer_name, tap_width))
        tap_width = entry.size("tap_width", width)
        for key, value in (("width", width), ("tap_width", tap_width)):
            if not _on_grid(value, 2 * DRAWING_GRID):
                raise entry.error(entry.line(key), f"{key} {value:g} um of {entry.label} is not a whole number "
                                                   f"of {2 * DRAWING_GRID:g} um")
        routes.append(Route(net, layer, width, points, taps, entry.line(), tap_width, entry.label))
    return routes


def _block_rings(top, nets, instances):
    rings = []
    names = [instance.name for instance in instances]
    for entry in _ring_tables(top, BLOCK_RING_KEYS):
        kind = entry.text("kind")
        if kind != "psub":
            raise entry.error(entry.line("kind"), f"kind '{kind}' of {entry.label} is not psub, the one ring "
                                                  f"a block draws")
        supply = _block_net(entry, "supply", nets)
        encloses = _names(entry, "encloses", names, "instance names", [])
        if not encloses:
            raise entry.error(entry.line("encloses"), f"{entry.label} encloses no instance")
        box = entry.get("box")
        if not isinstance(box, list) or len(box) != 4 or not all(_number(value) for value in box) \
                or box[0] >= box[2] or box[1] >= box[3]:
            raise entry.error(entry.line("box"), f"box of {entry.label} must be [x1, y1, x2, y2] in um with "
                                                 f"x1 < x2 and y1 < y2")
        rings.append(BlockRing(kind, supply, encloses, tuple(float(value) for value in box), entry.line()))
    return rings


def _block(top, loaded, stack):
    for key, label in GRID_ONLY.items():
        if key in top.data:
            raise top.error(top.source.first(key), f"a block lists instances and cannot also have {label}")
    top.known(BLOCK_KEYS)

    cell, name, ports = _cell_header(top, BLOCK_CELL_KEYS)
    nets = _nets(cell, ports)
    instances = _instances(top, name, ports + nets, loaded, stack)
    used = {net for instance in instances for net in instance.pins.values()}
    for net in nets:
        if net not in used:
            raise cell.error(cell.line("nets"), f"net '{net}' in nets of [cell] is used by no pin")

    routes = _routes(top, ports + nets)
    rings = _block_rings(top, ports + nets, instances)
    placed = any(instance.at is not None for instance in instances)
    if (routes or rings) and not placed:
        line = routes[0].line if routes else rings[0].line
        raise top.error(line, "routes and rings need placed instances")

    # every port is labelled on the first route of its net
    routed = {route.net for route in routes}
    for port in ports:
        if placed and port not in routed:
            raise cell.error(cell.line("ports"), f"port {port} has no route to carry its label")
    return Block(str(top.path), name, ports, nets, instances, routes, rings)


# ------------------------------------------------------------------------------
# Reader
# ------------------------------------------------------------------------------

def _load(path, loaded, stack):
    text = _read(path)
    data = _parse(path, text)
    top = _Table(path, _Source(text), data, (), "the description")
    if "instance" in data:
        return _block(top, loaded, stack + [path.resolve()])

    top.known(TOP_KEYS)
    name, ports, ground, buses, tracks = _cell(top)
    unit_device, unit_w, unit_l = _unit(top)
    if unit_device in MOS_DEVICES:
        devices = _mos_devices(top, ports, unit_w, unit_l) if "device" in top.data else {}
    else:
        devices = _devices(top, ports, unit_w, unit_l)
    grids = _grids(top, devices)
    rings = _rings(top, ports, unit_device, grids)
    return Description(str(path), name, ports, ground, unit_device, unit_w, unit_l, devices, grids, rings, buses,
                       tracks["strips"], tracks["gates"], tracks["columns"])


def load(path):
    """A grid cell as a Description, or a block with its cells as a Block."""
    return _load(Path(path), {}, [])
