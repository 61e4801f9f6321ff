# ==============================================================================
# test_build.py  Build command, netlister and tiler on the real cells
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb

from alrune.compiler.description import load
from alrune.pdk import layer

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "description"
ARRAY = ROOT / "cells" / "cap_array.toml"
BLOCK = ROOT / "tests" / "cases" / "block" / "good_block.toml"


def run(*args, cwd=ROOT):
    env = dict(os.environ, PYTHONPATH=str(ROOT) + os.pathsep + os.environ.get("PYTHONPATH", ""))
    return subprocess.run([sys.executable, "-m", *args], cwd=cwd, env=env,
                          capture_output=True, text=True, timeout=300)


def build(description, folder, cwd=ROOT):
    gds, spice = folder / "cell.gds", folder / "cell.spice"
    done = run("alrune.compiler", "build", str(description), "--gds", str(gds), "--netlist", str(spice), cwd=cwd)
    return done, gds, spice


def body(text):
    return [line for line in text.splitlines() if line and not line.startswith("*")]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_bad_description_writes_nothing(tmp_path):
    done, gds, spice = build(CASES / "bad_ragged_rows.toml", tmp_path)
    assert done.returncode == 2
    assert "bad_ragged_rows.toml:" in done.stderr
    assert not gds.exists() and not spice.exists()
    assert list(tmp_path.iterdir()) == []


def test_grid_cell_needs_gds(tmp_path):
    spice = tmp_path / "cell.spice"
    done = run("alrune.compiler", "build", str(ARRAY), "--netlist", str(spice))
    assert done.returncode == 2
    assert "has a layout and needs --gds" in done.stderr
    assert list(tmp_path.iterdir()) == []


def test_block_refuses_gds(tmp_path):
    done, gds, spice = build(BLOCK, tmp_path)
    assert done.returncode == 2
    assert "is a block without placement" in done.stderr
    assert list(tmp_path.iterdir()) == []


# ------------------------------------------------------------------------------
# Netlist
# ------------------------------------------------------------------------------

def test_netlist_of_cap_array(tmp_path):
    done, gds, spice = build(ARRAY, tmp_path)
    assert done.returncode == 0, done.stderr
    lines = body(spice.read_text())
    assert lines[0] == ".subckt cap_array XP XN C1P C2P C1N C2N VSSA"
    assert lines[-1] == ".ends cap_array"
    devices = [line.split() for line in lines[1:-1]]
    assert len(devices) == 16
    pairs = {}
    for name, top, bottom, model, width, length in devices:
        assert model == "cap_cmim" and width == "w=12.91u" and length == "l=12.91u"
        pairs[(top, bottom)] = pairs.get((top, bottom), 0) + 1
    assert pairs == {("XP", "C1P"): 4, ("XP", "C2P"): 4, ("XN", "C1N"): 4, ("XN", "C2N"): 4}


def test_netlist_of_block(tmp_path):
    spice = tmp_path / "block.spice"
    done = run("alrune.compiler", "build", str(BLOCK), "--netlist", str(spice))
    assert done.returncode == 0, done.stderr
    assert list(tmp_path.iterdir()) == [spice]
    lines = spice.read_text().splitlines()
    assert lines[1] == f"* Generated from {BLOCK} by: python3 -m alrune.compiler build {BLOCK} --netlist {spice}"
    assert [line for line in body(spice.read_text()) if line.startswith(".subckt")] == [
        ".subckt good_mirror G D2 VSSA VDDA VSUB",
        ".subckt good_child IN OUT BIAS VDDA VSSA",
        ".subckt good_block INP INN OUT VDDA VSSA",
    ]


def test_committed_view_matches_build(tmp_path):
    done, _, spice = build(ARRAY, tmp_path)
    assert done.returncode == 0, done.stderr
    assert body(spice.read_text()) == body((ROOT / "cells" / "cap_array.spice").read_text())


# ------------------------------------------------------------------------------
# Layout
# ------------------------------------------------------------------------------

def test_every_port_labelled_in_top_cell(tmp_path):
    done, gds, _ = build(ARRAY, tmp_path)
    assert done.returncode == 0, done.stderr
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell("cap_array")
    found = set()
    for name in ("Metal3", "Metal4", "Metal5", "TopMetal1"):
        index = layout.find_layer(*layer(name, "pin"))
        if index is not None:
            found |= {shape.text.string for shape in top.shapes(index).each(kdb.Shapes.STexts)}
    assert found == set(load(ARRAY).ports)


def test_units_on_fixed_pitch(tmp_path):
    done, gds, _ = build(ARRAY, tmp_path)
    assert done.returncode == 0, done.stderr
    layout = kdb.Layout()
    layout.read(str(gds))
    units = kdb.Region(layout.cell("cap_array").begin_shapes_rec(layout.find_layer(*layer("MIM"))))
    xs = sorted({polygon.bbox().left for polygon in units.each()})
    ys = sorted({polygon.bbox().bottom for polygon in units.each()})
    assert units.count() == 36 and len(xs) == 6 and len(ys) == 6
    assert len({b - a for a, b in zip(xs, xs[1:])}) == 1
    assert len({b - a for a, b in zip(ys, ys[1:])}) == 1


def test_built_array_passes_centroid(tmp_path):
    done, gds, _ = build(ARRAY, tmp_path)
    assert done.returncode == 0, done.stderr
    check = run("alrune.checks.centroid", str(ARRAY), str(gds))
    assert check.returncode == 0, check.stdout
    assert check.stdout.strip().splitlines()[-1].startswith("centroid: PASS 5 groups, 36 units")


def test_planted_fault_fails_centroid(tmp_path):
    (tmp_path / "cells").mkdir()
    shutil.copy(ARRAY, tmp_path / "cells")
    patch = ROOT / "tests" / "faults" / "c1_off_centroid.patch"
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr
    description = tmp_path / "cells" / "cap_array.toml"
    done, gds, _ = build(description, tmp_path)
    assert done.returncode == 0, done.stderr
    check = run("alrune.checks.centroid", str(description), str(gds))
    assert check.returncode == 1
    assert check.stdout.strip().splitlines()[-1].startswith("centroid: FAIL")
