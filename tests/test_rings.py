# ==============================================================================
# test_rings.py  Guard ring check on drawn and compiled rings
# ==============================================================================

import importlib.util
import re
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import pytest

from alrune.compiler.description import load
from alrune.checks.rings import measure, report
from alrune.pdk import layer, layers, rule
from check_helpers import BAD_GDS, CONTACT, DBU, ROOT, VIA, bad_gds, last_line, run_module

CASES = ROOT / "tests" / "cases" / "rings"

_spec = importlib.util.spec_from_file_location("nbulay_cases", CASES / "nbulay_cases.py")
nbulay_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(nbulay_cases)

NMOS     = (("nwell", "VDDA", "VSSA"), ("psub", "VSUB", None))
PMOS     = (("ntap", "VDDA", None), ("psub", "VSUB", None))
TWO_PSUB = (("psub", "VSUB", None), ("psub", "VSUB", None))

# ------------------------------------------------------------------------------
# Ring drawing
# ------------------------------------------------------------------------------
# Sizes in dbu at 1 nm. One row of gates sits at the origin. Each tap ring is
# an Activ band with a Metal1 band over it and a row of Cont along every side,
# tied from its west side by Via1, a Metal2 stub and Via2 to a Metal3 bus that
# carries the net's pin label. An nwell ring is an NWell band holding an n+
# tap, over nBuLay that covers the hole and reaches 2 um under the band, with
# the p-well tap inside.

PITCH   = 1500
LENGTH  = 500
BAND    = 1000
SPACE   = 2500
WELL    = 3000
STUB    = 400
BUS     = 600
UNUSED  = (max(number for number, _ in layers().values()) + 1, 0)

BAND_NOTE = "ring 1 nwell VDDA nBuLay leaves {} um2 of the NWell band within 0.62 um of the hole uncovered (nmosi.d)"


@dataclass
class Drawing:
    path:  Path
    bands: dict
    vias:  dict


class Sheet:
    def __init__(self, name, nested):
        self.layout = kdb.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.cell = self.top
        if nested:
            self.cell = self.layout.create_cell("rings")
            self.top.insert(kdb.CellInstArray(self.cell.cell_index(), kdb.Trans()))

    def box(self, name, box):
        self.cell.shapes(self.layout.layer(*layer(name))).insert(box)

    def frame(self, name, outer, width):
        inner = outer.enlarged(-width, -width)
        self.box(name, kdb.Box(outer.left, inner.top, outer.right, outer.top))
        self.box(name, kdb.Box(outer.left, outer.bottom, outer.right, inner.bottom))
        self.box(name, kdb.Box(outer.left, inner.bottom, inner.left, inner.top))
        self.box(name, kdb.Box(inner.right, inner.bottom, outer.right, inner.top))

    def tap(self, outer, p_type):
        self.frame("Activ", outer, BAND)
        self.frame("Metal1", outer, BAND)
        if p_type:
            self.frame("pSD", outer.enlarged(200, 200), BAND + 400)

        # Contacts along the centre line, corners left out
        half = BAND // 2
        for x in range(outer.left + BAND + 300, outer.right - BAND - 300, 500):
            for y in (outer.top - half, outer.bottom + half):
                self.box("Cont", kdb.Box(x, y, x, y).enlarged(CONTACT // 2, CONTACT // 2))
        for y in range(outer.bottom + BAND + 300, outer.top - BAND - 300, 500):
            for x in (outer.left + half, outer.right - half):
                self.box("Cont", kdb.Box(x, y, x, y).enlarged(CONTACT // 2, CONTACT // 2))

    def gate(self, x, p_type):
        self.box("Activ", kdb.Box(x - 500, -2500, x + 500, 2500))
        self.box("GatPoly", kdb.Box(x - LENGTH // 2, -2700, x + LENGTH // 2, 2700))
        if p_type:
            self.box("pSD", kdb.Box(x - 800, -2800, x + 800, 2800))


def draw(path, name, rings, gates=6, outside=0, tie=None, nested=False, reach=WELL - 1000):
    """Draw a row of gates inside rings given innermost first as (kind, supply, well).

    reach is how far nBuLay runs under the NWell band from its hole, in dbu.
    """
    tie = tie or {}
    sheet = Sheet(name, nested)
    p_type = rings[0][0] == "ntap"
    inside = gates - outside
    for index in range(inside):
        sheet.gate(round((index - (inside - 1) / 2) * PITCH), p_type)

    # Rings, innermost first
    taps, bands = [], {}
    hx, hy = inside * PITCH // 2 + 2000, 4500
    for kind, supply, well in rings:
        if kind in ("psub", "ntap"):
            outer = kdb.Box(-hx - BAND, -hy - BAND, hx + BAND, hy + BAND)
            sheet.tap(outer, kind == "psub")
            name = kind if kind not in bands else f"{kind}2"
            bands[name] = (outer, BAND)
            taps.append((name, outer, supply))
            hx, hy = hx + BAND + SPACE, hy + BAND + SPACE
            if kind == "ntap":
                sheet.box("NWell", outer.enlarged(1000, 1000))
                hx, hy = hx + 1000, hy + 1000
            continue

        # nwell: p-well tap, NWell band with its n+ tap, nBuLay under the hole
        outer = kdb.Box(-hx - BAND, -hy - BAND, hx + BAND, hy + BAND)
        sheet.tap(outer, True)
        bands["p+ tap"] = (outer, BAND)
        taps.append(("p+ tap", outer, well))
        hx, hy = hx + BAND + 2000, hy + BAND + 2000
        outer = kdb.Box(-hx - WELL, -hy - WELL, hx + WELL, hy + WELL)
        sheet.frame("NWell", outer, WELL)
        sheet.tap(outer.enlarged(-1000, -1000), False)
        sheet.box("nBuLay", outer.enlarged(reach - WELL, reach - WELL))
        bands["nwell"] = (outer, WELL)
        bands["n+ tap"] = (outer.enlarged(-1000, -1000), BAND)
        taps.append(("nwell", outer.enlarged(-1000, -1000), supply))
        hx, hy = hx + WELL + SPACE, hy + WELL + SPACE

    for index in range(outside):
        sheet.gate(hx + 2000 + index * PITCH, p_type)

    # Ties to one Metal3 bus a net
    nets = list(dict.fromkeys(tie.get(name, net) for name, _, net in taps))
    vias = {}
    for index, (name, outer, net) in enumerate(taps):
        net = tie.get(name, net)
        x, y = outer.left + BAND // 2, -3000 + index * 1000
        bus = -hx - 1500 - nets.index(net) * 1500
        vias[name] = kdb.Box(x, y, x, y).enlarged(VIA // 2, VIA // 2)
        sheet.box("Via1", vias[name])
        sheet.box("Metal2", kdb.Box(bus - STUB, y - STUB // 2, x + STUB, y + STUB // 2))
        sheet.box("Via2", kdb.Box(bus, y, bus, y).enlarged(VIA // 2, VIA // 2))
    for index, net in enumerate(nets):
        bus = -hx - 1500 - index * 1500
        sheet.box("Metal3", kdb.Box(bus - BUS // 2, -hy, bus + BUS // 2, hy))
        text = sheet.layout.layer(*layer("Metal3", "pin"))
        sheet.top.shapes(text).insert(kdb.Text(net, kdb.Trans(bus, -hy + 300)))

    sheet.layout.write(str(path))
    return Drawing(Path(path), bands, vias)


# ------------------------------------------------------------------------------
# Layout edits
# ------------------------------------------------------------------------------

def side(band, where):
    """The band of one side of a ring, corners left out."""
    outer, width = band
    inner = outer.enlarged(-width, -width)
    return {
        "north": kdb.Box(inner.left, inner.top, inner.right, outer.top),
        "south": kdb.Box(inner.left, outer.bottom, inner.right, inner.bottom),
        "east":  kdb.Box(inner.right, inner.bottom, outer.right, inner.top),
        "west":  kdb.Box(outer.left, inner.bottom, inner.left, inner.top),
    }[where]


def slit(band, where, gap):
    """A box of gap dbu that crosses one side of a ring at its middle."""
    part = side(band, where)
    centre = part.center()
    if where in ("north", "south"):
        return kdb.Box(centre.x - gap // 2, part.bottom - 300, centre.x + gap // 2, part.top + 300)
    return kdb.Box(part.left - 300, centre.y - gap // 2, part.right + 300, centre.y + gap // 2)


def edit(path, box, cut=(), drop=(), flat=True):
    """Cut a box out of layers, and drop every shape of other layers that it touches.

    With flat False only the top cell's own shapes are edited and the placed
    cells are kept.
    """
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    if flat:
        layout.flatten(top.cell_index(), -1, True)
    for name in cut + drop:
        shapes = top.shapes(layout.layer(*layer(name)))
        region = kdb.Region(shapes)
        region = region - kdb.Region(box) if name in cut else region.not_interacting(kdb.Region(box))
        shapes.clear()
        shapes.insert(region)
    layout.write(str(path))


def move(path, name, target):
    layout = kdb.Layout()
    layout.read(str(path))
    layout.move_layer(layout.layer(*layer(name)), layout.layer(*target))
    layout.write(str(path))


def relabel(path, old, new):
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    shapes = top.shapes(layout.layer(*layer("Metal3", "pin")))
    for shape in shapes.each(kdb.Shapes.STexts):
        if shape.text.string == old:
            shape.text = kdb.Text(new, shape.text.trans)
    layout.write(str(path))


def run(*paths, env=None):
    return run_module("alrune.checks.rings", *paths, env=env)


def verdict(description, gds):
    return last_line(report(measure(description, gds)))


# ------------------------------------------------------------------------------
# Passing rings
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case, name, rings, count", [("nmos.toml",     "ring_nmos", NMOS,     3),
                                                      ("pmos.toml",     "ring_pmos", PMOS,     2),
                                                      ("two_psub.toml", "ring_two",  TWO_PSUB, 2)])
def test_correct_rings_pass(tmp_path, case, name, rings, count):
    drawing = draw(tmp_path / "cell.gds", name, rings)
    result = measure(CASES / case, drawing.path)
    assert result.passed, result.problems
    assert len(result.guards) == count
    assert all(guard.gates == 6 for guard in result.guards)
    assert report(result).splitlines()[-1].startswith("rings: PASS")


def test_guard_lines_name_each_ring(tmp_path):
    drawing = draw(tmp_path / "nmos.gds", "ring_nmos", NMOS)
    lines = report(measure(CASES / "nmos.toml", drawing.path)).splitlines()
    assert [line.split("  ")[0].strip() for line in lines[:3]] == [
        "ring_nmos ring 1 nwell VDDA", "ring_nmos ring 1 p+ tap VSSA", "ring_nmos ring 2 psub VSUB"]
    assert "NWell closed  Activ NOT pSD closed  Metal1 closed" in lines[0]
    assert "tie VSSA" in lines[1]
    assert lines[3] == "worst gap 0.000 um, every ring layer closed"


def test_hierarchical_layout_passes(tmp_path):
    # A label inside the subcell is not a port of the cell and must not count
    drawing = draw(tmp_path / "nmos.gds", "ring_nmos", NMOS, nested=True)
    layout = kdb.Layout()
    layout.read(str(drawing.path))
    point = drawing.vias["psub"].center()
    layout.cell("rings").shapes(layout.layer(*layer("Metal1", "pin"))).insert(kdb.Text("VDDA", kdb.Trans(point)))
    layout.write(str(drawing.path))
    result = measure(CASES / "nmos.toml", drawing.path)
    assert result.passed, result.problems


def test_command_line_passes_two_cells(tmp_path):
    nmos = draw(tmp_path / "nmos.gds", "ring_nmos", NMOS)
    pmos = draw(tmp_path / "pmos.gds", "ring_pmos", PMOS)
    code, output = run(CASES / "nmos.toml", nmos.path, CASES / "pmos.toml", pmos.path)
    assert code == 0, output
    assert last_line(output).startswith("rings: PASS 5 rings in 2 cells")


# ------------------------------------------------------------------------------
# Cut rings
# ------------------------------------------------------------------------------

def test_diffusion_cut_under_metal_fails(tmp_path):
    drawing = draw(tmp_path / "nmos.gds", "ring_nmos", NMOS)
    edit(drawing.path, side(drawing.bands["psub"], "north"), cut=("Activ",), drop=("Cont",))
    line = verdict(CASES / "nmos.toml", drawing.path)
    assert line.startswith("rings: FAIL")
    assert "ring 2 psub VSUB Activ AND pSD open" in line
    assert "ring 2 psub VSUB has no Cont on the north side" in line
    assert "Metal1 open" not in line


@pytest.mark.parametrize("cut", [("NWell",), ("NWell", "Activ")])
def test_nwell_gap_bridged_by_metal_fails(tmp_path, cut):
    drawing = draw(tmp_path / "nmos.gds", "ring_nmos", NMOS)
    edit(drawing.path, slit(drawing.bands["nwell"], "east", 1000), cut=cut, drop=("Cont",))
    line = verdict(CASES / "nmos.toml", drawing.path)
    assert line.startswith("rings: FAIL")
    assert "ring 1 nwell VDDA NWell open, gap 1.000 um" in line


def test_contacts_missing_on_one_side_fail(tmp_path):
    drawing = draw(tmp_path / "pmos.gds", "ring_pmos", PMOS)
    edit(drawing.path, side(drawing.bands["ntap"], "west"), drop=("Cont",))
    line = verdict(CASES / "pmos.toml", drawing.path)
    assert line == "rings: FAIL ring 1 ntap VDDA has no Cont on the west side"


@pytest.mark.parametrize("order, worst", [((2000, 5000), "ring 2 psub VSUB"), ((5000, 2000), "ring 1 psub VSUB")])
def test_report_names_worst_gap(tmp_path, order, worst):
    drawing = draw(tmp_path / "two.gds", "ring_two", TWO_PSUB)
    for band, gap in zip(("psub", "psub2"), order):
        edit(drawing.path, slit(drawing.bands[band], "north", gap), cut=("Activ",))
    text = report(measure(CASES / "two_psub.toml", drawing.path))
    assert f"worst gap ring_two {worst} Activ AND pSD 5.000 um" in text
    assert "Activ AND pSD open, gap 2.000 um" in last_line(text)
    assert last_line(text).startswith("rings: FAIL")


def test_metal_cut_reports_its_own_gap(tmp_path):
    drawing = draw(tmp_path / "pmos.gds", "ring_pmos", PMOS)
    edit(drawing.path, slit(drawing.bands["psub"], "south", 3000), cut=("Metal1",))
    text = report(measure(CASES / "pmos.toml", drawing.path))
    assert "worst gap ring_pmos ring 2 psub VSUB Metal1 3.000 um" in text
    assert "ring 2 psub VSUB Metal1 open, gap 3.000 um" in last_line(text)


# ------------------------------------------------------------------------------
# Ties
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("tap, name", [("psub", "ring 2 psub VSUB"), ("nwell", "ring 1 nwell VDDA"),
                                       ("p+ tap", "ring 1 p+ tap VSSA")])
def test_untied_ring_fails(tmp_path, tap, name):
    drawing = draw(tmp_path / "nmos.gds", "ring_nmos", NMOS)
    edit(drawing.path, drawing.vias[tap], drop=("Via1",))
    line = verdict(CASES / "nmos.toml", drawing.path)
    assert line == f"rings: FAIL {name} Metal1 is untied, no label on its net"


def test_ring_on_wrong_supply_fails(tmp_path):
    drawing = draw(tmp_path / "nmos.gds", "ring_nmos", NMOS, tie={"psub": "VSSA"})
    line = verdict(CASES / "nmos.toml", drawing.path)
    assert line == "rings: FAIL ring 2 psub VSUB is tied to VSSA, not VSUB"


def test_relabelled_bus_fails(tmp_path):
    drawing = draw(tmp_path / "pmos.gds", "ring_pmos", PMOS)
    relabel(drawing.path, "VSUB", "VDDA")
    line = verdict(CASES / "pmos.toml", drawing.path)
    assert line == "rings: FAIL ring 2 psub VSUB is tied to VDDA, not VSUB; label VDDA on 2 separate nets"


def test_label_on_untied_ring_fails(tmp_path):
    # The ring carries its own VSUB label but has lost its Via1 to the bus
    drawing = draw(tmp_path / "pmos.gds", "ring_pmos", PMOS)
    edit(drawing.path, drawing.vias["psub"], drop=("Via1",))
    layout = kdb.Layout()
    layout.read(str(drawing.path))
    point = drawing.vias["psub"].center()
    layout.top_cell().shapes(layout.layer(*layer("Metal1", "pin"))).insert(kdb.Text("VSUB", kdb.Trans(point)))
    layout.write(str(drawing.path))
    line = verdict(CASES / "pmos.toml", drawing.path)
    assert line == "rings: FAIL label VSUB on 2 separate nets"


# ------------------------------------------------------------------------------
# Wells, gates and extra rings
# ------------------------------------------------------------------------------

def test_nbulay_short_of_hole_fails(tmp_path):
    drawing = draw(tmp_path / "nmos.gds", "ring_nmos", NMOS)
    edit(drawing.path, side(drawing.bands["nwell"], "north").enlarged(0, 4000), cut=("nBuLay",))
    line = verdict(CASES / "nmos.toml", drawing.path)
    assert line.startswith("rings: FAIL ring 1 nwell VDDA nBuLay leaves")
    assert "of the NWell hole uncovered" in line


@pytest.mark.parametrize("short, words", [(0, "rings: PASS"), (1, "rings: FAIL " + BAND_NOTE.format("0.365"))],
                         ids=["at nmosi.d", "one grid step short"])
def test_nbulay_reach_under_band(tmp_path, short, words):
    reach = round((rule("nmosi.d") - short * rule("Grid")) / DBU)
    drawing = draw(tmp_path / "nmos.gds", "ring_nmos", NMOS, reach=reach)
    assert verdict(CASES / "nmos.toml", drawing.path).startswith(words)


def test_nwell_band_narrower_than_nmosi_d_fails(tmp_path):
    drawing = draw(tmp_path / "nmos.gds", "ring_nmos", NMOS)
    outer, width = drawing.bands["nwell"]
    hole = outer.enlarged(-width, -width)
    edit(drawing.path, kdb.Box(outer.left - 300, outer.bottom - 300, hole.left - 615, outer.top + 300), cut=("NWell",))
    line = verdict(CASES / "nmos.toml", drawing.path)
    assert "ring 1 nwell VDDA NWell band is narrower than 0.62 um next to the hole, 0.081 um2 short (nmosi.d)" in line


def test_missing_nbulay_fails(tmp_path):
    drawing = draw(tmp_path / "nmos.gds", "ring_nmos", NMOS)
    move(drawing.path, "nBuLay", UNUSED)
    line = verdict(CASES / "nmos.toml", drawing.path)
    assert line.startswith("rings: FAIL ring 1 nwell VDDA nBuLay leaves 285.000 um2 of the NWell hole uncovered")
    assert "of the NWell band within 0.62 um of the hole uncovered (nmosi.d)" in line
    assert "ring 1 p+ tap VSSA lies outside nBuLay" in line


def test_ntap_hole_outside_nwell_fails(tmp_path):
    drawing = draw(tmp_path / "pmos.gds", "ring_pmos", PMOS)
    outer, _ = drawing.bands["ntap"]
    edit(drawing.path, kdb.Box(outer.left - 2000, 0, outer.right + 2000, outer.top + 2000), cut=("NWell",))
    line = verdict(CASES / "pmos.toml", drawing.path)
    assert "ring 1 ntap VDDA NWell leaves" in line


def test_gate_outside_ring_fails(tmp_path):
    drawing = draw(tmp_path / "nmos.gds", "ring_nmos", NMOS, outside=1)
    line = verdict(CASES / "nmos.toml", drawing.path)
    assert line.startswith("rings: FAIL")
    for name in ("ring 1 nwell VDDA", "ring 1 p+ tap VSSA", "ring 2 psub VSUB"):
        assert f"{name} holds 5 gates, 6 expected" in line


def test_gate_outside_with_full_count_inside_fails(tmp_path):
    drawing = draw(tmp_path / "nmos.gds", "ring_nmos", NMOS, gates=7, outside=1)
    line = verdict(CASES / "nmos.toml", drawing.path)
    assert line == "rings: FAIL 7 gates in the cell, 6 described"


def test_extra_ring_fails(tmp_path):
    drawing = draw(tmp_path / "pmos.gds", "ring_pmos", PMOS)
    line = verdict(CASES / "ntap_only.toml", drawing.path)
    assert line.startswith("rings: FAIL extra closed Activ AND pSD ring at (0.000, 0.000) um")


# ------------------------------------------------------------------------------
# Wrong layers and unreadable inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name, target, words", [
    ("pSD",    UNUSED,           "ring 2 psub VSUB not found, no Activ AND pSD ring"),
    ("Activ",  UNUSED,           "ring 1 ntap VDDA not found, no Activ NOT pSD ring"),
    ("Metal1", layer("Metal2"),  "ring 1 ntap VDDA has no Metal1 ring"),
])
def test_wrong_layer_number_fails(tmp_path, name, target, words):
    drawing = draw(tmp_path / "pmos.gds", "ring_pmos", PMOS)
    move(drawing.path, name, target)
    code, output = run(CASES / "pmos.toml", drawing.path)
    assert code == 1
    assert last_line(output).startswith("rings: FAIL")
    assert words in last_line(output)


def test_empty_layout_fails(tmp_path):
    layout = kdb.Layout()
    layout.create_cell("ring_nmos")
    layout.write(str(tmp_path / "empty.gds"))
    line = verdict(CASES / "nmos.toml", tmp_path / "empty.gds")
    assert line == ("rings: FAIL ring 1 nwell VDDA not found, no NWell ring; "
                    "ring 1 p+ tap VSSA not found, its NWell ring is missing; "
                    "ring 2 psub VSUB not found, no Activ AND pSD ring outside the NWell rings; "
                    "0 gates in the cell, 6 described")


@pytest.mark.parametrize("kind", BAD_GDS)
def test_bad_gds_fails(tmp_path, kind):
    code, output = run(CASES / "nmos.toml", bad_gds(tmp_path, kind, 11))
    assert code == 1
    assert last_line(output).startswith(f"rings: FAIL {BAD_GDS[kind]}")


def test_one_bad_cell_fails_the_run(tmp_path):
    nmos = draw(tmp_path / "nmos.gds", "ring_nmos", NMOS)
    code, output = run(CASES / "nmos.toml", nmos.path, CASES / "pmos.toml", tmp_path / "absent.gds")
    assert code == 1
    assert last_line(output).startswith("rings: FAIL ring_pmos: GDS file not found")


@pytest.mark.parametrize("case, name, rings, words", [
    ("no_rings.toml", "ring_pmos", PMOS, f"{CASES / 'no_rings.toml'} describes no [[ring]]"),
    ("nmos.toml",     "other",     NMOS, "top cell ring_nmos not found"),
], ids=["no rings", "no top cell"])
def test_description_not_matching_layout_fails(tmp_path, case, name, rings, words):
    drawing = draw(tmp_path / "cell.gds", name, rings)
    assert verdict(CASES / case, drawing.path).startswith(f"rings: FAIL {words}")


def test_bad_description_fails(tmp_path):
    drawing = draw(tmp_path / "pmos.gds", "ring_pmos", PMOS)
    code, output = run(CASES / "bad_kind.toml", drawing.path)
    assert code == 1
    assert last_line(output).startswith("rings: FAIL bad description")


def test_missing_kit_fails(tmp_path):
    drawing = draw(tmp_path / "pmos.gds", "ring_pmos", PMOS)
    code, output = run(CASES / "pmos.toml", drawing.path, env={"PDK_ROOT": str(tmp_path)})
    assert code == 1
    assert last_line(output).startswith("rings: FAIL kit error")


def test_crash_fails(tmp_path, monkeypatch, capsys):
    from alrune.checks import rings

    def crash(*args):
        raise RuntimeError("extraction stopped")

    drawing = draw(tmp_path / "pmos.gds", "ring_pmos", PMOS)
    monkeypatch.setattr(rings, "_check", crash)
    assert rings.main([str(CASES / "pmos.toml"), str(drawing.path)]) == 1
    assert last_line(capsys.readouterr().out) == "rings: FAIL internal error, RuntimeError: extraction stopped"


@pytest.mark.parametrize("args", [(), ("one.toml",), ("one.toml", "one.gds", "two.toml")])
def test_usage_error(args):
    code, output = run(*args)
    assert code == 2
    assert last_line(output).startswith("rings: FAIL expected pairs")


# ------------------------------------------------------------------------------
# Compiled cells
# ------------------------------------------------------------------------------

# Realistic faults are cut into the compiler's own output. The rings are found
# by their geometry here, so these tests follow changes of the compiler's sizes.

CELLS = sorted((ROOT / "cells").glob("hv_*.toml"))


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    from alrune.compiler import description as spec
    from alrune.compiler.mos import build_mos_cell
    folder = tmp_path_factory.mktemp("compiled")
    built = {}
    for description in CELLS:
        built[description.stem] = folder / f"{description.stem}.gds"
        build_mos_cell(spec.load(description)).layout.write(str(built[description.stem]))
    return built


def copy_of(compiled, name, tmp_path):
    path = tmp_path / f"{name}.gds"
    path.write_bytes(compiled[name].read_bytes())
    return path


def closed_bands(path, first, second=None):
    """(outer box, width) of every one-hole polygon of a layer or of two layers' AND, innermost first."""
    layout = kdb.Layout()
    layout.read(str(path))
    top = layout.top_cell()

    def region(name):
        return kdb.Region(top.begin_shapes_rec(layout.layer(*layer(name)))).merged()

    shapes = region(first) & region(second) if second else region(first)
    found = []
    for polygon in shapes.each():
        if polygon.holes() == 1:
            box, hole = polygon.bbox(), kdb.Region(polygon).holes().bbox()
            found.append((box, hole.left - box.left))
    return sorted(found, key=lambda band: band[0].area())


@pytest.mark.parametrize("description", CELLS, ids=lambda path: path.stem)
def test_compiled_cell_passes(compiled, description):
    result = measure(description, compiled[description.stem])
    assert result.passed, result.problems
    assert result.guards and all(guard.gates == guard.guarded > 0 for guard in result.guards)


def test_compiled_cells_pass_in_one_run(compiled):
    args = [item for path in CELLS for item in (path, compiled[path.stem])]
    code, output = run(*args)
    assert code == 0, output
    assert last_line(output).startswith(f"rings: PASS 10 rings in {len(CELLS)} cells")


def test_compiled_diffusion_cut_under_metal_fails(compiled, tmp_path):
    gds = copy_of(compiled, "hv_pair_nmos", tmp_path)
    psub = closed_bands(gds, "Activ", "pSD")[-1]
    edit(gds, side(psub, "north"), cut=("Activ",), drop=("Cont",))
    line = verdict(ROOT / "cells" / "hv_pair_nmos.toml", gds)
    assert "ring 2 psub VSUB Activ AND pSD open" in line
    assert "Metal1 open" not in line


def test_compiled_nwell_gap_bridged_by_metal_fails(compiled, tmp_path):
    gds = copy_of(compiled, "hv_mirror_nmos", tmp_path)
    nwell = closed_bands(gds, "NWell")[0]
    edit(gds, slit(nwell, "west", 1000), cut=("NWell", "Activ"), drop=("Cont",))
    line = verdict(ROOT / "cells" / "hv_mirror_nmos.toml", gds)
    assert "ring 1 nwell VDDA NWell open, gap 1.000 um" in line
    assert "Metal1 open" not in line


@pytest.mark.parametrize("cell, band, name", [("hv_pair_nmos", 2, "ring 2 psub VSUB"),
                                              ("hv_mirror_nmos", 1, "ring 1 nwell VDDA"),
                                              ("hv_pair_pmos", 0, "ring 1 ntap VDDA")])
def test_compiled_tie_cut_fails(compiled, tmp_path, cell, band, name):
    # Activ rings from the inside out: the p-well tap, the n+ tap, the p+ ring
    gds = copy_of(compiled, cell, tmp_path)
    edit(gds, side(closed_bands(gds, "Activ")[band], "south"), drop=("Via1",))
    line = verdict(ROOT / "cells" / f"{cell}.toml", gds)
    assert line == f"rings: FAIL {name} Metal1 is untied, no label on its net"


def test_compiled_wrong_supply_fails(compiled, tmp_path):
    gds = copy_of(compiled, "hv_pair_pmos", tmp_path)
    relabel(gds, "VSUB", "S")
    line = verdict(ROOT / "cells" / "hv_pair_pmos.toml", gds)
    assert "ring 2 psub VSUB is tied to S, not VSUB" in line


@pytest.mark.parametrize("case, cell, area", [("slot", "hv_pair_nmos", "0.620"), ("hole_only", "hv_mirror_nmos", None)])
def test_compiled_nbulay_short_of_band_fails(compiled, tmp_path, case, cell, area):
    gds = nbulay_cases.write(case, compiled[cell], tmp_path / f"{cell}.gds")
    problems = measure(ROOT / "cells" / f"{cell}.toml", gds).problems
    found = [re.sub(r"\d+\.\d{3} um2", "{} um2", problem) for problem in problems]
    assert found == [BAND_NOTE], problems
    assert area is None or f"leaves {area} um2" in problems[0]


@pytest.mark.parametrize("name, words", [("pSD",    "ring 2 psub VSUB not found"),
                                         ("NWell",  "ring 1 nwell VDDA not found"),
                                         ("nBuLay", "ring 1 nwell VDDA nBuLay leaves")])
def test_compiled_wrong_layer_fails(compiled, tmp_path, name, words):
    gds = copy_of(compiled, "hv_mirror_nmos", tmp_path)
    move(gds, name, UNUSED)
    code, output = run(ROOT / "cells" / "hv_mirror_nmos.toml", gds)
    assert code == 1
    assert words in last_line(output)


# ------------------------------------------------------------------------------
# Placed blocks
# ------------------------------------------------------------------------------
# The OTA places ota_amp and ota_cmfb inside one p+ ring of its own, tied to
# VSUB by the ring_tie route. ota_amp draws no ring.

OTA = ROOT / "cells" / "ota.toml"


def build_block(description, folder):
    from alrune.compiler import description as spec
    from alrune.compiler.assembler import build_cell
    built = {}
    build_cell(spec.load(description), built)
    paths = {}
    for name, (canvas, _) in built.items():
        paths[name] = folder / f"{name}.gds"
        canvas.layout.write(str(paths[name]))
    return paths


@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    return build_block(OTA, tmp_path_factory.mktemp("blocks"))


def test_block_ring_passes(blocks):
    result = measure(OTA, blocks["ota"])
    assert result.passed, result.problems
    [guard] = result.guards
    assert guard.name == "ring 1 psub VSUB"
    assert guard.gates == guard.guarded > 0
    assert guard.ties == [{"VSUB"}]
    assert all(guard.contacts[where] for where in ("north", "east", "south", "west"))


def test_block_and_grid_cells_pass_in_one_run(blocks, compiled):
    code, output = run(OTA, blocks["ota"], ROOT / "cells" / "hv_pair_nmos.toml", compiled["hv_pair_nmos"])
    assert code == 0, output
    assert last_line(output).startswith("rings: PASS 4 rings in 2 cells")


def test_block_without_rings_passes(blocks):
    code, output = run(ROOT / "cells" / "ota_amp.toml", blocks["ota_amp"])
    assert code == 0, output
    assert output.splitlines()[0] == "ota_amp no rings  block draws no [[ring]]"
    assert last_line(output) == "rings: PASS no rings in ota_amp, blocks without [[ring]]"


def test_block_without_rings_still_reads_its_layout(tmp_path):
    line = verdict(ROOT / "cells" / "ota_amp.toml", tmp_path / "absent.gds")
    assert line.startswith("rings: FAIL GDS file not found")


def test_block_ring_tie_removed_fails(tmp_path):
    # The description is rebuilt beside copies of the cells it places
    folder = tmp_path / "cells"
    folder.mkdir()
    for path in (ROOT / "cells").glob("*.toml"):
        (folder / path.name).write_text(path.read_text())
    text = OTA.read_text()
    untied = re.sub(r"^ring_tie = \[\n(?:.*\n)*?\]\n", "", text, flags=re.M)
    assert "ring_tie" in text and "ring_tie" not in untied
    (folder / "ota.toml").write_text(untied)

    gds = build_block(folder / "ota.toml", tmp_path)["ota"]
    line = verdict(folder / "ota.toml", gds)
    assert line == "rings: FAIL ring 1 psub VSUB Metal1 is untied, no label on its net"


def test_block_ring_slot_fails(blocks, tmp_path):
    gds = tmp_path / "ota.gds"
    gds.write_bytes(blocks["ota"].read_bytes())
    ring = closed_bands(gds, "Activ", "pSD")[-1]
    edit(gds, slit(ring, "west", 1000), cut=("Activ", "Metal1"), drop=("Cont",), flat=False)
    text = report(measure(OTA, gds))
    assert last_line(text) == ("rings: FAIL ring 1 psub VSUB Activ AND pSD open, gap 1.000 um; "
                               "ring 1 psub VSUB Metal1 open, gap 1.000 um")
    assert "worst gap ota ring 1 psub VSUB Activ AND pSD 1.000 um" in text


def test_block_instance_moved_out_fails(blocks, tmp_path):
    gds = tmp_path / "ota.gds"
    layout = kdb.Layout()
    layout.read(str(blocks["ota"]))
    top = layout.top_cell()
    for instance in top.each_inst():
        if layout.cell(instance.cell_index).name == "ota_cmfb":
            instance.transform(kdb.Trans(0, 40000))
    layout.write(str(gds))
    problems = measure(OTA, gds).problems
    x, y = load(OTA).instance("CMFB").at
    assert f"ring 1 psub VSUB finds no instance CMFB at ({x:.3f}, {y:.3f}) um" in problems
    assert any(re.fullmatch(r"ring 1 psub VSUB holds \d+ gates, \d+ expected", problem) for problem in problems)


def test_block_cell_reaching_past_the_ring_fails(blocks, tmp_path):
    gds = tmp_path / "ota.gds"
    layout = kdb.Layout()
    layout.read(str(blocks["ota"]))
    ring = layout.top_cell().bbox()
    layout.cell("ota_cmfb").shapes(layout.layer(*layer("Metal2"))).insert(
        kdb.Box(0, ring.top - 52000 + 2000, 1000, ring.top - 52000 + 3000))
    layout.write(str(gds))
    assert verdict(OTA, gds) == "rings: FAIL ring 1 psub VSUB does not enclose instance CMFB"
