# ==============================================================================
# test_centroid.py  Centroid coincidence check on drawn MIM arrays
# ==============================================================================

import os
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from alrune.checks.centroid import measure
from alrune.pdk import layer, rule

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "centroid"

ABBA = ["ABBA", "BAAB", "BAAB", "ABBA"]

# ------------------------------------------------------------------------------
# Array drawing
# ------------------------------------------------------------------------------
# Sizes in dbu at 1 nm. Every bottom plate drops through Via4 to the Metal4
# strip of its net in its row, and the strips of one net meet on a Metal5 spine
# left of the array, with a TopMetal1 pad on TopVia1 at its foot. A plate whose
# net is None gets no Via4 and stays unlabelled. All top plates are joined to
# XP by TopMetal1.

DBU       = 0.001
SIDE      = 10000
ENCLOSURE = round(rule("MIM.c") / DBU)
PITCH     = 14000
VMIM      = 420
VIA4      = round(rule("Vn.a") / DBU)
TOPVIA    = round(rule("TV1.a") / DBU)
STRIP     = 500
SPINE     = 600
TRACK     = 1500


def box(shapes, left, bottom, right, top):
    shapes.insert(kdb.Box(left, bottom, right, top))


def square(shapes, x, y, size):
    box(shapes, x - size // 2, y - size // 2, x + size // 2, y + size // 2)


def draw_unit(cell, index, x0, y0, dx=0, dy=0, mim_layer=None):
    box(cell.shapes(index["Metal5"]), x0 - ENCLOSURE, y0 - ENCLOSURE, x0 + SIDE + ENCLOSURE, y0 + SIDE + ENCLOSURE)
    box(cell.shapes(index["TopMetal1"]), x0, y0, x0 + SIDE, y0 + SIDE)
    box(cell.shapes(mim_layer if mim_layer is not None else index["MIM"]),
        x0 + dx, y0 + dy, x0 + SIDE + dx, y0 + SIDE + dy)
    for vx in (2500, 7500):
        for vy in (2500, 7500):
            square(cell.shapes(index["Vmim"]), x0 + vx + dx, y0 + vy + dy, VMIM)


def draw(path, rows, nets, name, moves=None, mim=None, label=("Metal5", "pin"),
         hierarchical=False, top_net="XP"):
    """Draw rows of letters ('.' leaves a site empty) with nets {letter: bottom net or None}."""
    moves = moves or {}
    layout = kdb.Layout()
    layout.dbu = DBU
    names = ("Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1", "MIM", "Vmim")
    index = {item: layout.layer(*layer(item)) for item in names}
    wrong = layout.layer(*mim) if mim else None
    text = layout.layer(*layer(*label))
    top_text = layout.layer(*layer("TopMetal1", "pin"))
    top = layout.create_cell(name)

    nrows = len(rows)
    ncols = max(len(row) for row in rows)
    right = (ncols - 1) * PITCH + SIDE
    bottoms = [net for net in dict.fromkeys(nets.values()) if net is not None]

    unit = None
    if hierarchical:
        assert not moves
        unit = layout.create_cell("unit")
        draw_unit(unit, index, 0, 0, mim_layer=wrong)
        local = kdb.Text("PLATE", kdb.Trans(SIDE // 2, SIDE // 2))
        unit.shapes(layout.layer(*layer("Metal5", "pin"))).insert(local)

    # Units, in legend order
    for letter, net in nets.items():
        for r, row in enumerate(rows):
            for c, site in enumerate(row):
                if site != letter:
                    continue
                x0, y0 = c * PITCH, (nrows - 1 - r) * PITCH
                if unit is not None:
                    top.insert(kdb.CellInstArray(unit.cell_index(), kdb.Trans(x0, y0)))
                else:
                    dx, dy = moves.get((r, c), (0, 0))
                    draw_unit(top, index, x0, y0, dx, dy, mim_layer=wrong)
                if net is not None:
                    k = bottoms.index(net)
                    square(top.shapes(index["Via4"]), x0 + SIDE // 2, y0 + 1000 + k * 1000 + STRIP // 2, VIA4)

    # Bottom plate strips, spines and pads
    for k, net in enumerate(bottoms):
        spine = -2000 - k * TRACK
        low = -3000 - k * 3000
        for r in range(nrows):
            y = (nrows - 1 - r) * PITCH + 1000 + k * 1000
            box(top.shapes(index["Metal4"]), spine - SPINE // 2, y, right, y + STRIP)
            square(top.shapes(index["Via4"]), spine, y + STRIP // 2, VIA4)
        high = (nrows - 1) * PITCH + 1000 + k * 1000 + STRIP
        box(top.shapes(index["Metal5"]), spine - SPINE // 2, low - 2000, spine + SPINE // 2, high)
        box(top.shapes(index["TopMetal1"]), spine - 1000, low - 2000, spine + 1000, low)
        square(top.shapes(index["TopVia1"]), spine, low - 1000, TOPVIA)
        if label[0] == "Metal4":
            where = (spine, (nrows - 1) * PITCH + 1000 + k * 1000 + STRIP // 2)
        elif label[0] == "TopMetal1":
            where = (spine, low - 1000)
        else:
            where = (spine, (low + high) // 2)
        top.shapes(text).insert(kdb.Text(net, kdb.Trans(*where)))

    # Top plate strips
    spine = ncols * PITCH
    for r in range(nrows):
        y0 = (nrows - 1 - r) * PITCH
        box(top.shapes(index["TopMetal1"]), 0, y0 + 4000, spine + 2000, y0 + 6000)
    box(top.shapes(index["TopMetal1"]), spine, 0, spine + 2000, (nrows - 1) * PITCH + SIDE)
    top.shapes(top_text).insert(kdb.Text(top_net, kdb.Trans(spine + 1000, SIDE // 2)))

    layout.write(str(path))
    return path


def run(description, gds):
    env = dict(os.environ, PYTHONPATH=str(ROOT) + os.pathsep + os.environ.get("PYTHONPATH", ""))
    done = subprocess.run([sys.executable, "-m", "alrune.checks.centroid", str(description), str(gds)],
                          cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout


def last_line(output):
    return output.strip().splitlines()[-1]


# ------------------------------------------------------------------------------
# Passing arrays
# ------------------------------------------------------------------------------

def test_abba_passes(tmp_path):
    gds = draw(tmp_path / "abba.gds", ABBA, {"A": "C1P", "B": "C2P"}, "abba")
    result = measure(CASES / "abba.toml", gds)
    assert result.passed, result.problems
    assert {net: group.found for net, group in result.groups.items()} == {"C1P": 8, "C2P": 8}
    assert result.distance == 0.0
    assert {unit.top for unit in result.units} == {"XP"}

    code, output = run(CASES / "abba.toml", gds)
    assert code == 0, output
    assert last_line(output).startswith("centroid: PASS")


def test_hierarchical_layout_passes(tmp_path):
    gds = draw(tmp_path / "abba.gds", ABBA, {"A": "C1P", "B": "C2P"}, "abba", hierarchical=True)
    result = measure(CASES / "abba.toml", gds)
    assert result.passed, result.problems
    assert result.groups["C1P"].found == 8


@pytest.mark.parametrize("label", [("Metal4", "pin"), ("TopMetal1", "pin"), ("Metal5", "text")])
def test_labels_on_other_layers(tmp_path, label):
    gds = draw(tmp_path / "abba.gds", ABBA, {"A": "C1P", "B": "C2P"}, "abba", label=label)
    result = measure(CASES / "abba.toml", gds)
    assert result.passed, result.problems


def test_small_move_in_large_group_is_measured(tmp_path):
    # A 2 dbu move of one of eight units shifts that group's centroid by 0.25 dbu
    gds = draw(tmp_path / "abba.gds", ABBA, {"A": "C1P", "B": "C2P"}, "abba", moves={(0, 0): (2, 0)})
    result = measure(CASES / "abba.toml", gds)
    assert result.worst_pair == ("C1P", "C2P")
    assert result.distance == pytest.approx(0.25, abs=1e-9)
    assert result.passed


# ------------------------------------------------------------------------------
# Centroid errors
# ------------------------------------------------------------------------------

def test_moved_unit_fails(tmp_path):
    # A 2 dbu move only exceeds the 1 dbu limit in a group of one unit, so the
    # single LSB unit at the centre of the binary array is the one moved
    rows = ["MMM", "MLM", "MMM"]
    nets = {"M": "CMSB", "L": "CLSB"}
    good = draw(tmp_path / "good.gds", rows, nets, "binary")
    assert measure(CASES / "binary.toml", good).passed

    moved = draw(tmp_path / "moved.gds", rows, nets, "binary", moves={(1, 1): (2, 0)})
    result = measure(CASES / "binary.toml", moved)
    assert not result.passed
    assert result.distance == pytest.approx(2.0, abs=1e-9)

    code, output = run(CASES / "binary.toml", moved)
    assert code == 1
    assert last_line(output).startswith("centroid: FAIL")
    assert "2.00 dbu" in last_line(output)


@pytest.mark.parametrize("case, rows, nets", [
    ("three.toml",         ["ABC", "CBA"], {"A": "CA", "B": "CB", "C": "CC"}),
    ("three_swapped.toml", ["CAB", "BAC"], {"C": "CC", "A": "CA", "B": "CB"}),
])
def test_worst_pair_ignores_order(tmp_path, case, rows, nets):
    # CB sits 3 dbu and CC 7 dbu right of CA, so the worst pair is CA and CC
    moves = {}
    for r, row in enumerate(rows):
        for c, letter in enumerate(row):
            moves[(r, c)] = {"A": (0, 0), "B": (3, 0), "C": (7, 0)}[letter]
    gds = draw(tmp_path / "three.gds", rows, nets, "three", moves=moves)
    result = measure(CASES / case, gds)
    assert result.worst_pair == ("CA", "CC")
    assert result.distance == pytest.approx(7.0, abs=1e-9)

    code, output = run(CASES / case, gds)
    assert code == 1
    assert "worst pair CA CC  7.00 dbu" in output
    assert last_line(output).startswith("centroid: FAIL")


def test_hand_calculation(tmp_path):
    # Units are 10 um squares on a 14 um pitch, row 0 on top, so unit (r, c)
    # is centred at x = 14c + 5, y = 14(1 - r) + 5 um. A is at (0, 0) and
    # (1, 1), B at (0, 1) and (1, 0). The A unit at (0, 0) is moved by 1 dbu.
    #   A  x = (5.001 + 19) / 2 = 12.0005 um   y = (19 + 5) / 2 = 12.0000 um
    #   B  x = (19 + 5) / 2     = 12.0000 um   y = (19 + 5) / 2 = 12.0000 um
    #   all units  x = (5.001 + 19 + 19 + 5) / 4 = 12.00025 um
    #   A offset +0.25 dbu, B offset -0.25 dbu, A to B 0.50 dbu, so it passes
    gds = draw(tmp_path / "two.gds", ["AB", "BA"], {"A": "C1", "B": "C2"}, "two", moves={(0, 0): (1, 0)})
    code, output = run(CASES / "two.toml", gds)
    assert code == 0, output

    figures = {}
    for line in output.splitlines():
        found = re.match(r"group (\S+)\s+(\d+)/(\d+) units\s+centroid\s+(\S+)\s+(\S+) um"
                         r"\s+offset\s+(\S+)\s+(\S+) dbu", line)
        if found:
            figures[found.group(1)] = tuple(float(value) for value in found.groups()[3:])
    assert figures["C1"] == pytest.approx((12.0005, 12.0, 0.25, 0.0))
    assert figures["C2"] == pytest.approx((12.0, 12.0, -0.25, 0.0))
    assert "worst pair C1 C2  0.50 dbu" in output
    assert last_line(output).startswith("centroid: PASS")


# ------------------------------------------------------------------------------
# Group and input errors
# ------------------------------------------------------------------------------

def test_wrong_count_fails(tmp_path):
    gds = draw(tmp_path / "abba.gds", [".BBA", "BAAB", "BAAB", "ABBA"], {"A": "C1P", "B": "C2P"}, "abba")
    code, output = run(CASES / "abba.toml", gds)
    assert code == 1
    assert last_line(output).startswith("centroid: FAIL")
    assert "wrong count in C1P, 7 units found, 8 expected" in last_line(output)


@pytest.mark.parametrize("net, words", [("C3P", "extra group C3P"), (None, "extra group unlabelled-1")])
def test_extra_group_fails(tmp_path, net, words):
    rows = ["ABBAX", "BAAB", "BAAB", "ABBA"]
    gds = draw(tmp_path / "abba.gds", rows, {"A": "C1P", "B": "C2P", "X": net}, "abba")
    code, output = run(CASES / "abba.toml", gds)
    assert code == 1
    assert last_line(output).startswith("centroid: FAIL")
    assert words in last_line(output)


def test_missing_group_fails(tmp_path):
    gds = draw(tmp_path / "three.gds", ["AB.", ".BA"], {"A": "CA", "B": "CB"}, "three")
    code, output = run(CASES / "three.toml", gds)
    assert code == 1
    assert last_line(output).startswith("centroid: FAIL")
    assert "missing group CC, 2 units expected" in last_line(output)


def test_zero_units_fails(tmp_path):
    gds = draw(tmp_path / "abba.gds", ABBA, {"A": "C1P", "B": "C2P"}, "abba", mim=layer("Activ"))
    code, output = run(CASES / "abba.toml", gds)
    assert code == 1
    assert last_line(output).startswith("centroid: FAIL no MIM units found")


def test_missing_gds_fails(tmp_path):
    code, output = run(CASES / "abba.toml", tmp_path / "absent.gds")
    assert code == 1
    assert last_line(output).startswith("centroid: FAIL GDS file not found")


def test_garbled_gds_fails(tmp_path):
    gds = tmp_path / "garbled.gds"
    gds.write_bytes(random.Random(7).randbytes(4096))
    code, output = run(CASES / "abba.toml", gds)
    assert code == 1
    assert last_line(output).startswith("centroid: FAIL unreadable GDS")


def test_missing_top_cell_fails(tmp_path):
    gds = draw(tmp_path / "other.gds", ABBA, {"A": "C1P", "B": "C2P"}, "other")
    code, output = run(CASES / "abba.toml", gds)
    assert code == 1
    assert last_line(output).startswith("centroid: FAIL top cell abba not found")


def test_bad_description_fails(tmp_path):
    gds = draw(tmp_path / "abba.gds", ABBA, {"A": "C1P", "B": "C2P"}, "abba")
    code, output = run(CASES / "bad_legend.toml", gds)
    assert code == 1
    assert last_line(output).startswith("centroid: FAIL bad description")


def test_label_on_separate_nets_fails(tmp_path):
    gds = draw(tmp_path / "abba.gds", ABBA, {"A": "C1P", "B": "C2P"}, "abba")
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell("abba")
    spine = -2000 - TRACK
    top.shapes(layout.layer(*layer("Metal5", "pin"))).insert(kdb.Text("C1P", kdb.Trans(spine, -4000)))
    layout.write(str(gds))
    code, output = run(CASES / "abba.toml", gds)
    assert code == 1
    assert last_line(output).startswith("centroid: FAIL label on separate nets: C1P")
