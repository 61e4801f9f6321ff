# ==============================================================================
# netlist_variant.py  Extracted netlist with chosen couplings removed or equalised
# ==============================================================================
# A copy of a merged sign-off netlist in which the wiring capacitors between
# chosen nets are left out (--remove A:B) or in which every coupling of some
# other net to the two halves of a pair is set to the mean of the two
# (--equalize P:N, or P:N:X for the net X alone). The copy is simulated with
# signoff sim ... -D merged=FOLDER/{cell}.spice, so that the share of each
# coupling in a clocked figure can be read off.

import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from alrune.spice import scaled  # noqa: E402


class VariantError(Exception):
    pass


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def read(path):
    """Lines of the netlist and its wiring capacitors, net pair to farads."""
    path = Path(path)
    if not path.is_file():
        raise VariantError(f"{path}: no such netlist")
    lines = path.read_text().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise VariantError(f"{path}: no .subckt")
    couplings = {}
    for number, line in enumerate(lines, 1):
        if line[:1] not in ("C", "c"):
            continue
        fields = line.split()
        value = scaled(fields[3]) if len(fields) == 4 else None
        if value is None or not math.isfinite(value) or value < 0:
            raise VariantError(f"{path}:{number}: unreadable capacitor {line!r}")
        key = frozenset((fields[1].lower(), fields[2].lower()))
        couplings[key] = couplings.get(key, 0.0) + value
    if not couplings:
        raise VariantError(f"{path}: no wiring capacitor")
    return lines, couplings


def net_pair(text, count):
    names = text.lower().split(":")
    if len(names) not in count or not all(names) or len(set(names)) != len(names):
        raise VariantError(f"'{text}' is not {' or '.join(str(number) for number in count)} net names joined by ':'")
    return names


# ------------------------------------------------------------------------------
# Changes
# ------------------------------------------------------------------------------

def remove(couplings, first, second):
    key = frozenset((first, second))
    if key not in couplings:
        raise VariantError(f"no coupling between {first} and {second}")
    del couplings[key]


def equalize(couplings, positive, negative, only=None):
    """Every other net's couplings to the two halves set to their mean."""
    nets = {net for key in couplings for net in key} - {positive, negative}
    if positive not in {net for key in couplings for net in key} or \
            negative not in {net for key in couplings for net in key}:
        raise VariantError(f"the netlist holds no coupling of {positive} or {negative}")
    if only is not None:
        if only not in nets:
            raise VariantError(f"the netlist holds no coupling of {only}")
        nets = {only}
    for net in nets:
        to_positive, to_negative = frozenset((net, positive)), frozenset((net, negative))
        if to_positive in couplings or to_negative in couplings:
            mean = (couplings.get(to_positive, 0.0) + couplings.get(to_negative, 0.0)) / 2
            couplings[to_positive] = couplings[to_negative] = mean


def write(lines, couplings, path, note):
    """The netlist with its capacitors rewritten in place of the first one."""
    kept, at = [], None
    for line in lines:
        if line[:1] in ("C", "c"):
            at = len(kept) if at is None else at
            continue
        kept.append(line)
    names = {net.lower(): net for line in lines if line[:1] in ("C", "c") for net in line.split()[1:3]}
    body = [f"Cv{index} {names[first]} {names[second]} {value:.6e}"
            for index, (first, second, value) in enumerate(sorted((*sorted(key), value)
                                                                  for key, value in couplings.items()))]
    text = "\n".join([f"* {note}"] + kept[:at] + body + kept[at:]) + "\n"
    Path(path).write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write a netlist with couplings removed or equalised")
    parser.add_argument("netlist")
    parser.add_argument("output")
    parser.add_argument("--remove", action="append", default=[], metavar="A:B")
    parser.add_argument("--equalize", action="append", default=[], metavar="P:N[:X]")
    args = parser.parse_args(argv)
    try:
        lines, couplings = read(args.netlist)
        for text in args.remove:
            remove(couplings, *net_pair(text, (2,)))
        for text in args.equalize:
            equalize(couplings, *net_pair(text, (2, 3)))
        note = "variant of " + args.netlist + "".join(f" --remove {text}" for text in args.remove) \
            + "".join(f" --equalize {text}" for text in args.equalize)
        write(lines, couplings, args.output, note)
    except (VariantError, OSError) as error:
        print(f"netlist_variant: FAIL {error}")
        return 2
    print(f"netlist_variant: wrote {args.output}, {len(couplings)} couplings")
    return 0


if __name__ == "__main__":
    sys.exit(main())
