# ==============================================================================
# test_assembler.py  Block assembler on placed descriptions
# ==============================================================================

import os
import re
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import klayout.db as kdb
import pytest

from alrune.compiler.assembler import AssemblyError, assemble, build_cell
from alrune.compiler.description import BlockRing, load
from alrune.compiler.netlister import netlist
from alrune.devices.geometry import nm
from alrune.pdk import layer

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases" / "assembly"
MIRROR = CASES / "hv_mirror_pmos.toml"


def run_build(description, folder, with_gds=True):
    gds, spice = folder / "block.gds", folder / "block.spice"
    command = [sys.executable, "-m", "alrune.compiler", "build", str(description), "--netlist", str(spice)]
    if with_gds:
        command += ["--gds", str(gds)]
    env = dict(os.environ, PYTHONPATH=str(ROOT) + os.pathsep + os.environ.get("PYTHONPATH", ""))
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, timeout=300)
    return done, gds, spice


def body(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


def mirror_pins():
    return {name: point for name, (_, point, _) in build_cell(load(MIRROR))[1].items()}


def region(layout, cell, name, purpose="drawing"):
    index = layout.find_layer(*layer(name, purpose))
    return kdb.Region() if index is None else kdb.Region(cell.shapes(index))


def square(x, y, half):
    return kdb.Region(kdb.Box(x - half, y - half, x + half, y + half))


# ------------------------------------------------------------------------------
# Good block
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def good_block(tmp_path_factory):
    folder = tmp_path_factory.mktemp("good_block")
    done, gds, spice = run_build(CASES / "good_block.toml", folder)
    assert done.returncode == 0, done.stderr
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.cell("good_block"), spice.read_text()


def test_instances_placed_with_their_transforms(good_block):
    layout, top, _ = good_block
    assert [cell.name for cell in layout.top_cells()] == ["good_block"]
    placed = sorted((inst.cell.name, str(inst.trans)) for inst in top.each_inst())
    assert placed == [
        ("cap_cmim_10x10", "r0 20000,-40000"),
        ("hv_mirror_pmos", "m90 60000,0"),
        ("hv_mirror_pmos", "r0 0,0"),
    ]


def test_ports_labelled_on_first_route(good_block):
    layout, top, _ = good_block
    pins = mirror_pins()
    expected = {
        "G":    (pins["G"][0], -15000),
        "OUT":  (pins["D2"][0], -17000),
        "VDDA": (pins["VDDA"][0], -19000),
        "VSUB": (pins["VSUB"][0], -21000),
    }
    index = layout.find_layer(*layer("Metal4", "pin"))
    labels = {shape.text.string: (shape.text.x, shape.text.y)
              for shape in top.shapes(index).each(kdb.Shapes.STexts)}
    assert labels == expected

    # every label sits on drawn Metal4
    metal = region(layout, top, "Metal4")
    for x, y in labels.values():
        assert not (square(x, y, 1) & metal).is_empty()


def test_vias_where_taps_meet_routes(good_block):
    layout, top, _ = good_block
    pins = mirror_pins()
    via3, via4 = region(layout, top, "Via3"), region(layout, top, "Via4")

    # Metal3 taps onto the Metal4 routes, M2 mirrored about x = 60 um
    routes = [("G", -15000, 800), ("D2", -17000, 1400), ("VDDA", -19000, 800), ("VSUB", -21000, 800)]
    feet = [(pins[pin][0], y, width) for pin, y, width in routes]
    feet += [(60000 - pins[pin][0], y, width) for pin, y, width in routes if pin != "VSUB"]
    crossings = kdb.Region()
    for x, y, width in feet:
        crossing = kdb.Region(kdb.Box(x - 400, y - width // 2, x + 400, y + width // 2))
        assert (via3 & crossing).merged().count() == 4, (x, y)
        crossings += crossing

    # the Metal5 tap of M2.VSUB: a stack at the pin, Via4 at the route
    x, y = 60000 - pins["VSUB"][0], pins["VSUB"][1]
    assert not (via3 & square(x, y, 300)).is_empty()
    assert not (via4 & square(x, y, 300)).is_empty()
    assert (via4 & square(x, -21000, 400)).merged().count() == 4
    crossings += square(x, y, 300)
    assert (via3 - crossings).is_empty()

    # TopMetal1 from the capacitor lands on the Metal4 OUT route
    x = region(layout, top, "TopMetal1").bbox().center().x
    assert not (region(layout, top, "TopVia1") & square(x, -17000, 700)).is_empty()


def test_netlist_ignores_routes(good_block, tmp_path):
    _, _, text = good_block
    assert body(text)[-5:] == [
        ".subckt good_block G OUT VDDA VSUB",
        "XM1 G OUT D3A VDDA VSUB hv_mirror_pmos",
        "XM2 G OUT D3B VDDA VSUB hv_mirror_pmos",
        "XC1 OUT DB cap_cmim w=10u l=10u",
        ".ends good_block",
    ]

    source = (CASES / "good_block.toml").read_text()
    bare = tmp_path / "good_block.toml"
    # without routes the block must also lose its placement, since its ports need routes
    kept = [line for line in source[:source.index("[[route]]")].splitlines()
            if not line.startswith(("at ", "orient "))]
    bare.write_text("\n".join(kept) + "\n")
    shutil.copy(MIRROR, tmp_path)
    assert not load(bare).routes
    assert body(netlist(load(bare), "make")) == body(text)


# ------------------------------------------------------------------------------
# Cases at their limits
# ------------------------------------------------------------------------------

EDGE = [
    "edge_width.toml",
    "edge_tap.toml",
    "edge_grid.toml",
    "edge_abut.toml",
    "edge_ring.toml",
]


@pytest.mark.parametrize("name", EDGE)
def test_edge_case_builds(name, tmp_path):
    done, gds, spice = run_build(CASES / name, tmp_path)
    assert done.returncode == 0, done.stderr
    assert gds.is_file() and spice.is_file()


def test_placed_block_needs_gds(tmp_path):
    done, _, _ = run_build(CASES / "good_block.toml", tmp_path, with_gds=False)
    assert done.returncode == 2
    assert "has a layout and needs --gds" in done.stderr
    assert list(tmp_path.iterdir()) == []


@pytest.mark.parametrize("name, sx, sy", [("orient_mx.toml", 1, -1), ("orient_my.toml", -1, 1)])
def test_mirrored_pins(name, sx, sy):
    straight = build_cell(load(CASES / "orient_r0.toml"))[1]
    mirrored = build_cell(load(CASES / name))[1]
    assert set(mirrored) == set(straight) == {"G", "D2", "D3", "VDDA", "VSUB"}
    for pin, (metal, (x, y), (x1, y1, x2, y2)) in straight.items():
        box = (min(sx * x1, sx * x2), min(sy * y1, sy * y2), max(sx * x1, sx * x2), max(sy * y1, sy * y2))
        assert mirrored[pin] == (metal, (sx * x, sy * y), box), pin


# ------------------------------------------------------------------------------
# Faults
# ------------------------------------------------------------------------------
# Most cases are good_block.toml with one fault. Route problems found while
# drawing are reported on the [[route]] line, reader problems on the key line.

BAD = [
    # file                           line  word
    ("bad_end_instance.toml",          60, "route end C9.top is on no pin, since there is no instance C9"),
    ("bad_end_pin.toml",               60, "route end C1.plus is on no pin, since C1 has no pin plus"),
    ("bad_end_nothing.toml",           31, "route end at 45, -15 um is on no pin, route or ring of net G"),
    ("bad_end_net.toml",               60, "route end C1.bottom is a pin of net DB, not OUT"),
    ("bad_end_net_point.toml",         66, "route end at 21.46, -3.65 um is on pin M1.D2 of net OUT"),
    ("bad_end_net_route.toml",         66, "route end at 25, -21 um is on a Metal4 wire of net VSUB"),
    ("bad_layer.toml",                 62, "layer 'Metal7'"),
    ("bad_topmetal2.toml",       62, "layer 'TopMetal2'"),
    ("bad_narrow_metal4.toml",         66, "width 0.19 um is under the 0.2 um minimum of Metal4"),
    ("bad_narrow_topmetal1.toml",      60, "width 1.63 um is under the 1.64 um minimum of TopMetal1"),
    ("bad_overlap.toml",               16, "instances M1 and M2 overlap"),
    ("bad_ring_short.toml",      30, "the ring does not enclose instance M1"),
    ("bad_ring_cross.toml",      30, "the ring crosses instance C1, which it does not name"),
    ("bad_tap_facing.toml",            31, "tap M1.G faces no segment of the route"),
    ("bad_diagonal.toml",              31, "from 20.26, -15 to 39.74, -15.1 um is neither horizontal nor vertical"),
    ("bad_off_grid.toml",              19, "at of instance M2 is off the 0.1 um placement grid"),
    ("bad_point_grid.toml",      35, "-15.003 um in point 1 of [[route]] 1 is off the 0.005 um drawing grid"),
    ("bad_missing_at.toml",            16, "instance M2 has no position"),
    ("bad_unplaced_routes.toml",       27, "routes and rings need placed instances"),
    ("bad_mos_placed.toml",            31, "sg13_hv_pmos MP has no layout of its own"),
    ("bad_port_route.toml",       7, "port VDDA has no route"),
    ("bad_syntax.toml",                35, "TOML syntax error"),
    ("bad_route_list.toml",             5, "routes must be written as [[route]] tables"),
    ("bad_route_width.toml",           63, 'width = "wide" in [[route]] 5 must be a positive number of um'),
    ("bad_taps_type.toml",       36, "taps"),
    ("bad_open_last.toml",             31, "route end at 45, -15 um is on no pin, route or ring of net G"),
    ("bad_open_second.toml",           60, "route end at 29.04, -25 um is on no pin, route or ring of net OUT"),
    ("bad_open_net.toml",              66, "route end at 20.4, -50 um is on no pin, route or ring of net DB"),
    ("bad_tap_narrow.toml",            38, "a tap 1.6 um wide is under the 1.64 um minimum of TopMetal1"),
    ("bad_tap_grid.toml",              44, "tap width 1.645 um of [[route]] 2 is not a whole number of 0.01 um"),
    ("bad_routes_group.toml",          51, "routes.caps must be a list of route tables"),
    ("bad_routes_width.toml",          47, 'width = "wide" in route 2 of routes.supplies must be a positive '
                                           'number of um'),
    ("bad_routes_end.toml",            47, "route end at 45, -21 um is on no pin, route or ring of net VSUB"),
    ("bad_routes_end.toml",      47, "route 2 of routes.supplies"),
]


@pytest.mark.parametrize("name, line, word", BAD)
def test_fault(name, line, word, tmp_path):
    path = CASES / name
    done, _, _ = run_build(path, tmp_path)
    assert done.returncode == 2, done.stderr
    assert done.stderr.startswith(f"error: {path}:{line}: "), done.stderr
    assert word in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_every_fault_listed():
    listed = {case.values[0] if hasattr(case, "marks") else case[0] for case in BAD}
    assert {path.name for path in CASES.glob("bad_*.toml")} == listed


def test_missing_description(tmp_path):
    path = CASES / "absent.toml"
    done, _, _ = run_build(path, tmp_path)
    assert done.returncode == 2
    assert done.stderr.startswith(f"error: {path}:0: cannot read the file")
    assert list(tmp_path.iterdir()) == []


def test_unplaced_block_has_no_layout():
    block = load(ROOT / "tests" / "cases" / "block" / "good_block.toml")
    with pytest.raises(AssemblyError, match="has no placement"):
        assemble(block)


# ------------------------------------------------------------------------------
# Rings in the assembler
# ------------------------------------------------------------------------------
# The reader refuses [[ring]] in a block, so these load each ring case without
# its ring and hand the ring to the assembler directly.

def ringed(name, folder):
    text = (CASES / name).read_text()
    cut = text.index("[[ring]]")
    path = folder / name
    path.write_text(text[:cut])
    shutil.copy(MIRROR, folder)
    block = load(path)
    ring = tomllib.loads(text)["ring"][0]
    line = text[:cut].count("\n") + 1
    block.rings.append(BlockRing(ring["kind"], ring["supply"], ring["encloses"], tuple(ring["box"]), line))
    return block


def test_ring_at_its_limits(tmp_path):
    canvas, _ = build_cell(ringed("edge_ring.toml", tmp_path))
    layout, top = canvas.layout, canvas.cell
    south = kdb.Region(kdb.Box(-20990, -4500, 27590, -4000))
    assert (south - region(layout, top, "Metal1")).is_empty()

    # the VSUB route drops onto the south band
    landing = square(mirror_pins()["VSUB"][0], -4250, 250)
    assert not (region(layout, top, "Via1") & landing).is_empty()
    assert not (region(layout, top, "Via2") & landing).is_empty()


@pytest.mark.parametrize("name, word", [
    ("bad_ring_short.toml", "the ring does not enclose instance M1"),
    ("bad_ring_cross.toml", "the ring crosses instance C1, which it does not name"),
])
def test_ring_fault_in_assembler(name, word, tmp_path):
    with pytest.raises(AssemblyError) as caught:
        build_cell(ringed(name, tmp_path))
    assert str(caught.value) == f"{tmp_path / name}:30: {word}"


# ------------------------------------------------------------------------------
# Ports that start in the open
# ------------------------------------------------------------------------------

def built(name, folder):
    done, gds, _ = run_build(CASES / name, folder)
    assert done.returncode == 0, done.stderr
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, layout.top_cell()


def labels(layout, cell):
    """(text, layer, purpose, x, y) of every label in a cell."""
    found = []
    for info in layout.layer_infos():
        for shape in cell.shapes(layout.find_layer(info)).each(kdb.Shapes.STexts):
            found.append((shape.text.string, info.layer, info.datatype, shape.text.x, shape.text.y))
    return sorted(found)


def test_port_route_starts_in_the_open(tmp_path):
    layout, top = built("good_open_start.toml", tmp_path)
    metal4 = layer("Metal4", "pin")
    assert ("G", *metal4, -30000, -15000) in labels(layout, top)
    assert build_cell(load(CASES / "good_open_start.toml"))[1]["G"][:2] == ("Metal4", (-30000, -15000))

    # the open end is drawn Metal4 with no via under it
    end = square(-30000, -15000, 400)
    assert (end - region(layout, top, "Metal4")).is_empty()
    for name in ("Via3", "Via4"):
        assert (region(layout, top, name) & square(-30000, -15000, 1000)).is_empty()


# ------------------------------------------------------------------------------
# Via stacks
# ------------------------------------------------------------------------------

def test_one_via_array_where_routes_end_on_each_other(tmp_path):
    # The Metal4 trunk ends on the Metal5 spine and the spine ends on the
    # trunk, both 1 um wide at C1.bottom, x = 0.4 um. A 1 um crossing holds
    # 2 x 2 Via4, and a second array would double the count.
    layout, top = built("good_crossing.toml", tmp_path)
    crossing = kdb.Region(kdb.Box(-100, -10500, 900, -9500))
    vias = region(layout, top, "Via4")
    assert (vias - crossing).is_empty()
    assert vias.count() == 4
    assert vias.merged().count() == 4


# ------------------------------------------------------------------------------
# Tap widths
# ------------------------------------------------------------------------------

def test_tap_table_gives_its_own_width(tmp_path):
    layout, top = built("good_tap_width.toml", tmp_path)
    pins = mirror_pins()

    # TopMetal1 from C1.top down to the OUT route at y = -17 um
    [tap] = list(region(layout, top, "TopMetal1").each())
    box = tap.bbox()
    assert box.width() == 1640
    assert (box.center().x, box.top) == (29040, -17000 + 820)
    assert not (region(layout, top, "TopVia1") & square(29040, -17000, 700)).is_empty()

    # the string taps keep the route's tap_width of 0.8 um
    metal3 = region(layout, top, "Metal3")
    for x in (pins["D2"][0], 60000 - pins["D2"][0]):
        [wire] = list((metal3 & kdb.Region(kdb.Box(x - 1000, -17000, x + 1000, -16000))).each())
        assert wire.bbox().width() == 800, x


# ------------------------------------------------------------------------------
# Route groups
# ------------------------------------------------------------------------------

def test_grouped_routes_draw_as_tables(tmp_path):
    # good_routes.toml is good_block.toml with its last three routes in two
    # [routes] groups, in the same order
    grouped, grouped_top = built("good_routes.toml", tmp_path / "grouped")
    tables, tables_top = built("good_block.toml", tmp_path / "tables")
    order = [[route.net for route in load(CASES / name).routes] for name in ("good_routes.toml", "good_block.toml")]
    assert order[0] == order[1]

    infos = {(info.layer, info.datatype) for info in grouped.layer_infos()}
    assert infos == {(info.layer, info.datatype) for info in tables.layer_infos()}
    for number, purpose in infos:
        first = kdb.Region(grouped_top.shapes(grouped.find_layer(number, purpose)))
        second = kdb.Region(tables_top.shapes(tables.find_layer(number, purpose)))
        assert (first ^ second).is_empty(), (number, purpose)
    assert labels(grouped, grouped_top) == labels(tables, tables_top)


# ------------------------------------------------------------------------------
# OTA ports
# ------------------------------------------------------------------------------

def test_ota_labels_every_port_once():
    block = load(ROOT / "cells" / "ota.toml")
    canvas, pins = build_cell(block)
    assert len(block.ports) == 11
    found = labels(canvas.layout, canvas.cell)
    assert sorted(text for text, *_ in found) == sorted(block.ports)
    assert {(number, purpose) for _, number, purpose, _, _ in found} == {layer("Metal5", "pin")}
    assert {pins[port][0] for port in block.ports} == {"Metal5"}


# ------------------------------------------------------------------------------
# Shorts
# ------------------------------------------------------------------------------
# Each case is a committed block, copied beside the cells it places, with one
# route added. Coordinates are read from the descriptions, so the cases follow
# a change of channel order in ota_cmfb.

CELLS = ROOT / "cells"


def um(value):
    return round(value * 200) / 200


def route_fields(net, metal, width, path):
    points = ", ".join(f'"{point}"' if isinstance(point, str)
                       else "[" + ", ".join(f'"{value}"' if isinstance(value, str) else f"{um(value):g}"
                                            for value in point) + "]"
                       for point in path)
    return [("net", f'"{net}"'), ("layer", f'"{metal}"'), ("width", f"{width:g}"), ("path", f"[{points}]")]


def added(source, folder, fields, table=False):
    """Copy of a block with one more route, last in [routes] or as a [[route]] table."""
    for path in source.parent.glob("*.toml"):
        shutil.copy(path, folder)
    text = source.read_text()
    if table:
        text += "\n[[route]]\n" + "".join(f"{key} = {value}\n" for key, value in fields)
    else:
        start = text.index("\n[routes]\n") + len("\n[routes]\n")
        following = re.search(r"^\[", text[start:], re.M)
        cut = start + following.start() if following else len(text)
        inline = ", ".join(f"{key} = {value}" for key, value in fields)
        text = text[:cut].rstrip("\n") + f"\n\nprobe = [\n  {{ {inline} }},\n]\n\n" + text[cut:]
    path = folder / source.name
    path.write_text(text)
    return path


def refusal(path, built=None):
    with pytest.raises(AssemblyError) as caught:
        build_cell(load(path), built)
    return str(caught.value)


def route_of(block, net, metal):
    return next(route for route in block.routes if route.net == net and route.layer == metal)


@pytest.fixture(scope="module")
def ota_parts():
    built = {}
    for name in ("ota_amp", "ota_cmfb"):
        build_cell(load(CELLS / f"{name}.toml"), built)
    return built


# ota_cmfb, VBT over the CMC trunk
def vbt_across_cmc(metal):
    # Along the VBT spine and over the CMC trunk, ending on the spine halfway
    # across the narrowest gap between CMC and a trunk of another net. The
    # route is 0.3 um wide, so its ends and the pads of a deeper stack keep
    # clear of both trunks while still holding a via.
    block = load(CELLS / "ota_cmfb.toml")
    spine, trunk = route_of(block, "VBT", "Metal5"), route_of(block, "CMC", "Metal4")
    x, y, half = nm(spine.path[0][0]), nm(trunk.path[0][1]), nm(trunk.width) // 2
    gaps = [abs(nm(other.path[0][1]) - y) - nm(other.width) // 2 - half for other in block.routes
            if other.layer == "Metal4" and other.net not in ("CMC", "VBT") and not isinstance(other.path[0][1], str)]
    gap = min(value for value in gaps if value > 0)
    assert gap > 300, f"the CMC trunk is {gap} nm from its neighbour, too close to pass a route"
    reach = half + gap // 2 // 5 * 5
    low, high = sorted(nm(point[1]) for point in spine.path)
    assert low <= y - reach and y + reach <= high, "the VBT spine no longer passes the CMC trunk"
    path = [[x / 1000, (y + reach) / 1000], [x / 1000, (y - reach) / 1000]]
    return route_fields("VBT", metal, 0.3, path), (x / 1000, y / 1000)


def test_vbt_across_cmc_trunk_refused(tmp_path):
    fields, (x, y) = vbt_across_cmc("Metal4")
    message = refusal(added(CELLS / "ota_cmfb.toml", tmp_path, fields))
    assert "routes.probe: route of net VBT touches a route of net CMC" in message
    assert message.endswith(f"at {x:g}, {y:g} um on Metal4")


def test_vbt_across_cmc_on_metal3_builds(tmp_path):
    fields, (x, y) = vbt_across_cmc("Metal3")
    canvas, _ = build_cell(load(added(CELLS / "ota_cmfb.toml", tmp_path, fields)))
    assert not (square(nm(x), nm(y), 1) & region(canvas.layout, canvas.cell, "Metal3")).is_empty()


# ota, VSSA over the output spines
def vssa_across_outputs(metal):
    # From midway between VOUTP and the spine left of it, over the output
    # spines of AMP a few um under their tops, to the VSSA spine and up it to
    # AMP.VSSA. The route is the first of VSSA, so it may start in the open,
    # and narrow, to fit the gap it starts in.
    ota, amp = load(CELLS / "ota.toml"), load(CELLS / "ota_amp.toml")
    at = ota.instance("AMP").at
    voutp, vssa = route_of(amp, "VOUTP", "Metal5"), route_of(amp, "VSSA", "Metal5")
    x = voutp.path[0][0]
    y = max(point[1] for point in voutp.path) - 5.0
    left = max(route.path[0][0] for route in amp.routes
               if route.layer == "Metal5" and route.path[0][0] < x
               and min(point[1] for point in route.path) < y < max(point[1] for point in route.path))
    assert x - left > 1.2, "the spine left of VOUTP leaves no gap to start in"
    path = [[at[0] + (x + left) / 2, at[1] + y], [at[0] + vssa.path[0][0], at[1] + y], "AMP.VSSA"]
    return route_fields("VSSA", metal, 0.4, path), (at[0] + x, at[1] + y)


def test_vssa_across_output_spines_refused(tmp_path, ota_parts):
    fields, (x, y) = vssa_across_outputs("Metal5")
    message = refusal(added(CELLS / "ota.toml", tmp_path, fields, table=True), dict(ota_parts))
    assert "[[route]] 1: route of net VSSA touches pin AMP.VOUTP of net VOUTP" in message
    assert message.endswith(f"at {um(x):g}, {um(y):g} um on Metal5")


def test_vssa_across_outputs_on_metal4_builds(tmp_path, ota_parts):
    fields, _ = vssa_across_outputs("Metal4")
    _, pins = build_cell(load(added(CELLS / "ota.toml", tmp_path, fields, table=True)), dict(ota_parts))
    assert pins["VSSA"][0] == "Metal4"


# own net, via landings and instance shapes
def test_route_over_own_net_builds(tmp_path):
    # CMC over its own trunk, from the foot of its own spine to midway to the
    # next spine
    block = load(CELLS / "ota_cmfb.toml")
    x, y = route_of(block, "CMC", "Metal5").path[-1]
    trunk = route_of(block, "CMC", "Metal4")
    assert trunk.path[0][1] == y
    right = min(route.path[0][0] for route in block.routes if route.layer == "Metal5" and route.path[0][0] > x)
    fields = route_fields("CMC", "Metal4", trunk.width, [[x, y], [(x + right) / 2, y]])
    build_cell(load(added(CELLS / "ota_cmfb.toml", tmp_path, fields)))


def test_via_landing_short_refused(tmp_path):
    # VSUB drops from Metal5 onto its Metal3 tap just under the OUT trunk, so
    # the Metal4 pad of the stack shares the trunk's lower edge
    block = load(CASES / "good_block.toml")
    out, vsub = route_of(block, "OUT", "Metal4"), route_of(block, "VSUB", "Metal4")
    x = mirror_pins()["VSUB"][0] / 1000
    edge = out.path[0][1] - out.width / 2
    fields = route_fields("VSUB", "Metal5", 0.8, [[x, edge - 0.4], [x, vsub.path[0][1]]])
    message = refusal(added(CASES / "good_block.toml", tmp_path, fields, table=True))
    assert "via landing of net VSUB touches a route of net OUT" in message
    assert message.endswith(f"at {x:g}, {um(edge):g} um on Metal4")


def test_instance_shape_refused(tmp_path):
    # up from M1.G on Metal2 to the top of the mirror and back, over the
    # mirror's Metal2 straps, none of which carries a pin
    mirror = build_cell(load(MIRROR))[0]
    top = mirror.cell.bbox().top // 100 / 10
    fields = route_fields("G", "Metal2", 0.8, ["M1.G", ["M1.G", top], "M1.G"])
    message = refusal(added(CASES / "good_block.toml", tmp_path, fields, table=True))
    assert "route of net G touches a shape of instance M1 on no pin at " in message

    # the point named is on a Metal2 shape of M1, which is placed at 0, 0
    x, y = (round(float(value) * 1000) for value in message.split(" at ")[-1].split(" um")[0].split(", "))
    assert not (square(x, y, 1) & region(mirror.layout, mirror.cell, "Metal2")).is_empty()
    assert abs(x - mirror_pins()["G"][0]) <= 400
