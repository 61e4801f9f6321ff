# ==============================================================================
# test_floating.py  Floating metal and shield tie check on built cells
# ==============================================================================

import importlib.util
import re
import subprocess

import klayout.db as kdb
import pytest

from alrune.checks.floating import measure, report
from alrune.compiler import description as spec
from alrune.compiler.mos import build_mos_cell
from alrune.compiler.tiler import tile_mim_array
from alrune.pdk import layer
from check_helpers import BAD_GDS, ROOT, bad_gds, last_line, run_module

CASES = ROOT / "tests" / "cases" / "floating"
CELLS = ("cap_array", "cap_pair", "hv_pair_nmos")
FLOAT = re.compile(r"floating (\S+)\s+box\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+) um\s+area\s+(\S+) um2(.*)")

_spec = importlib.util.spec_from_file_location("shield_cases", CASES / "shield_cases.py")
shield_cases = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(shield_cases)

# Loose rectangles are 4 um squares, in dbu at 1 nm
SQUARE = 4000
AWAY   = 10000


# ------------------------------------------------------------------------------
# Built cells and edits
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("built")
    paths = {}
    for name in CELLS:
        description = spec.load(ROOT / "cells" / f"{name}.toml")
        canvas = build_mos_cell(description) if description.is_mos else tile_mim_array(description)
        paths[name] = folder / f"{name}.gds"
        canvas.layout.write(str(paths[name]))
    return paths


def copy_of(built, name, tmp_path):
    path = tmp_path / f"{name}.gds"
    path.write_bytes(built[name].read_bytes())
    return path


def read(path):
    layout = kdb.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def add(path, name, box, text=None):
    """Draw a box on one layer of the top cell, with a pin label at its centre if text is given."""
    layout, top = read(path)
    top.shapes(layout.layer(*layer(name))).insert(box)
    if text:
        top.shapes(layout.layer(*layer(name, "pin"))).insert(kdb.Text(text, kdb.Trans(box.center())))
    layout.write(str(path))


def ground_label(path, ground="VSSA"):
    """Layer name and position of the ground label in the top cell."""
    layout, top = read(path)
    for name in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        for purpose in ("pin", "text"):
            index = layout.find_layer(*layer(name, purpose))
            if index is None:
                continue
            for shape in top.shapes(index).each(kdb.Shapes.STexts):
                if shape.text.string == ground:
                    return name, kdb.Point(shape.text.x, shape.text.y)
    raise AssertionError(f"no {ground} label in {path}")


def right_edge(path, name, point):
    """x of the right edge of the metal under a point, along the point's row."""
    layout, top = read(path)
    metal = kdb.Region(top.begin_shapes_rec(layout.layer(*layer(name)))).merged()
    row = metal & kdb.Region(kdb.Box(metal.bbox().left, point.y, metal.bbox().right, point.y + 1))
    pieces = [polygon.bbox() for polygon in row.each() if polygon.bbox().left <= point.x <= polygon.bbox().right]
    return pieces[0].right


def pair_box(built):
    layout, top = read(built["cap_pair"])
    return top.bbox()


def square(x, y):
    return kdb.Box(x - SQUARE // 2, y - SQUARE // 2, x + SQUARE // 2, y + SQUARE // 2)


def loose_square(path):
    layout, top = read(path)
    _, point = ground_label(path)
    return square(top.bbox().right + AWAY, point.y)


def um(box, dbu=0.001):
    return [round(value * dbu, 3) for value in (box.left, box.bottom, box.right, box.top)]


def floating_nets(text):
    """(layers, box in um, area in um2, rest of line) of every floating line."""
    found = []
    for line in text.splitlines():
        match = FLOAT.fullmatch(line)
        if match:
            found.append((match[1], [float(value) for value in match.groups()[1:5]], float(match[6]),
                          match[7].strip()))
    return found


def check(path, ground="VSSA", cell=None):
    return report(measure(path, ground, cell))


def run(*args, env=None):
    return run_module("alrune.checks.floating", *args, env=env)


# ------------------------------------------------------------------------------
# Built cells pass
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", CELLS)
def test_built_cell_passes(built, name):
    code, output = run(built[name], "--ground", "VSSA")
    assert code == 0, output
    assert last_line(output).startswith(f"floating: PASS {name}")
    assert floating_nets(output) == []

    # Every port is a net of its own, a device net or the grounded shields
    result = measure(built[name], "VSSA")
    ports = spec.load(ROOT / "cells" / f"{name}.toml").ports
    assert result.devices + result.shields == len(ports)


def test_shields_of_cap_pair_are_one_ground_net(built):
    result = measure(built["cap_pair"], "VSSA")
    assert (result.devices, result.shields, result.grounded) == (4, 1, False)


def test_dummies_make_the_array_ground_a_device_net(built):
    result = measure(built["cap_array"], "VSSA")
    assert (result.devices, result.shields, result.grounded) == (7, 0, True)
    assert "device nets     7  (VSSA among them)" in report(result)


def test_mos_cell_has_no_shields(built):
    result = measure(built["hv_pair_nmos"], "VSSA")
    assert result.passed, result.problems
    assert (result.shields, result.grounded) == (0, True)


# ------------------------------------------------------------------------------
# Shield ties cut
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("cell, case, layers", [("cap_array", "far_shield", "TopMetal1"),
                                                ("cap_pair",  "far_shield", "TopMetal1"),
                                                ("cap_array", "row_strip",  "Metal5")])
def test_cut_shield_tie_fails(built, tmp_path, cell, case, layers):
    gds = tmp_path / f"{cell}.gds"
    loose = shield_cases.write(case, built[cell], gds)
    code, output = run(gds, "--ground", "VSSA")
    assert code == 1, output
    assert last_line(output) == f"floating: FAIL 1 floating net in {cell}"
    [(found, box, area, rest)] = floating_nets(output)
    assert (found, box, rest) == (layers, um(loose), "")
    assert area == pytest.approx(loose.area() * 1e-6, abs=1e-3)


def test_row_strip_needs_two_rows(built, tmp_path):
    with pytest.raises(shield_cases.CaseError, match="no MIM unit above another in cap_pair"):
        shield_cases.write("row_strip", built["cap_pair"], tmp_path / "cut.gds")


def test_cut_shield_with_its_own_ground_label_fails(built, tmp_path):
    gds = tmp_path / "cap_array.gds"
    loose = shield_cases.write("far_shield", built["cap_array"], gds)
    layout, top = read(gds)
    top.shapes(layout.layer(*layer("TopMetal1", "pin"))).insert(kdb.Text("VSSA", kdb.Trans(loose.center())))
    layout.write(str(gds))
    assert last_line(check(gds)) == "floating: FAIL label VSSA on 2 separate nets"


@pytest.mark.xfail(strict=True, reason="a shield joined to a device net counts as wiring of that net, "
                                       "since nets are traced, not shield pieces")
def test_shield_moved_onto_a_summing_bus_fails(built, tmp_path):
    # The far shield below cap_pair loses its ties and is bridged on TopMetal1
    # to the XN bus just above it.
    gds = tmp_path / "cap_pair.gds"
    loose = shield_cases.write("far_shield", built["cap_pair"], gds)
    layout, top = read(gds)
    metal = kdb.Region(top.shapes(layout.layer(*layer("TopMetal1")))).merged()
    bus = min((polygon.bbox() for polygon in metal.each() if polygon.bbox().bottom > loose.top),
              key=lambda box: box.bottom)
    add(gds, "TopMetal1", kdb.Box(loose.left + 2000, loose.top - 100, loose.left + 4000, bus.bottom + 100))
    assert last_line(check(gds)).startswith("floating: FAIL")


# ------------------------------------------------------------------------------
# OTA input shields
# ------------------------------------------------------------------------------
# VINP and VINN leave ota_amp between three Metal5 VSSA shield spines, which
# belong to the VSSA device net through the trunks they are tied to.

@pytest.fixture(scope="module")
def ota(tmp_path_factory):
    from alrune.compiler.assembler import build_cell
    canvas, _ = build_cell(spec.load(ROOT / "cells" / "ota.toml"))
    path = tmp_path_factory.mktemp("ota") / "ota.gds"
    canvas.layout.write(str(path))
    return path


def test_built_ota_passes(ota):
    code, output = run(ota, "--ground", "VSSA")
    assert code == 0, output
    assert last_line(output).startswith("floating: PASS ota")
    result = measure(ota, "VSSA")
    assert result.grounded and result.devices > 0


def test_ota_middle_shield_cut_fails(ota, tmp_path):
    gds = tmp_path / "ota.gds"
    loose = shield_cases.write("middle_shield", ota, gds)
    assert loose.left < 6200 < loose.right
    code, output = run(gds, "--ground", "VSSA")
    assert code == 1, output
    assert last_line(output) == "floating: FAIL 1 floating net in ota"
    [(found, box, area, rest)] = floating_nets(output)
    assert (found, box, rest) == ("Metal5", um(loose), "")
    assert area == pytest.approx(loose.area() * 1e-6, abs=1e-3)


def test_ota_shield_case_needs_the_input_spines(built, tmp_path):
    with pytest.raises(shield_cases.CaseError, match="no Metal5 VINP label in the top cell cap_pair"):
        shield_cases.write("middle_shield", built["cap_pair"], tmp_path / "cut.gds")


# ------------------------------------------------------------------------------
# Loose and tied rectangles
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("name", ["Metal1", "Metal3", "Metal5", "TopMetal1", "TopMetal2"])
def test_loose_rectangle_fails(built, tmp_path, name):
    gds = copy_of(built, "cap_pair", tmp_path)
    box = loose_square(gds)
    add(gds, name, box)
    code, output = run(gds, "--ground", "VSSA")
    assert code == 1, output
    assert last_line(output) == "floating: FAIL 1 floating net in cap_pair"
    assert floating_nets(output) == [(name, um(box), 16.0, "")]


def test_loose_rectangle_in_mos_cell_fails(built, tmp_path):
    gds = copy_of(built, "hv_pair_nmos", tmp_path)
    box = loose_square(gds)
    add(gds, "Metal2", box)
    text = check(gds)
    assert floating_nets(text) == [("Metal2", um(box), 16.0, "")]
    assert last_line(text) == "floating: FAIL 1 floating net in hv_pair_nmos"


def test_rectangle_over_ground_sheet_passes(built, tmp_path):
    gds = copy_of(built, "cap_pair", tmp_path)
    name, point = ground_label(gds)
    box = square(right_edge(gds, name, point), point.y)
    add(gds, name, box)
    code, output = run(gds, "--ground", "VSSA")
    assert code == 0, output
    assert last_line(output).startswith("floating: PASS cap_pair, 4 device nets and 1 shield net on VSSA")


def test_labelled_loose_rectangle_names_its_label(built, tmp_path):
    gds = copy_of(built, "cap_pair", tmp_path)
    box = loose_square(gds)
    add(gds, "Metal4", box, text="XQ")
    assert floating_nets(check(gds)) == [("Metal4", um(box), 16.0, "labelled XQ, not VSSA")]


# ------------------------------------------------------------------------------
# Hierarchy
# ------------------------------------------------------------------------------

def block(built, tmp_path, places, bridge=False, label=True):
    """A top cell pair_block holding cap_pair at each placement, ground label from the first."""
    layout = kdb.Layout()
    layout.read(str(built["cap_pair"]))
    pair = layout.cell("cap_pair")
    top = layout.create_cell("pair_block")
    for place in places:
        top.insert(kdb.CellInstArray(pair.cell_index(), place))

    _, point = ground_label(built["cap_pair"])
    if label:
        top.shapes(layout.layer(*layer("Metal5", "pin"))).insert(kdb.Text("VSSA", kdb.Trans(places[0] * point)))
    if bridge:
        left, right = (place * point for place in places[:2])
        metal = layout.layer(*layer("Metal5"))
        top.shapes(metal).insert(kdb.Box(left.x, left.y - 1000, right.x, right.y + 1000))
    path = tmp_path / "pair_block.gds"
    layout.write(str(path))
    return path, pair.bbox()


def test_placed_cell_passes(built, tmp_path):
    gds, _ = block(built, tmp_path, [kdb.Trans(kdb.Trans.R90, 5000, -3000)])
    text = check(gds)
    assert last_line(text).startswith("floating: PASS pair_block, 4 device nets and 1 shield net on VSSA")


def test_two_placed_cells_joined_on_ground_pass(built, tmp_path):
    width = pair_box(built).width()
    gds, _ = block(built, tmp_path, [kdb.Trans(), kdb.Trans(width + 20000, 0)], bridge=True)
    assert last_line(check(gds)).startswith("floating: PASS pair_block, 8 device nets and 1 shield net on VSSA")


def test_placed_cell_with_ground_left_open_fails(built, tmp_path):
    width = pair_box(built).width()
    gds, _ = block(built, tmp_path, [kdb.Trans(), kdb.Trans(width + 20000, 0)])
    text = check(gds)
    [(layers, box, _, _)] = floating_nets(text)
    assert layers == "Metal5/TopVia1/TopMetal1"
    assert box[0] > width * 0.001
    assert last_line(text) == "floating: FAIL 1 floating net in pair_block"


def test_loose_rectangle_in_placed_cell_fails(built, tmp_path):
    gds, bbox = block(built, tmp_path, [kdb.Trans()])
    layout, _ = read(gds)
    box = square(bbox.right + AWAY, bbox.center().y)
    layout.cell("cap_pair").shapes(layout.layer(*layer("Metal2"))).insert(box)
    layout.write(str(gds))
    assert floating_nets(check(gds)) == [("Metal2", um(box), 16.0, "")]


def test_ground_label_in_placed_cell_only_fails(built, tmp_path):
    gds, _ = block(built, tmp_path, [kdb.Trans()], label=False)
    text = check(gds)
    assert "no VSSA label in the top cell pair_block" in last_line(text)
    assert floating_nets(text)[0][0] == "Metal5/TopVia1/TopMetal1"


# ------------------------------------------------------------------------------
# Ground labels
# ------------------------------------------------------------------------------

def test_ground_name_labelling_nothing_fails(built):
    code, output = run(built["cap_array"], "--ground", "VDDA")
    assert code == 1
    assert last_line(output) == "floating: FAIL no VDDA label in the top cell cap_array"
    assert "PASS" not in output


def test_ground_label_off_metal_fails(built, tmp_path):
    gds = copy_of(built, "cap_pair", tmp_path)
    layout, top = read(gds)
    x = top.bbox().right + AWAY
    shapes = top.shapes(layout.layer(*layer("Metal5", "pin")))
    for shape in shapes.each(kdb.Shapes.STexts):
        if shape.text.string == "VSSA":
            shape.text = kdb.Text("VSSA", kdb.Trans(x, 0))
    layout.write(str(gds))
    code, output = run(gds, "--ground", "VSSA")
    assert code == 1
    assert last_line(output) == (f"floating: FAIL 1 floating net in cap_pair; "
                                 f"VSSA label at ({x * 0.001:.3f}, 0.000) um lies on no metal")


# ------------------------------------------------------------------------------
# Top cells and unreadable inputs
# ------------------------------------------------------------------------------

def two_tops(built, tmp_path):
    layout, _ = read(built["cap_pair"])
    layout.create_cell("spare")
    path = tmp_path / "two.gds"
    layout.write(str(path))
    return path


def test_ambiguous_top_cell_fails(built, tmp_path):
    code, output = run(two_tops(built, tmp_path), "--ground", "VSSA")
    assert code == 2
    assert last_line(output).startswith("floating: FAIL cannot read input, ")
    assert last_line(output).endswith("2 top cells, name the one to read")


def test_named_top_cell_passes(built, tmp_path):
    code, output = run(two_tops(built, tmp_path), "--ground", "VSSA", "--cell", "cap_pair")
    assert code == 0, output
    assert last_line(output).startswith("floating: PASS cap_pair")


def test_missing_top_cell_fails(built):
    code, output = run(built["cap_pair"], "--cell", "cap_quad", "--ground", "VSSA")
    assert code == 2
    assert last_line(output).startswith("floating: FAIL cannot read input, top cell cap_quad not found")


@pytest.mark.parametrize("kind", BAD_GDS)
def test_bad_gds_fails(tmp_path, kind):
    code, output = run(bad_gds(tmp_path, kind, 17), "--ground", "VSSA")
    assert code == 2
    assert last_line(output).startswith(f"floating: FAIL cannot read input, {BAD_GDS[kind]}")
    assert "PASS" not in output


def test_missing_kit_fails(built, tmp_path):
    code, output = run(built["cap_pair"], "--ground", "VSSA", env={"PDK_ROOT": str(tmp_path)})
    assert code == 2
    assert last_line(output).startswith("floating: FAIL kit error")


def test_crash_fails(built, monkeypatch, capsys):
    from alrune.checks import floating

    def crash(*args):
        raise RuntimeError("extraction stopped")

    monkeypatch.setattr(floating, "_trace", crash)
    assert floating.main([str(built["cap_pair"]), "--ground", "VSSA"]) == 1
    assert last_line(capsys.readouterr().out) == "floating: FAIL internal error, RuntimeError: extraction stopped"


@pytest.mark.parametrize("args", [(), ("one.gds",), ("one.gds", "--ground"), ("--ground", "VSSA"),
                                  ("one.gds", "two.gds", "--ground", "VSSA"),
                                  ("one.gds", "--ground", "VSSA", "--ground", "VDDA"),
                                  ("one.gds", "--ground", "VSSA", "--top", "cell")])
def test_usage_error(args):
    code, output = run(*args)
    assert code == 2
    assert last_line(output).startswith("floating: FAIL")
    assert "PASS" not in output


# ------------------------------------------------------------------------------
# Planted fault
# ------------------------------------------------------------------------------

def test_planted_fault_floats_the_far_shields(tmp_path):
    source = tmp_path / "alrune" / "compiler" / "tiler.py"
    source.parent.mkdir(parents=True)
    source.write_text((ROOT / "alrune" / "compiler" / "tiler.py").read_text())
    patch = ROOT / "tests" / "faults" / "shield_tie_cut.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    loader = importlib.util.spec_from_file_location("tiler_fault", source)
    tiler = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(tiler)
    gds = tmp_path / "cap_array.gds"
    tiler.tile_mim_array(spec.load(ROOT / "cells" / "cap_array.toml")).layout.write(str(gds))

    code, output = run(gds, "--ground", "VSSA")
    assert code == 1
    assert last_line(output) == "floating: FAIL 2 floating nets in cap_array"
    assert [layers for layers, _, _, _ in floating_nets(output)] == ["TopMetal1", "TopMetal1"]
