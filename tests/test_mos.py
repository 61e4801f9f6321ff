# ==============================================================================
# test_mos.py  MOS rows, netlists and ringed cells
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from alrune.compiler.description import DescriptionError, MosDevice, load
from alrune.compiler.mos import MosError, build_mos_cell
from alrune.compiler.netlister import netlist
from alrune.devices import mos
from alrune.pdk import layer

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "description"
CELLS = ["hv_pair_nmos", "hv_pair_pmos", "hv_mirror_nmos", "hv_mirror_pmos"]


def device(name, d, s, g="G", dummy=False):
    return MosDevice(name, d, g, s, "B", dummy, 1.0, 0.5)


A  = device("A", "D1", "S")
B  = device("B", "D2", "S")
C  = device("C", "X", "Y")
DM = device("DM", "B", "B", g="B", dummy=True)


# ------------------------------------------------------------------------------
# Row plan
# ------------------------------------------------------------------------------

def test_abba_shares_every_strip():
    islands = mos.plan_row([A, B, B, A], 500)
    assert len(islands) == 1
    assert [strip.net for strip in islands[0].strips] == ["D1", "S", "D2", "S", "D1"]

    # one gate pitch inside an island, and the end strips hold Cnt.c
    gates = [finger.x for finger in islands[0].fingers]
    assert {b - a for a, b in zip(gates, gates[1:])} == {500 + mos.STRIP_INNER}
    assert gates[0] == mos.STRIP_END == 340
    assert islands[0].right == 4 * 500 + 3 * 380 + 2 * 340


def test_dummies_stand_on_their_own_islands():
    islands = mos.plan_row([DM, A, B, B, A, DM], 500)
    assert len(islands) == 3
    assert [len(island.fingers) for island in islands] == [1, 4, 1]
    assert islands[1].left - islands[0].right == 210
    assert islands[2].left - islands[1].right == 210
    assert [strip.net for strip in islands[0].strips] == ["B", "B"]


def test_mirror_groups_keep_one_diffusion():
    one = device("A", "G", "VDD")
    two = device("B", "D2", "VDD")
    three = device("C", "D3", "VDD")
    islands = mos.plan_row([one, one, two, two, three, three], 2000)
    assert len(islands) == 1
    assert [strip.net for strip in islands[0].strips] == ["VDD", "G", "VDD", "D2", "VDD", "D3", "VDD"]


def test_no_common_net_breaks_the_diffusion():
    islands = mos.plan_row([A, C], 500)
    assert len(islands) == 2
    assert [strip.net for strip in islands[1].strips] == ["X", "Y"]


def test_drains_face_each_other_across_a_break():
    for first, second in ((A, C), (C, A)):
        islands = mos.plan_row([first, second], 500)
        facing = (islands[0].strips[-1].net, islands[1].strips[0].net)
        assert facing == (first.d, second.d)


def test_a_dummy_may_face_either_terminal():
    islands = mos.plan_row([A, DM, C], 500)
    assert [strip.net for strip in islands[-1].strips] == ["Y", "X"]


def test_first_finger_turns_to_share():
    islands = mos.plan_row([A, device("E", "S", "Z")], 500)
    assert len(islands) == 1
    assert [strip.net for strip in islands[0].strips] == ["D1", "S", "Z"]


def gate_centres(islands, length):
    return [(finger.device.name, finger.x + length / 2) for island in islands for finger in island.fingers]


def island_letters(islands):
    return ["".join(finger.device.name for finger in island.fingers) for island in islands]


@pytest.mark.parametrize("row", [[A, B, C, A, B], [A, A, B, C], [B, A, A, B, B, A, A, B, A]])
def test_reversed_row_is_mirror_image(row):
    forward = mos.plan_row(row, 500)
    backward = mos.plan_row(row[::-1], 500)
    width = forward[-1].right
    assert backward[-1].right == width
    assert gate_centres(backward, 500) == [(name, width - x) for name, x in reversed(gate_centres(forward, 500))]


def test_mirror_row_breaks_both_sides_alike():
    # left to right this gave [A B][C C B][A A B][C C B][A]
    one, two, three = device("A", "G", "VSSA"), device("B", "D2", "VSSA"), device("C", "D3", "VSSA")
    row = [one, two, three, three, two, one, one, two, three, three, two, one]
    islands = mos.plan_row(row, 2000)
    assert island_letters(islands) == ["AB", "CC", "BAAB", "CC", "BA"]
    width = islands[-1].right
    assert [(island.left, island.right) for island in islands] == \
           [(width - island.right, width - island.left) for island in reversed(islands)]


def test_centre_finger_with_two_nets_stands_alone():
    # sharing the centre on one side only would move the B gate off centre
    islands = mos.plan_row([A, B, A], 500)
    assert island_letters(islands) == ["A", "B", "A"]
    assert islands[1].left + islands[1].right == islands[-1].right


def test_centre_dummy_shares_both_sides():
    islands = mos.plan_row([DM, DM, DM], 500)
    assert island_letters(islands) == ["DMDMDM"]


@pytest.mark.parametrize("kind, short, least", [("sg13_hv_nmos", 445, 450), ("sg13_hv_pmos", 395, 400)])
def test_channel_length_limit(kind, short, least):
    mos.check_size(kind, 1000, least)
    with pytest.raises(mos.RowError, match="below"):
        mos.check_size(kind, 1000, short)


def test_contacts_fill_a_strip():
    assert mos.contact_rows(300) == [150]
    assert mos.contact_rows(2000) == [150 + 340 * k for k in range(6)]
    with pytest.raises(mos.RowError):
        mos.contact_rows(290)


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_netlist_totals_fingers_and_drops_dummies():
    description = load(CASES / "good_mos.toml")
    lines = [line for line in netlist(description, "test").splitlines() if line and not line.startswith("*")]
    assert lines == [
        ".subckt mos_pair D1 D2 G S VSSA VDDA VSUB",
        "XMA D1 G S VSSA sg13_hv_nmos w=4u l=0.45u ng=2",
        "XMB D2 G S VSSA sg13_hv_nmos w=4u l=0.45u ng=2",
        ".ends mos_pair",
    ]


@pytest.mark.parametrize("cell", CELLS)
def test_committed_view_matches_build(cell):
    description = load(ROOT / "cells" / f"{cell}.toml")
    built = [line for line in netlist(description, "").splitlines() if not line.startswith("*")]
    committed = [line for line in (ROOT / "cells" / f"{cell}.spice").read_text().splitlines()
                 if not line.startswith("*")]
    assert built == committed


# ------------------------------------------------------------------------------
# Cells
# ------------------------------------------------------------------------------

def shapes(canvas, name, purpose="drawing"):
    return kdb.Region(canvas.cell.begin_shapes_rec(canvas.layout.find_layer(*layer(name, purpose))))


@pytest.mark.parametrize("cell", CELLS)
def test_cell_fingers_and_pins(cell):
    description = load(ROOT / "cells" / f"{cell}.toml")
    canvas = build_mos_cell(description)
    gates = shapes(canvas, "GatPoly") & shapes(canvas, "Activ")
    assert gates.count() == sum(grid.nrows * grid.ncols for grid in description.grids)

    # every gate under thick oxide, and every port pinned once on Metal3
    assert (gates - shapes(canvas, "ThickGateOx")).is_empty()
    index = canvas.layout.find_layer(*layer("Metal3", "pin"))
    pins = [text.text.string for text in canvas.cell.shapes(index).each(kdb.Shapes.STexts)]
    assert sorted(pins) == sorted(description.ports)


def test_isolated_pwell_sits_on_nbulay():
    canvas = build_mos_cell(load(ROOT / "cells" / "hv_pair_nmos.toml"))
    well = shapes(canvas, "NWell").merged()
    assert well.count() == 1 and well[0].holes() == 1
    hole = kdb.Region(kdb.Polygon(list(well[0].each_point_hole(0))))
    assert (hole - shapes(canvas, "nBuLay")).is_empty()
    assert (shapes(canvas, "GatPoly") - hole).is_empty()


def test_pair_gates_mirror_each_other():
    description = load(ROOT / "cells" / "hv_pair_nmos.toml")
    canvas = build_mos_cell(description)
    gates = shapes(canvas, "GatPoly") & shapes(canvas, "Activ")
    xs = sorted(polygon.bbox().center().x for polygon in gates.each())
    assert xs == sorted(-x for x in xs)


def test_missing_well_ring_is_refused():
    description = load(CASES / "good_mos.toml")
    description.rings = description.rings[1:]
    with pytest.raises(MosError, match="nwell ring"):
        build_mos_cell(description)


def test_body_off_the_well_net_is_refused():
    description = load(CASES / "good_mos.toml")
    description.devices["MA"].b = "VSUB"
    with pytest.raises(MosError, match="body VSUB"):
        build_mos_cell(description)


def test_bus_order_must_name_every_net():
    description = load(CASES / "good_mos.toml")
    description.buses = ["VSSA", "D1", "S", "D2", "G", "VDDA"]
    with pytest.raises(MosError, match="buses"):
        build_mos_cell(description)


def test_build_command_refuses_short_channel(tmp_path):
    text = (CASES / "good_mos.toml").read_text().replace("l      = 0.45", "l      = 0.44")
    path = tmp_path / "short.toml"
    path.write_text(text)
    done = subprocess.run([sys.executable, "-m", "alrune.compiler", "build", str(path),
                           "--gds", str(tmp_path / "cell.gds"), "--netlist", str(tmp_path / "cell.spice")],
                          capture_output=True, text=True, timeout=120)
    assert done.returncode == 2
    assert "Gat.a3" in done.stderr
    assert not (tmp_path / "cell.gds").exists()


def test_finger_width_limit():
    mos.check_size("sg13_hv_nmos", mos.FINGER_MAX, 500)
    with pytest.raises(mos.RowError, match="above the 10 um"):
        mos.check_size("sg13_hv_nmos", mos.FINGER_MAX + 5, 500)


# ------------------------------------------------------------------------------
# Described track orders, shields and full columns
# ------------------------------------------------------------------------------

def ordered(tmp_path, lines):
    """good_mos.toml with extra lines in its [cell] table."""
    text = (CASES / "good_mos.toml").read_text()
    path = tmp_path / "ordered.toml"
    path.write_text(text.replace('ports = ["D1", "D2", "G", "S", "VSSA", "VDDA", "VSUB"]\n',
                                 'ports = ["D1", "D2", "G", "S", "VSSA", "VDDA", "VSUB"]\n' + lines))
    return path


def metal2_tracks(canvas):
    """y centres of the Metal2 tracks, lowest first, with their spans."""
    found = {}
    for polygon in shapes(canvas, "Metal2").each():
        box = polygon.bbox()
        if box.height() == 400:
            found.setdefault(box.center().y, []).append((box.left, box.right))
    return dict(sorted(found.items()))


def test_strip_order_and_shield_track(tmp_path):
    description = load(ordered(tmp_path, 'strips = ["VSSA", "D1", "D2", "VSSA", "S"]\n'))
    assert description.strips == ["VSSA", "D1", "D2", "VSSA", "S"]
    shielded = metal2_tracks(build_mos_cell(description))
    plain = metal2_tracks(build_mos_cell(load(CASES / "good_mos.toml")))
    assert sum(map(len, shielded.values())) == sum(map(len, plain.values())) + 1


def test_shield_track_spans_its_net(tmp_path):
    canvas = build_mos_cell(load(ordered(tmp_path, 'strips = ["VSSA", "D1", "D2", "VSSA", "S"]\n')))
    spans = [span for found in metal2_tracks(canvas).values() for span in found]
    repeated = [span for span in set(spans) if spans.count(span) == 2]
    assert len(repeated) == 1


def test_strip_order_must_hold_every_strip_net(tmp_path):
    description = load(ordered(tmp_path, 'strips = ["VSSA", "D1", "D2"]\n'))
    with pytest.raises(MosError, match="strips in \\[cell\\] leaves out S"):
        build_mos_cell(description)


@pytest.mark.parametrize("lines, message", [
    ('strips = ["VSSA", "VSSA", "D1", "D2", "S"]\n', "neighbouring"),
    ('strips = ["VSSA", "D9", "D1", "D2", "S"]\n', "not a port"),
    ('strips = "VSSA"\n', "non-empty list"),
    ('strips = []\n', "non-empty list"),
    ('columns = "half"\n', "columns"),
])
def test_bad_track_order_is_refused(tmp_path, lines, message):
    with pytest.raises(DescriptionError, match=message):
        load(ordered(tmp_path, lines))


def test_shield_bus_is_joined_by_its_tracks(tmp_path):
    shielded = build_mos_cell(load(ordered(tmp_path, 'buses = ["VSSA", "D1", "D2", "VSSA", "S", "G", "VDDA", "VSUB"]\n')))
    plain = build_mos_cell(load(ordered(tmp_path, 'buses = ["VSSA", "D1", "D2", "S", "G", "VDDA", "VSUB"]\n')))
    assert shapes(shielded, "Metal3").count() == shapes(plain, "Metal3").count() + 1

    # one more Via2 on every VSSA track, the gate track of the dummy among them
    vssa_tracks = 2
    assert shapes(shielded, "Via2").count() == shapes(plain, "Via2").count() + vssa_tracks


def test_full_columns_reach_the_top_track(tmp_path):
    own = build_mos_cell(load(ordered(tmp_path, 'strips = ["VSSA", "D1", "D2", "S"]\n')))
    full = build_mos_cell(load(ordered(tmp_path, 'strips = ["VSSA", "D1", "D2", "S"]\ncolumns = "full"\n')))
    top = max(y for y in metal2_tracks(full))
    columns = [polygon.bbox() for polygon in shapes(full, "Metal1").each() if polygon.bbox().width() == mos.COLUMN]
    assert columns and all(box.top > top for box in columns)
    short = [polygon.bbox() for polygon in shapes(own, "Metal1").each() if polygon.bbox().width() == mos.COLUMN]
    assert any(box.top < top for box in short)
