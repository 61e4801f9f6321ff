# ==============================================================================
# compiler/fingerprint.py  Layout fingerprints and XOR of two layouts
# ==============================================================================
# A layer's fingerprint is its raw shape count and a SHA-256 of its merged
# polygons and its labels, sorted. Two layers whose merged polygons hash alike
# have an empty XOR, so a small stored fingerprint stands for a whole GDS.

import argparse
import hashlib
import json
import sys

import klayout.db as db

from alrune.devices.geometry import LayoutReadError, read_layout


class FingerprintError(Exception):
    pass


# ------------------------------------------------------------------------------
# Reading
# ------------------------------------------------------------------------------

def read(gds, cell=None):
    try:
        return read_layout(gds, cell)
    except LayoutReadError as error:
        raise FingerprintError(str(error)) from None


def _layers(layout):
    return {f"{info.layer}/{info.datatype}": index
            for index, info in zip(layout.layer_indexes(), layout.layer_infos())}


def _texts(top, index):
    found = []
    for shapes in top.begin_shapes_rec(index).each():
        shape = shapes.shape()
        if shape.is_text():
            text = shape.text.transformed(shapes.trans())
            found.append(f"{text.string}@{text.x},{text.y}")
    return sorted(found)


def _count(top, index):
    return sum(1 for _ in top.begin_shapes_rec(index).each())


# ------------------------------------------------------------------------------
# Fingerprint
# ------------------------------------------------------------------------------

def fingerprint(gds, cell=None):
    layout, top = read(gds, cell)
    result = {}
    for name, index in sorted(_layers(layout).items()):
        count = _count(top, index)
        if not count:
            continue
        merged = db.Region(top.begin_shapes_rec(index)).merged()
        polygons = sorted(str(polygon) for polygon in merged.each())
        body = "\n".join(polygons) + "\n#texts\n" + "\n".join(_texts(top, index))
        result[name] = {"shapes": count, "sha256": hashlib.sha256(body.encode()).hexdigest()}
    return result


def differences(found, expected):
    messages = []
    for name in sorted(set(found) | set(expected)):
        if name not in found:
            messages.append(f"layer {name}: missing from the layout")
        elif name not in expected:
            messages.append(f"layer {name}: not in the reference")
        else:
            if found[name]["shapes"] != expected[name]["shapes"]:
                messages.append(f"layer {name}: {found[name]['shapes']} shapes, "
                                f"reference has {expected[name]['shapes']}")
            if found[name]["sha256"] != expected[name]["sha256"]:
                messages.append(f"layer {name}: merged polygons or labels differ from the reference")
    return messages


# ------------------------------------------------------------------------------
# XOR
# ------------------------------------------------------------------------------

def xor(first, second, cell=None):
    """Layers whose XOR is not empty, with the XOR's polygon count, and label differences."""
    layout_a, top_a = read(first, cell)
    layout_b, top_b = read(second, cell)
    layers_a, layers_b = _layers(layout_a), _layers(layout_b)
    faults = []
    for name in sorted(set(layers_a) | set(layers_b)):
        region_a = db.Region(top_a.begin_shapes_rec(layers_a[name])) if name in layers_a else db.Region()
        region_b = db.Region(top_b.begin_shapes_rec(layers_b[name])) if name in layers_b else db.Region()
        count = (region_a ^ region_b).count()
        if count:
            faults.append(f"layer {name}: XOR has {count} polygons")
        texts_a = _texts(top_a, layers_a[name]) if name in layers_a else []
        texts_b = _texts(top_b, layers_b[name]) if name in layers_b else []
        if texts_a != texts_b:
            faults.append(f"layer {name}: labels differ")
    return faults, len(set(layers_a) | set(layers_b))


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m alrune.compiler.fingerprint")
    commands = parser.add_subparsers(dest="command", required=True)
    show = commands.add_parser("show", help="print the fingerprint of a layout as JSON")
    show.add_argument("gds")
    show.add_argument("--cell")
    compare = commands.add_parser("xor", help="XOR two layouts layer by layer")
    compare.add_argument("first")
    compare.add_argument("second")
    compare.add_argument("--cell")
    args = parser.parse_args(argv)

    try:
        if args.command == "show":
            print(json.dumps(fingerprint(args.gds, args.cell), indent=2, sort_keys=True))
            return 0
        faults, layers = xor(args.first, args.second, args.cell)
    except FingerprintError as error:
        print(f"{args.command}: FAIL {error}")
        return 1

    for fault in faults:
        print(fault)
    print(f"xor: FAIL {len(faults)} differences" if faults else f"xor: PASS {layers} layers empty")
    return 1 if faults else 0


if __name__ == "__main__":
    sys.exit(main())
