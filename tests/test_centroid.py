# ==============================================================================
# test_centroid.py  Centroid check on drawn MIM arrays and MOS rows
# ==============================================================================

import re

import klayout.db as kdb
import pytest

from alrune.checks.centroid import measure
from alrune.compiler.description import load
from alrune.compiler.mos import build_mos_cell
from alrune.pdk import layer, layers, rule
from check_helpers import BAD_GDS, CONTACT, DBU, ROOT, VIA, bad_gds, last_line, run_module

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
    return run_module("alrune.checks.centroid", description, gds)


def assert_worst_pair(case, gds, pair):
    """The pair is 7 dbu apart in the result and in the failing command-line report."""
    result = measure(CASES / case, gds)
    assert result.worst_pair == pair
    assert result.distance == pytest.approx(7.0, abs=1e-9)

    code, output = run(CASES / case, gds)
    assert code == 1
    assert f"worst pair {pair[0]} {pair[1]}  7.00 dbu" in output
    assert last_line(output).startswith("centroid: FAIL")


# ------------------------------------------------------------------------------
# Passing arrays
# ------------------------------------------------------------------------------

def test_abba_passes(tmp_path):
    gds = draw(tmp_path / "abba.gds", ABBA, {"A": "C1P", "B": "C2P"}, "abba")
    result = measure(CASES / "abba.toml", gds)
    assert result.passed, result.problems
    assert {net: group.found for net, group in result.groups.items()} == {"C1P": 8, "C2P": 8}
    assert result.distance == 0.0
    assert {unit.other for unit in result.units} == {"XP"}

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
    assert_worst_pair(case, gds, ("CA", "CC"))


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


@pytest.mark.parametrize("case, seed", [("abba.toml", 7), ("mos_pair.toml", 11)])
@pytest.mark.parametrize("kind", BAD_GDS)
def test_bad_gds_fails(tmp_path, case, seed, kind):
    code, output = run(CASES / case, bad_gds(tmp_path, kind, seed))
    assert code == 1
    assert last_line(output).startswith(f"centroid: FAIL {BAD_GDS[kind]}")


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


# ------------------------------------------------------------------------------
# MOS row drawing
# ------------------------------------------------------------------------------
# Every finger is a GatPoly stripe across a 2 um Activ row. Diffusion between
# two fingers is shared when both put the same net there and split in two
# otherwise. Each diffusion strip has a contact and a Metal1 column down to
# the Metal2 rail of its net below the row, and each gate head a contact and a
# column up to the rail of its gate net above. The rails of one net meet on a
# Metal3 spine left of the rows, where the net is labelled.

GATE_LENGTH  = 500
FINGER_PITCH = 2000
ACTIV_WIDTH  = 2000
SPLIT        = 600
ROW_PITCH    = 12000
COLUMN       = 300
RAIL         = 400
RAIL_PITCH   = 800
SPINE_PITCH  = 1000


def mos_case(case):
    description = load(CASES / case)
    grid = description.grids[0]
    nets = {}
    for letter, device in grid.legend.items():
        device = description.devices[device]
        nets[letter] = (device.d, device.g, device.s)
    return ["".join(row) for row in grid.rows], nets, description.name


def finger_sides(row, nets):
    """Left and right diffusion nets of every finger, sharing wherever it can."""
    sides = []
    for c, letter in enumerate(row):
        if letter == ".":
            sides.append(None)
            continue
        drain, _, source = nets[letter]
        before = sides[-1][1] if sides and sides[-1] else None
        after = set(nets[row[c + 1]][::2]) if c + 1 < len(row) and row[c + 1] != "." else set()
        if before in (drain, source):
            left = before
        else:
            left = drain if source in after else source
        sides.append((left, source if left == drain else drain))
    return sides


def draw_mos(path, rows, nets, name, moves=None, strips=None, gate_layer=None,
             label=("Metal3", "pin"), unlabelled=()):
    """Draw rows of letters ('.' leaves a site empty) with nets {letter: (d, g, s)}.

    moves shifts the finger at (row, column) right by some dbu, and strips
    sets the net of the diffusion right of that finger (None leaves it out).
    """
    moves, strips = moves or {}, strips or {}
    layout = kdb.Layout()
    layout.dbu = DBU
    names = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3")
    index = {item: layout.layer(*layer(item)) for item in names}
    poly = layout.layer(*gate_layer) if gate_layer else index["GatPoly"]
    text = layout.layer(*layer(*label))
    top = layout.create_cell(name)

    diffusion = list(dict.fromkeys(net for d, _, s in nets.values() for net in (d, s)))
    diffusion += [net for net in strips.values() if net and net not in diffusion]
    gates = list(dict.fromkeys(g for _, g, _ in nets.values()))
    spines = list(dict.fromkeys(diffusion + gates))
    right = max(len(row) for row in rows) * FINGER_PITCH + 1000
    rails = {}

    def rail(net, y):
        x = -1500 - spines.index(net) * SPINE_PITCH
        box(top.shapes(index["Metal2"]), x - RAIL // 2, y - RAIL // 2, right, y + RAIL // 2)
        square(top.shapes(index["Via2"]), x, y, VIA)
        rails.setdefault(net, []).append(y)

    def column(x, low, high, contact):
        square(top.shapes(index["Cont"]), x, contact, CONTACT)
        box(top.shapes(index["Metal1"]), x - COLUMN // 2, low, x + COLUMN // 2, high)

    for r, row in enumerate(rows):
        y0 = (len(rows) - 1 - r) * ROW_PITCH
        below = {net: y0 - 1000 - k * RAIL_PITCH for k, net in enumerate(diffusion)}
        above = {net: y0 + ACTIV_WIDTH + 1200 + k * RAIL_PITCH for k, net in enumerate(gates)}
        for net, y in list(below.items()) + list(above.items()):
            rail(net, y)

        # Diffusion strips
        sides = finger_sides(row, nets)
        pieces = []
        for c, pair in enumerate(sides):
            if pair is None:
                continue
            x = c * FINGER_PITCH
            box(top.shapes(index["Activ"]), x, y0, x + GATE_LENGTH, y0 + ACTIV_WIDTH)
            before = sides[c - 1] if c else None
            if not before or before[1] != pair[0]:
                pieces.append((x - SPLIT, x, pair[0]))
            after = sides[c + 1] if c + 1 < len(sides) else None
            end = x + FINGER_PITCH if after and after[0] == pair[1] else x + GATE_LENGTH + SPLIT
            pieces.append((x + GATE_LENGTH, end, strips.get((r, c), pair[1])))
        for left, end, net in pieces:
            if net is None:
                continue
            box(top.shapes(index["Activ"]), left, y0, end, y0 + ACTIV_WIDTH)
            x = (left + end) // 2
            column(x, below[net] - RAIL // 2, y0 + ACTIV_WIDTH - 100, y0 + ACTIV_WIDTH // 2)
            square(top.shapes(index["Via1"]), x, below[net], VIA)

        # Gates
        for c, letter in enumerate(row):
            if letter == ".":
                continue
            gate_net = nets[letter][1]
            x = c * FINGER_PITCH + moves.get((r, c), 0)
            box(top.shapes(poly), x, y0 - 300, x + GATE_LENGTH, y0 + ACTIV_WIDTH + 800)
            x += GATE_LENGTH // 2
            column(x, y0 + ACTIV_WIDTH + 400, above[gate_net] + RAIL // 2, y0 + ACTIV_WIDTH + 550)
            square(top.shapes(index["Via1"]), x, above[gate_net], VIA)

    # Spines and labels
    for net, ys in rails.items():
        x = -1500 - spines.index(net) * SPINE_PITCH
        box(top.shapes(index["Metal3"]), x - RAIL // 2, min(ys) - RAIL // 2, x + RAIL // 2, max(ys) + RAIL // 2)
        if net not in unlabelled:
            top.shapes(text).insert(kdb.Text(net, kdb.Trans(x, min(ys))))

    layout.write(str(path))
    return path


def draw_case(path, case, rows=None, **options):
    case_rows, nets, name = mos_case(case)
    return draw_mos(path, rows or case_rows, nets, name, **options)


# ------------------------------------------------------------------------------
# Passing rows
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, counts", [
    ("mos_pair.toml",   {"D1": 4, "D2": 4, "VSSA": 4}),
    ("mos_mirror.toml", {"G": 4, "D2": 4, "D3": 4, "VDDA": 2}),
])
def test_mos_rows_pass(tmp_path, case, counts):
    gds = draw_case(tmp_path / "row.gds", case)
    result = measure(CASES / case, gds)
    assert result.passed, result.problems
    assert {net: group.found for net, group in result.groups.items()} == counts
    assert result.distance == 0.0

    code, output = run(CASES / case, gds)
    assert code == 0, output
    assert last_line(output).startswith(f"centroid: PASS {len(counts)} groups, {sum(counts.values())} gates")


def test_mos_sources_found(tmp_path):
    gds = draw_case(tmp_path / "mirror.gds", "mos_mirror.toml")
    result = measure(CASES / "mos_mirror.toml", gds)
    assert {(unit.net, unit.other) for unit in result.units} == \
           {("G", "VDDA"), ("D2", "VDDA"), ("D3", "VDDA"), ("VDDA", "VDDA")}


@pytest.mark.parametrize("label", [("Metal2", "pin"), ("Metal3", "text")])
def test_mos_labels_on_other_layers(tmp_path, label):
    gds = draw_case(tmp_path / "pair.gds", "mos_pair.toml", label=label)
    result = measure(CASES / "mos_pair.toml", gds)
    assert result.passed, result.problems


# ------------------------------------------------------------------------------
# MOS centroid errors
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, rows", [
    ("mos_pair.toml", ["DBABAD", "DBAABD"]),
    ("mos_two.toml",  ["ABB.A"]),
])
def test_mos_moved_finger_fails(tmp_path, case, rows):
    # A swap of neighbours moves A and B half a finger pitch apart in the
    # pair, and a lone A one pitch out moves its group by half a pitch
    gds = draw_case(tmp_path / "row.gds", case, rows=rows)
    result = measure(CASES / case, gds)
    assert result.worst_pair == ("D1", "D2")
    assert result.distance == pytest.approx(FINGER_PITCH / 2, abs=1e-9)

    code, output = run(CASES / case, gds)
    assert code == 1
    assert last_line(output) == "centroid: FAIL centroids of D1 and D2 are 1000.00 dbu apart, limit 1 dbu"


@pytest.mark.parametrize("case", ["mos_three.toml", "mos_three_swapped.toml"])
def test_mos_worst_pair_ignores_order(tmp_path, case):
    # DB sits 3 dbu and DC 7 dbu right of DA, so the worst pair is DA and DC
    rows, nets, name = mos_case(case)
    shift = {"A": 0, "B": 3, "C": 7}
    moves = {(0, c): shift[letter] for c, letter in enumerate(rows[0])}
    gds = draw_mos(tmp_path / "three.gds", rows, nets, name, moves=moves)
    assert_worst_pair(case, gds, ("DA", "DC"))


@pytest.mark.parametrize("shift, passed", [(2, True), (3, False)])
def test_mos_limit(tmp_path, shift, passed):
    # One gate of a two-gate group moved by 2 dbu puts its group 1 dbu off
    gds = draw_case(tmp_path / "two.gds", "mos_two.toml", moves={(0, 0): shift})
    result = measure(CASES / "mos_two.toml", gds)
    assert result.distance == pytest.approx(shift / 2, abs=1e-9)
    assert result.passed == passed, result.problems


# ------------------------------------------------------------------------------
# MOS group and input errors
# ------------------------------------------------------------------------------

def test_mos_wrong_count_fails(tmp_path):
    gds = draw_case(tmp_path / "pair.gds", "mos_pair.toml", rows=["D.BBAD", "DBAABD"])
    code, output = run(CASES / "mos_pair.toml", gds)
    assert code == 1
    assert "wrong count in D1, 3 gates found, 4 expected" in last_line(output)


def test_mos_gates_on_unused_layer_fail(tmp_path):
    used = set(layers().values())
    unused = next((number, 0) for number in range(1, 256) if (number, 0) not in used)
    gds = draw_case(tmp_path / "pair.gds", "mos_pair.toml", gate_layer=unused)
    code, output = run(CASES / "mos_pair.toml", gds)
    assert code == 1
    assert last_line(output).startswith("centroid: FAIL no MOS gates found")


def test_mos_unlabelled_drain_fails(tmp_path):
    gds = draw_case(tmp_path / "pair.gds", "mos_pair.toml", unlabelled={"D1"})
    code, output = run(CASES / "mos_pair.toml", gds)
    assert code == 1
    assert "extra group unlabelled-1, 4 gates on a drain net without a label" in last_line(output)
    assert "missing group D1, 4 gates expected" in last_line(output)


@pytest.mark.parametrize("strips, words", [
    ({(0, 0): "D2"}, "gate at (0.250, 1.000) um lies between two drain nets, D1 and D2"),
    ({(0, 3): None}, "gate at (6.250, 1.000) um has source or drain on one side only"),
    ({(0, 1): "G"},  "gate at (2.250, 1.000) um has no drain net on either side (S, G)"),
])
def test_mos_gate_sides_fail(tmp_path, strips, words):
    gds = draw_case(tmp_path / "two.gds", "mos_two.toml", strips=strips)
    code, output = run(CASES / "mos_two.toml", gds)
    assert code == 1
    assert words in last_line(output)


# ------------------------------------------------------------------------------
# Compiled MOS cells
# ------------------------------------------------------------------------------

def build_mos(path, gds):
    canvas = build_mos_cell(load(path))
    canvas.layout.write(str(gds))
    return gds


def matched_cells():
    """Cells of the MATCHED list in the Makefile, the ones check-centroid runs on."""
    lines = [line for line in (ROOT / "Makefile").read_text().splitlines() if re.match(r"MATCHED\s*:=", line)]
    if len(lines) != 1:
        pytest.fail(f"the Makefile has {len(lines)} MATCHED := lines, not one")
    names = lines[0].split(":=", 1)[1].split()
    if not names or lines[0].rstrip().endswith("\\"):
        pytest.fail(f"MATCHED := in the Makefile is not one line of cell names: {lines[0]!r}")
    missing = [name for name in names if not (ROOT / "cells" / f"{name}.toml").is_file()]
    assert not missing, f"MATCHED names cells without a description: {missing}"
    return names


def test_built_mos_cells_pass(tmp_path):
    descriptions = {path: load(path) for path in (ROOT / "cells" / f"{name}.toml" for name in matched_cells())}
    cells = [path for path, description in descriptions.items() if not description.is_block and description.is_mos]
    assert cells, "no MOS cells in MATCHED"
    failed = {}
    for path in cells:
        code, output = run(path, build_mos(path, tmp_path / f"{path.stem}.gds"))
        if code != 0:
            failed[path.stem] = last_line(output)
    assert not failed, failed


def test_unmatched_tail_fails(tmp_path):
    # 27 fingers of MT and one of MB9 cannot share a centroid, so ota_tail
    # stays out of MATCHED and the check is expected to fail on it
    assert "ota_tail" not in matched_cells()
    path = ROOT / "cells" / "ota_tail.toml"
    gds = build_mos(path, tmp_path / "ota_tail.gds")
    result = measure(path, gds)
    assert not result.passed
    assert set(result.worst_pair) == {"TAIL", "VBT"}
    assert result.problems == [f"centroids of TAIL and VBT are {result.distance:.2f} dbu apart, limit 1 dbu"]

    code, output = run(path, gds)
    assert code == 1
    assert last_line(output).startswith("centroid: FAIL")


def test_built_mos_cell_with_cut_gate_fails(tmp_path):
    # Without its GatPoly the drain and source of a finger become one net
    path = ROOT / "cells" / "hv_pair_nmos.toml"
    gds = build_mos(path, tmp_path / "hv_pair_nmos.gds")
    layout = kdb.Layout()
    layout.read(str(gds))
    layout.flatten(layout.cell(path.stem).cell_index(), -1, True)
    shapes = layout.cell(path.stem).shapes(layout.layer(*layer("GatPoly")))
    fingers = sorted(shapes.each(), key=lambda shape: (shape.bbox().center().x, shape.bbox().center().y))
    shapes.erase(fingers[len(fingers) // 2])
    layout.write(str(gds))

    code, output = run(path, gds)
    assert code == 1
    assert last_line(output).startswith("centroid: FAIL")


# ------------------------------------------------------------------------------
# Symmetric letter patterns
# ------------------------------------------------------------------------------
# Each pattern reads the same mirrored about its centre, or its second row is
# the first reversed. With strip sharing chosen from left to right they came
# out 85 to 255 nm off centroid.

SYMMETRIC = [
    ("hv_mirror_nmos", ["DABCCBAABCCBAD"]),
    ("hv_pair_nmos",   ["DAABBABBABBAAD"]),
    ("hv_pair_pmos",   ["DAAABBBBBBAAAD"]),
    ("hv_pair_nmos",   ["DAABBBAD", "DABBBAAD"]),
    ("hv_pair_pmos",   ["DAABBABD", "DBABBAAD"]),
    ("hv_mirror_nmos", ["DABCD", "DCBAD"]),
]


def with_rows(tmp_path, cell, rows):
    text = (ROOT / "cells" / f"{cell}.toml").read_text()
    pattern = "\n".join(" ".join(row) for row in rows)
    text, count = re.subn(r'rows   = """\n.*?"""', f'rows   = """\n{pattern}\n"""', text, flags=re.S)
    assert count == 1
    path = tmp_path / f"{cell}.toml"
    path.write_text(text)
    return path


@pytest.mark.parametrize("cell, rows", SYMMETRIC)
def test_symmetric_pattern_compiles_symmetric(tmp_path, cell, rows):
    path = with_rows(tmp_path, cell, rows)
    result = measure(path, build_mos(path, tmp_path / f"{cell}.gds"))
    assert result.passed, result.problems
    assert result.distance == 0.0


def test_dummy_group_is_not_compared(tmp_path):
    # D1 and D2 coincide, and the dummies of the two unequal rows sit 191 nm off
    path = with_rows(tmp_path, "hv_pair_pmos", ["DBAAABBBAD", "DABBBAAABD"])
    gds = build_mos(path, tmp_path / "hv_pair_pmos.gds")
    result = measure(path, gds)
    assert result.passed, result.problems
    assert result.worst_pair == ("D1", "D2")
    assert result.groups["VDDA"].dummy and result.groups["VDDA"].found == 4

    code, output = run(path, gds)
    assert code == 0, output
    assert "dummies, not compared" in output
    assert last_line(output).endswith("1 dummy group not compared")


def test_matched_groups_off_still_fail(tmp_path):
    path = with_rows(tmp_path, "hv_pair_pmos", ["DAABBD", "DAABBD"])
    result = measure(path, build_mos(path, tmp_path / "hv_pair_pmos.gds"))
    assert not result.passed
    assert result.worst_pair == ("D1", "D2")
    assert "centroids of D1 and D2" in result.problems[-1]


def test_dummy_on_a_matched_drain_fails(tmp_path):
    path = with_rows(tmp_path, "hv_pair_pmos", ["DABBAD"])
    text = path.read_text().replace('[device.MD]\nd     = "VDDA"\ng     = "VDDA"\ns     = "VDDA"\nb     = "VDDA"',
                                    '[device.MD]\nd     = "D1"\ng     = "D1"\ns     = "D1"\nb     = "D1"')
    path.write_text(text)
    result = measure(path, tmp_path / "absent.gds")
    assert not result.passed
    assert "D1 groups dummies and matched devices alike" in result.problems[0]
