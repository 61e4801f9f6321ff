# ==============================================================================
# checks/coupling.py  Summing-node coupling check on extracted MIM arrays
# ==============================================================================

import math
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

from alrune.checks import command_line, load_description
from alrune.pdk import KitError, kit_root
from alrune.spice import scaled

LIMIT      = 0.1
FEMTO      = 1e-15
MICRO      = 1e-6
UNIT_MODEL = "cap_cmim"
CORNER     = "cap_typ"
MODEL_LIB  = ("libs.tech", "ngspice", "models", "cornerCAP.lib")
USAGE      = ("usage: python3 -m alrune.checks.coupling DESCRIPTION.toml EXTRACTED.spice "
              "REFERENCE.toml REFERENCE.spice")

# The limit is lowered by a round-off allowance, so an excess of 0.1 fF on
# paper fails even when the subtraction lands a few ULP below it.
ROUNDING = 1e-9


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Device:
    name:   str
    top:    str
    bottom: str
    w:      float
    l:      float


@dataclass
class Netlist:
    path:      str
    name:      str
    ports:     list
    devices:   list = field(default_factory=list)
    couplings: dict = field(default_factory=dict)

    def coupling(self, first, second):
        return math.fsum(self.couplings.get(_pair(first, second), ()))


@dataclass
class Share:
    net:      str
    bottoms:  list
    units:    int
    coupling: float

    @property
    def per_unit(self):
        return self.coupling / self.units


@dataclass
class Pair:
    summing:  str
    bottom:   str
    units:    int
    coupling: float
    own:      float

    @property
    def excess(self):
        return self.coupling - self.own


@dataclass
class Plate:
    net:    str
    units:  int
    device: float
    wiring: float

    @property
    def total(self):
        return self.device + self.wiring


@dataclass
class Side:
    net:    str
    plates: list = field(default_factory=list)

    @property
    def ratio(self):
        if len(self.plates) < 2 or self.plates[1].total == 0:
            return None
        return self.plates[0].total / self.plates[1].total


@dataclass
class Result:
    name:      str   = ""
    reference: str   = ""
    carea:     float = 0.0
    shares:    dict  = field(default_factory=dict)
    pairs:     list  = field(default_factory=list)
    sides:     list  = field(default_factory=list)
    worst:     Pair  = None
    error:     str   = ""
    problems:  list  = field(default_factory=list)

    @property
    def passed(self):
        return not self.error and not self.problems

    @property
    def exit_code(self):
        if self.error:
            return 2
        return 0 if self.passed else 1


def _pair(first, second):
    return (first, second) if first <= second else (second, first)


def _count_units(count):
    return f"{count} unit" if count == 1 else f"{count} units"


# ------------------------------------------------------------------------------
# Numbers
# ------------------------------------------------------------------------------

def spice_number(text, where):
    value = scaled(text)
    if value is None:
        raise InputError(f"{where}: '{text}' is not a number")
    return value


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

def _statements(path, text):
    statements = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise InputError(f"{path}:{number}: continuation line with nothing to continue")
            statements[-1][1] += " " + line[1:].strip()
            continue
        statements.append([number, line])
    return statements


def _element(netlist, fields, where, names):
    name = fields[0]
    if name.upper() in names:
        raise InputError(f"{where}: element {name} is given twice")
    names.add(name.upper())
    kind = name[0].upper()

    if kind == "X" and len(fields) >= 4 and fields[3].lower() == UNIT_MODEL:
        sizes = {}
        for item in fields[4:]:
            key, equals, value = item.partition("=")
            key = key.lower()
            if not equals or key not in ("w", "l") or key in sizes:
                raise InputError(f"{where}: parameter '{item}' of {name} not understood")
            sizes[key] = spice_number(value, where) / MICRO
        for key in ("w", "l"):
            if key not in sizes:
                raise InputError(f"{where}: {name} has no {key}")
            if sizes[key] <= 0:
                raise InputError(f"{where}: {name} has {key} = {sizes[key]:g} um")
        netlist.devices.append(Device(name, fields[1], fields[2], sizes["w"], sizes["l"]))

    elif kind == "C" and len(fields) == 4:
        value = spice_number(fields[3], where)
        if value < 0:
            raise InputError(f"{where}: negative capacitance on {name}")
        netlist.couplings.setdefault(_pair(fields[1], fields[2]), []).append(value / FEMTO)

    elif kind == "R" and len(fields) == 4:
        spice_number(fields[3], where)

    else:
        raise InputError(f"{where}: line not understood: {' '.join(fields)}")


def read_netlist(path, cell):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"extracted netlist not found: {path}")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read extracted netlist {path}: {error}") from error

    netlist = None
    state = "before"
    names = set()
    for number, line in _statements(path, text):
        where = f"{path}:{number}"
        fields = line.split()
        keyword = fields[0].lower()

        if state == "before":
            if keyword != ".subckt" or len(fields) < 2:
                raise InputError(f"{where}: expected .subckt {cell}, found: {line}")
            if fields[1] != cell:
                raise InputError(f"{where}: subcircuit {fields[1]} found, {cell} expected")
            netlist = Netlist(str(path), fields[1], fields[2:])
            state = "inside"

        elif state == "inside":
            if keyword == ".ends":
                if fields[1:] not in ([], [netlist.name]):
                    raise InputError(f"{where}: .ends does not close {netlist.name}: {line}")
                state = "after"
            elif keyword == ".subckt":
                raise InputError(f"{where}: a second .subckt opens inside {netlist.name}")
            else:
                _element(netlist, fields, where, names)

        elif state == "after" and keyword == ".end" and len(fields) == 1:
            state = "end"
        else:
            raise InputError(f"{where}: line after .ends {netlist.name} not understood: {line}")

    if netlist is None:
        raise InputError(f"{path}: no .subckt line")
    if state == "inside":
        raise InputError(f"{path}: .subckt {netlist.name} has no .ends")
    if not netlist.devices:
        raise InputError(f"{path}: no {UNIT_MODEL} device in {netlist.name}")
    return netlist


# ------------------------------------------------------------------------------
# Kit and descriptions
# ------------------------------------------------------------------------------

def cap_area_density():
    path = kit_root().joinpath(*MODEL_LIB)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read the MIM corner library {path}: {error}") from error

    inside = False
    for number, line in enumerate(lines, 1):
        fields = line.split()
        if not fields:
            continue
        head = fields[0].lower()
        if head == ".lib" and len(fields) == 2 and fields[1].lower() == CORNER:
            inside = True
        elif inside and head == ".endl":
            break
        elif inside and head == ".param":
            found = re.fullmatch(r"\.param\s+cap_carea\s*=\s*(\S+)", line.strip(), re.IGNORECASE)
            if found:
                value = spice_number(found[1], f"{path}:{number}")
                if value <= 0:
                    raise InputError(f"{path}:{number}: cap_carea is not positive")
                return value
    raise InputError(f"{path}: no cap_carea in section {CORNER}")


def _nets(description):
    ground = description.ground
    devices = description.devices.values()
    summing = list(dict.fromkeys(device.top for device in devices if device.top != ground))
    bottoms = list(dict.fromkeys(device.bottom for device in devices if device.bottom != ground))
    if not summing or not bottoms:
        raise InputError(f"{description.path}: no device between a summing net and a bottom-plate net")

    units = {}
    for grid in description.grids:
        for site in description.sites(grid):
            key = (site.device.top, site.device.bottom)
            units[key] = units.get(key, 0) + 1
    return summing, bottoms, units


def _device_problems(netlist, units):
    found = {}
    for device in netlist.devices:
        key = (device.top, device.bottom)
        found[key] = found.get(key, 0) + 1

    problems = []
    for top, bottom in sorted(set(found) | set(units)):
        placed, extracted = units.get((top, bottom), 0), found.get((top, bottom), 0)
        if placed != extracted:
            problems.append(f"{netlist.name} has {extracted} {UNIT_MODEL} from {top} to {bottom}, "
                            f"the description places {placed}")
    return problems


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def _shares(netlist, summing, bottoms, units):
    shares = {}
    for net in summing:
        own = [bottom for bottom in bottoms if units.get((net, bottom))]
        count = sum(units[(net, bottom)] for bottom in own)
        if not count:
            continue
        coupling = math.fsum(netlist.coupling(net, bottom) for bottom in own)
        if coupling <= 0:
            raise InputError(f"{netlist.path}: no coupling from {net} to {', '.join(own)}, "
                             f"so the own share cannot be taken")
        shares[net] = Share(net, own, count, coupling)
    return shares


def _sides(description, netlist, summing, units, carea):
    sides = []
    for net in summing:
        side = Side(net)
        plates = dict.fromkeys(device.bottom for device in description.devices.values()
                               if device.top == net and device.bottom != description.ground)
        for bottom in plates:
            area = math.fsum(device.w * device.l for device in netlist.devices
                             if device.top == net and device.bottom == bottom)
            side.plates.append(Plate(bottom, units.get((net, bottom), 0),
                                     area * carea / FEMTO, netlist.coupling(net, bottom)))
        sides.append(side)
    return sides


def measure(description, extracted, reference_description, reference_extracted):
    result = Result()
    try:
        description = load_description(description, InputError)
        reference = load_description(reference_description, InputError)
        result.name, result.reference = description.name, reference.name
        summing, bottoms, units = _nets(description)
        reference_summing, reference_bottoms, reference_units = _nets(reference)

        netlist = read_netlist(extracted, description.name)
        reference_netlist = read_netlist(reference_extracted, reference.name)
        carea = cap_area_density()
        result.carea = carea / FEMTO

        shares = _shares(reference_netlist, reference_summing, reference_bottoms, reference_units)
        for net in summing:
            if net not in shares:
                raise InputError(f"reference {reference.name} places no unit on {net}")
    except InputError as error:
        result.error = str(error)
        return result
    except KitError as error:
        result.error = f"kit error: {error}"
        return result

    result.shares = {net: shares[net] for net in summing}
    result.problems += _device_problems(reference_netlist, reference_units)
    result.problems += _device_problems(netlist, units)

    # Every summing to bottom pair, in description order
    for net in summing:
        for bottom in bottoms:
            count = units.get((net, bottom), 0)
            own = count * shares[net].per_unit
            result.pairs.append(Pair(net, bottom, count, netlist.coupling(net, bottom), own))

    result.sides = _sides(description, netlist, summing, units, carea)

    # Ties go to the first pair in description order, never to netlist order
    result.worst = max(result.pairs, key=lambda pair: pair.excess)
    over = [pair for pair in result.pairs if pair.excess > LIMIT - ROUNDING]
    if over:
        result.problems.insert(0, f"{len(over)} of {len(result.pairs)} pairs at or over {LIMIT:g} fF")
    return result


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _verdict(result):
    worst = result.worst
    return (f"worst pair {worst.summing} {worst.bottom} excess {worst.excess:.4f} fF, "
            f"limit {LIMIT:g} fF")


def report(result):
    if result.error:
        return f"coupling: FAIL cannot read input, {result.error}"

    lines = [f"coupling {result.name} against reference {result.reference}, "
             f"cap_carea {result.carea:g} fF/um2", ""]

    # Own share per unit
    lines.append("summing  share fF/unit  in reference")
    for share in result.shares.values():
        lines.append(f"{share.net:<8} {share.per_unit:13.4f}  "
                     f"{share.coupling:.4f} fF to {', '.join(share.bottoms)} over {_count_units(share.units)}")
    lines.append("")

    # Pairs
    lines.append("summing  bottom  units  coupling fF  own share fF  excess fF")
    for pair in result.pairs:
        flag = "  over" if pair.excess > LIMIT - ROUNDING else ""
        lines.append(f"{pair.summing:<8} {pair.bottom:<7} {pair.units:5d}  {pair.coupling:11.4f}  "
                     f"{pair.own:12.4f}  {pair.excess:9.4f}{flag}")
    lines.append("")

    # Sides
    # The model's sidewall term (CJSW) is left out here. It adds the same to
    # every unit, so the ratio does not move.
    lines.append("side     plate   units    area fF  wiring fF   total fF")
    for side in result.sides:
        for plate in side.plates:
            lines.append(f"{side.net:<8} {plate.net:<7} {plate.units:5d}  {plate.device:9.4f}  "
                         f"{plate.wiring:9.4f}  {plate.total:9.4f}")
        if side.ratio is not None:
            first, second = side.plates[0].net, side.plates[1].net
            lines.append(f"{side.net:<8} ratio {first}/{second} {side.ratio:.6f}")
    lines.append("")

    if result.passed:
        lines.append(f"coupling: PASS {_verdict(result)}")
    else:
        lines.append(f"coupling: FAIL {_verdict(result)}; " + "; ".join(result.problems))
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    return command_line("coupling", 4,
                        (USAGE, "cannot read input, expected two descriptions and two extracted netlists"), 2,
                        measure, report, lambda result: result.exit_code, argv)


if __name__ == "__main__":
    sys.exit(main())
