# ==============================================================================
# compiler/merged.py  Extracted netlist with parallel MOS fingers merged
# ==============================================================================

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

from alrune.spice import scaled

MOS_MODELS = ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos")
DIFFUSION  = ("ad", "as", "pd", "ps")
EXCHANGED  = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
TITLE      = "* {cell}, extracted by Magic, parallel fingers merged by alrune.compiler.merged"
USAGE      = "usage: python -m alrune.compiler.merged SOURCE TARGET"


class MergeError(Exception):
    pass


@dataclass
class Finger:
    name:       str
    nodes:      list
    model:      str
    parameters: list
    values:     dict

    @property
    def weight(self):
        return self.values.get("m", 1.0)


@dataclass
class Netlist:
    cell:    str
    entries: list


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def number(text, where):
    value = scaled(text)
    if value is None:
        raise MergeError(f"{where}: unreadable number {text!r}")
    if not math.isfinite(value):
        raise MergeError(f"{where}: number {text!r} is not finite")
    return value


def statements(path, text):
    """Numbered statements with continuation lines joined, and their lines as written."""
    found = []
    for count, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not found or found[-1][1].startswith("*") or not found[-1][1].strip():
                raise MergeError(f"{path}:{count}: continuation line with nothing to continue")
            found[-1][1] += " " + line[1:].strip()
            found[-1][2].append(line)
        else:
            found.append([count, line, [line]])
    return found


def parameters(items, where):
    pairs = []
    for item in items:
        key, equals, value = item.partition("=")
        if not key or not equals or not value:
            raise MergeError(f"{where}: line not understood at {item!r}")
        pairs.append((key.lower(), value))
    return pairs


def device(fields, where):
    """The finger of a MOS line, or None for a line that is kept as written."""
    name = fields[0]
    kind = name[0].upper()

    if kind in "CR":
        if len(fields) < 4 or any("=" in field for field in fields[1:4]):
            raise MergeError(f"{where}: line not understood: {' '.join(fields)}")
        number(fields[3], where)
        parameters(fields[4:], where)
        return None
    if kind != "X":
        raise MergeError(f"{where}: line not understood: {' '.join(fields)}")

    count = next((index for index, field in enumerate(fields) if "=" in field), len(fields))
    pairs = parameters(fields[count:], where)
    if count < 3:
        raise MergeError(f"{where}: {name} has no nodes or no model")
    model = fields[count - 1]
    if model.lower() not in MOS_MODELS:
        return None

    nodes = fields[1:count - 1]
    if len(nodes) != 4:
        raise MergeError(f"{where}: {name} has {len(nodes)} nodes, a {model} has 4")
    values = {}
    for key, text in pairs:
        if key in values:
            raise MergeError(f"{where}: {name} gives {key} twice")
        values[key] = number(text, where)
    for key in ("l", "w"):
        if key not in values:
            raise MergeError(f"{where}: {name} has no {key}")
    given = [key for key in DIFFUSION if key in values]
    if given and len(given) < len(DIFFUSION):
        raise MergeError(f"{where}: {name} gives {', '.join(given)} but not all of {', '.join(DIFFUSION)}")
    if values.get("m", 1.0) <= 0:
        raise MergeError(f"{where}: {name} has m = {values['m']:g}")
    return Finger(name, nodes, model, pairs, values)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MergeError(f"{path}: file not found")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise MergeError(f"{path}: cannot read, {error}") from error
    if not text.strip():
        raise MergeError(f"{path}: empty file")

    cell = None
    state = "before"
    entries = []
    for count, line, written in statements(path, text):
        where = f"{path}:{count}"
        fields = line.split()
        keyword = fields[0].lower() if fields else ""

        # Comments and blank lines, with the title on line 1 left for the writer
        if not fields or keyword.startswith("*"):
            if count > 1 or not keyword.startswith("*"):
                entries.append(written)
            continue

        if keyword == ".subckt":
            if state != "before":
                raise MergeError(f"{where}: more than one .subckt")
            if len(fields) < 2:
                raise MergeError(f"{where}: .subckt without a name")
            cell = fields[1]
            state = "inside"
            entries.append(written)
        elif keyword == ".ends":
            if state != "inside" or fields[1:] not in ([], [cell]):
                raise MergeError(f"{where}: .ends does not close a .subckt: {line}")
            state = "after"
            entries.append(written)
        elif keyword == ".end" and state == "after" and len(fields) == 1:
            entries.append(written)
        elif state == "inside" and not keyword.startswith("."):
            finger = device(fields, where)
            entries.append(written if finger is None else finger)
        elif state == "before":
            raise MergeError(f"{where}: no .subckt before {line}")
        else:
            raise MergeError(f"{where}: line not understood: {line}")

    if cell is None:
        raise MergeError(f"{path}: no .subckt line")
    if state == "inside":
        raise MergeError(f"{path}: .subckt {cell} has no .ends")
    return Netlist(cell, entries)


# ------------------------------------------------------------------------------
# Grouping
# ------------------------------------------------------------------------------

def key(finger):
    """Fingers with equal keys are parallel."""
    drain, gate, source, bulk = finger.nodes
    # Values are rounded to 12 digits so that 0.5u and 500n compare equal.
    others = sorted((name, float(f"{value:.12g}")) for name, value in finger.values.items()
                    if name not in DIFFUSION and name != "m")
    return (finger.model.lower(), gate, bulk, frozenset((drain, source)), tuple(others),
            "ad" in finger.values)


def group(fingers):
    """Sets of parallel fingers, each in line order, in the order of their first finger."""
    sets = {}
    for finger in fingers:
        sets.setdefault(key(finger), []).append(finger)
    return list(sets.values())


def merge(fingers):
    first = fingers[0]
    total = sum(finger.weight for finger in fingers)

    # Fingers the other way round give their source side to the first drain
    means = {}
    if "ad" in first.values:
        for name in DIFFUSION:
            weighted = 0.0
            for finger in fingers:
                side = EXCHANGED[name] if finger.nodes[0] != first.nodes[0] else name
                weighted += finger.weight * finger.values[side]
            means[name] = weighted / total
    means["m"] = total

    pairs = [(name, value_text(means[name]) if name in means else text) for name, text in first.parameters]
    if "m" not in first.values:
        pairs.append(("m", value_text(total)))
    return " ".join([first.name, *first.nodes, first.model, *(f"{name}={text}" for name, text in pairs)])


def value_text(value):
    return f"{value:.10g}"


# ------------------------------------------------------------------------------
# Writing
# ------------------------------------------------------------------------------

def merged_text(netlist):
    """Merged netlist text, with the number of fingers read and instances written."""
    fingers = [entry for entry in netlist.entries if isinstance(entry, Finger)]
    sets = {id(members[0]): members for members in group(fingers)}

    lines = [TITLE.format(cell=netlist.cell)]
    for entry in netlist.entries:
        if not isinstance(entry, Finger):
            lines.extend(entry)
        elif id(entry) in sets:
            lines.append(merge(sets[id(entry)]))
    return "\n".join(lines) + "\n", len(fingers), len(sets)


def write(source, target):
    text, fingers, instances = merged_text(read(source))
    target = Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    scratch = target.with_name(".part." + target.name)
    scratch.write_text(text)
    os.replace(scratch, target)
    return fingers, instances


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != 2:
        print(USAGE, file=sys.stderr)
        print("merged: FAIL expected a source and a target netlist")
        return 2
    source, target = map(Path, args)

    try:
        fingers, instances = write(source, target)
    except (MergeError, OSError) as error:
        # A failed run removes any earlier target, so no stale netlist is signed off.
        for path in (target, target.with_name(".part." + target.name)):
            if path.is_file():
                path.unlink()
        print(f"merged: FAIL {error}")
        return 1
    print(f"merged: wrote {target}, {fingers} fingers in, {instances} instances out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
