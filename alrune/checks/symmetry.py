# ==============================================================================
# checks/symmetry.py  Pair symmetry check on extracted block netlists
# ==============================================================================

import math
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from alrune.checks import command_line
from alrune.compiler import merged

SWING_SHARE = 0.1
SWING_FLOOR = 0.1
QUIET_SHARE = 0.02
FEMTO       = 1e-15
TABLE_KEYS  = ("pairs", "quiet")
USAGE       = "usage: python3 -m alrune.checks.symmetry DESCRIPTION.toml EXTRACTED.spice"

# Every limit is raised by a round-off allowance, so a difference exactly at
# the limit on paper passes whichever net of the pair carries more.
ROUNDING = 1e-9


class InputError(Exception):
    pass


# ------------------------------------------------------------------------------
# Results
# ------------------------------------------------------------------------------

@dataclass
class Symmetry:
    path:  str
    name:  str
    pairs: list
    quiet: list

    @property
    def names(self):
        return [net for pair in self.pairs for net in pair] + self.quiet


@dataclass
class Netlist:
    path:      str
    cell:      str
    spellings: dict = field(default_factory=dict)
    couplings: dict = field(default_factory=dict)

    def add(self, net):
        self.spellings.setdefault(net.lower(), net)

    def coupling(self, first, second):
        return math.fsum(self.couplings.get(_pair(first.lower(), second.lower()), ()))


@dataclass
class Row:
    label:  str
    first:  float
    second: float
    limit:  float

    @property
    def difference(self):
        return abs(self.first - self.second)

    @property
    def excess(self):
        return self.difference - self.limit

    @property
    def passed(self):
        return self.difference <= self.limit + ROUNDING


@dataclass
class Group:
    positive: str
    negative: str
    rows:     list = field(default_factory=list)


@dataclass
class Result:
    name:     str  = ""
    netlist:  str  = ""
    quiet:    int  = 0
    swinging: list = field(default_factory=list)
    groups:   list = field(default_factory=list)
    error:    str  = ""

    @property
    def rows(self):
        return [(group, row) for group in self.groups for row in group.rows]

    @property
    def failures(self):
        return [(group, row) for group, row in self.rows if not row.passed]

    @property
    def passed(self):
        return not self.error and bool(self.rows) and not self.failures

    @property
    def exit_code(self):
        if self.error:
            return 2
        return 0 if self.passed else 1


def _pair(first, second):
    return (first, second) if first <= second else (second, first)


def netlist_name(name):
    """Magic's flat name of a description net, so AMP.FP is xamp_fp."""
    instance, dot, net = name.partition(".")
    return f"x{instance}_{net}".lower() if dot else name.lower()


# ------------------------------------------------------------------------------
# Description
# ------------------------------------------------------------------------------

def _strings(value, where, empty=False):
    if not isinstance(value, list) or not all(isinstance(item, str) and item.strip() for item in value):
        raise InputError(f"{where} must be a list of net names")
    if not value and not empty:
        raise InputError(f"{where} is empty")
    return value


def _check_name(name, where, nets, instances):
    instance, dot, net = name.partition(".")
    if any(character.isspace() for character in name):
        raise InputError(f"{where}: '{name}' holds white space")
    if not dot:
        if name not in nets:
            raise InputError(f"{where}: {name} is neither a port nor a net of [cell]")
        return
    if not net or "." in net:
        raise InputError(f"{where}: '{name}' must be NET or INSTANCE.NET")
    if instance not in instances:
        raise InputError(f"{where}: {name} names no instance {instance}")


def read_description(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"description not found: {path}")
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise InputError(f"cannot read description {path}: {error}") from error

    # Cell and instance names
    cell = data.get("cell")
    if not isinstance(cell, dict) or not isinstance(cell.get("name"), str) or not cell["name"]:
        raise InputError(f"{path}: [cell] has no name")
    nets = _strings(cell.get("ports"), f"{path}: ports of [cell]") \
        + _strings(cell.get("nets", []), f"{path}: nets of [cell]", empty=True)
    entries = data.get("instance", [])
    if not isinstance(entries, list) or not all(isinstance(entry, dict) for entry in entries):
        raise InputError(f"{path}: [[instance]] must be tables")
    instances = {entry.get("name") for entry in entries}

    # Pairs and quiet nets
    table = data.get("symmetry")
    if not isinstance(table, dict):
        raise InputError(f"{path}: no [symmetry] table")
    unknown = sorted(set(table) - set(TABLE_KEYS))
    if unknown:
        raise InputError(f"{path}: unknown key {', '.join(unknown)} in [symmetry]")
    missing = [key for key in TABLE_KEYS if key not in table]
    if missing:
        raise InputError(f"{path}: [symmetry] has no {', '.join(missing)}")

    where = f"{path}: pairs of [symmetry]"
    pairs = table["pairs"]
    if not isinstance(pairs, list) or not pairs:
        raise InputError(f"{where} must be a list of at least one pair")
    for pair in pairs:
        _strings(pair, where, empty=True)
        if len(pair) != 2:
            raise InputError(f"{where}: {pair} must hold exactly two nets")
    quiet = _strings(table["quiet"], f"{path}: quiet of [symmetry]")

    # Every net once, as Magic spells it
    seen = {}
    for group, name in [("pairs", net) for pair in pairs for net in pair] + [("quiet", net) for net in quiet]:
        _check_name(name, f"{path}: {group} of [symmetry]", nets, instances)
        key = netlist_name(name)
        if key in seen:
            other_group, other = seen[key]
            if name != other:
                raise InputError(f"{path}: {other} and {name} in [symmetry] are one net, {key}")
            reason = "is named twice" if group == other_group else "is both quiet and paired"
            raise InputError(f"{path}: {name} {reason} in [symmetry]")
        seen[key] = (group, name)

    return Symmetry(str(path), cell["name"], [tuple(pair) for pair in pairs], list(quiet))


# ------------------------------------------------------------------------------
# Extracted netlist
# ------------------------------------------------------------------------------

def _fields(written):
    return " ".join([written[0], *(line[1:].strip() for line in written[1:])]).split()


def _nodes(fields):
    """Nodes of a C, R or subcircuit line, whose model name stands before its parameters."""
    if fields[0][0].upper() in "CR":
        return fields[1:3]
    count = next((index for index, item in enumerate(fields) if "=" in item), len(fields))
    return fields[1:count - 1]


def read_netlist(path):
    # The structure, continuation lines and numbers are checked by the merger's reader.
    try:
        parsed = merged.read(path)
    except merged.MergeError as error:
        raise InputError(str(error)) from error

    netlist = Netlist(str(path), parsed.cell)
    for entry in parsed.entries:
        if isinstance(entry, merged.Finger):
            for node in entry.nodes:
                netlist.add(node)
            continue
        fields = _fields(entry)
        if not fields or fields[0].startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            for port in fields[2:]:
                netlist.add(port)
            continue
        if keyword.startswith("."):
            continue

        for node in _nodes(fields):
            netlist.add(node)
        if fields[0][0].upper() != "C":
            continue
        if len(fields) != 4:
            raise InputError(f"{path}: capacitor {fields[0]} carries more than a value: {' '.join(fields)}")
        try:
            value = merged.number(fields[3], f"{path}: {fields[0]}")
        except merged.MergeError as error:
            raise InputError(str(error)) from error
        if value < 0:
            raise InputError(f"{path}: negative capacitance on {fields[0]}")
        first, second = fields[1].lower(), fields[2].lower()
        if first != second:
            netlist.couplings.setdefault(_pair(first, second), []).append(value / FEMTO)

    if not netlist.couplings:
        raise InputError(f"{path}: no coupling capacitor in {netlist.cell}, so nothing can be compared")
    return netlist


# ------------------------------------------------------------------------------
# Measurement
# ------------------------------------------------------------------------------

def _swing_row(label, first, second):
    return Row(label, first, second, max(SWING_SHARE * max(first, second), SWING_FLOOR))


def compare(symmetry, netlist):
    """One group of rows per pair, each pair against each later pair once."""
    paired = {netlist_name(net) for pair in symmetry.pairs for net in pair}
    quiet = {netlist_name(net) for net in symmetry.quiet}
    swinging = [netlist.spellings[key] for key in sorted(netlist.spellings) if key not in paired | quiet]

    groups = []
    for index, (positive, negative) in enumerate(symmetry.pairs):
        group = Group(positive, negative)
        first, second = netlist_name(positive), netlist_name(negative)

        for net in swinging:
            group.rows.append(_swing_row(net, netlist.coupling(net, first), netlist.coupling(net, second)))

        # Straight, then crosswise
        for other_positive, other_negative in symmetry.pairs[index + 1:]:
            other_first, other_second = netlist_name(other_positive), netlist_name(other_negative)
            group.rows.append(_swing_row(f"{other_positive} | {other_negative}",
                                         netlist.coupling(first, other_first),
                                         netlist.coupling(second, other_second)))
            group.rows.append(_swing_row(f"{other_negative} | {other_positive}",
                                         netlist.coupling(first, other_second),
                                         netlist.coupling(second, other_first)))

        # An end dummy loads one device of a correct row more, so only totals are held equal.
        total_first = math.fsum(netlist.coupling(first, netlist_name(net)) for net in symmetry.quiet)
        total_second = math.fsum(netlist.coupling(second, netlist_name(net)) for net in symmetry.quiet)
        group.rows.append(Row("quiet total", total_first, total_second,
                              QUIET_SHARE * max(total_first, total_second)))
        groups.append(group)
    return swinging, groups


def measure(description, extracted):
    result = Result()
    try:
        symmetry = read_description(description)
        result.name, result.quiet = symmetry.name, len(symmetry.quiet)
        netlist = read_netlist(extracted)
        result.netlist = netlist.path
        if netlist.cell.lower() != symmetry.name.lower():
            raise InputError(f"{netlist.path}: subcircuit {netlist.cell} found, {symmetry.name} expected")
        absent = [f"{net} ({netlist_name(net)})" for net in symmetry.names
                  if netlist_name(net) not in netlist.spellings]
        if absent:
            raise InputError(f"{netlist.path}: no net {', '.join(absent)} in {netlist.cell}")
    except InputError as error:
        result.error = str(error)
        return result

    result.swinging, result.groups = compare(symmetry, netlist)
    return result


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def _describe(group, row):
    return (f"{group.positive} {group.negative} {row.label} {row.first:.4f} fF against "
            f"{row.second:.4f} fF, limit {row.limit:.4f} fF")


def report(result):
    if result.error:
        return f"symmetry: FAIL cannot read input, {result.error}"

    lines = [f"symmetry of {result.name} in {result.netlist}, {len(result.groups)} pairs, "
             f"{result.quiet} quiet nets, {len(result.swinging)} swinging nets", ""]

    label = max([len(row.label) for _, row in result.rows] + [len("quiet total")])
    width = max([len(name) + 3 for group in result.groups for name in (group.positive, group.negative)] + [9])
    for group in result.groups:
        lines.append(f"{group.positive} {group.negative}")
        lines.append(f"  {'net':<{label}}  {group.positive + ' fF':>{width}}  {group.negative + ' fF':>{width}}"
                     f"  {'limit fF':>{width}}  verdict")
        for row in group.rows:
            verdict = "pass" if row.passed else "FAIL"
            lines.append(f"  {row.label:<{label}}  {row.first:{width}.4f}  {row.second:{width}.4f}"
                         f"  {row.limit:{width}.4f}  {verdict}")
        lines.append("")

    rows, failures = result.rows, result.failures
    if not rows:
        lines.append("symmetry: FAIL no comparison made")
        return "\n".join(lines)

    # Worst by excess over the limit, ties to the first row in report order
    worst = max(rows, key=lambda item: item[1].excess)
    if failures:
        lines.append(f"symmetry: FAIL {len(failures)} of {len(rows)} comparisons out of tolerance, "
                     f"worst {_describe(*worst)}")
    else:
        lines.append(f"symmetry: PASS {len(rows)} comparisons in {len(result.groups)} pairs, "
                     f"closest {_describe(*worst)}")
    return "\n".join(lines)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    return command_line("symmetry", 2,
                        (USAGE, "cannot read input, expected a description and an extracted netlist"), 2,
                        measure, report, lambda result: result.exit_code, argv)


if __name__ == "__main__":
    sys.exit(main())
