# ==============================================================================
# checks/__init__.py  Layout checks run on generated cells
# ==============================================================================

import sys

import klayout.db as kdb

from alrune.compiler import description as spec
from alrune.pdk import layer

# Python errors a malformed description can raise past its own validation
LOAD_ERRORS = (OSError, ValueError, KeyError, TypeError, AttributeError)


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------

def load_description(description, error, caught=()):
    """A parsed description, with load failures raised as the check's own error."""
    if isinstance(description, spec.Description):
        return description
    try:
        return spec.load(description)
    except spec.DescriptionError as problem:
        raise error(f"bad description {problem}") from problem
    except caught as problem:
        raise error(f"bad description {description}: {type(problem).__name__} {problem}") from problem


def top_labels(layout, top, layers, purposes):
    """(layer, point, text) of every label drawn in the top cell itself."""
    found = []
    for name in layers:
        for purpose in purposes:
            index = layout.find_layer(*layer(name, purpose))
            if index is None:
                continue
            for shape in top.shapes(index).each(kdb.Shapes.STexts):
                text = shape.text
                found.append((name, kdb.Point(text.x, text.y), text.string.strip()))
    return found


def label_nets(l2n, regions, labels):
    """Label strings by net cluster id, and cluster ids by label string."""
    names, holders = {}, {}
    for name, point, string in labels:
        net = l2n.probe_net(regions[name], point)
        if net is not None and string:
            names.setdefault(net.cluster_id, set()).add(string)
            holders.setdefault(string, set()).add(net.cluster_id)
    return names, holders


def flat_region(layout, top, name):
    """Merged shapes of one layer over the whole cell, empty when the layer is absent."""
    index = layout.find_layer(*layer(name))
    return kdb.Region(top.begin_shapes_rec(index)).merged() if index is not None else kdb.Region()


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def command_line(name, count, usage, usage_code, measure, report, exit_code, argv=None):
    """Run a check from the shell: a crash prints a failure, never a pass."""
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) != count:
        print(usage[0], file=sys.stderr)
        print(f"{name}: FAIL {usage[1]}")
        return usage_code
    try:
        result = measure(*args)
        text = report(result)
    except Exception as error:
        print(f"{name}: FAIL internal error, {type(error).__name__}: {error}")
        return 1
    print(text)
    return exit_code(result)
