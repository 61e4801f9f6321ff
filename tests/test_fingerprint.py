# ==============================================================================
# test_fingerprint.py  Layout fingerprints and XOR of two layouts
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from alrune.compiler.fingerprint import FingerprintError, differences, fingerprint, xor

ROOT = Path(__file__).resolve().parents[1]
BOXES = [(0, 0, 1000, 200), (0, 0, 200, 1000), (3000, 3000, 3420, 3420)]


def write(path, boxes, labels=(("XP", 100, 100),), extra_top=False):
    layout = kdb.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("case")
    metal = layout.layer(126, 0)
    pins = layout.layer(126, 2)
    for box in boxes:
        top.shapes(metal).insert(kdb.Box(*box))
    for text, x, y in labels:
        top.shapes(pins).insert(kdb.Text(text, kdb.Trans(x, y)))
    if extra_top:
        layout.create_cell("other")
    layout.write(str(path))
    return path


def cli(*args):
    return subprocess.run([sys.executable, "-m", "alrune.compiler.fingerprint", *args],
                          cwd=ROOT, capture_output=True, text=True, timeout=120)


# ------------------------------------------------------------------------------
# Same geometry
# ------------------------------------------------------------------------------

def test_drawing_order_does_not_matter(tmp_path):
    first = fingerprint(write(tmp_path / "a.gds", BOXES))
    second = fingerprint(write(tmp_path / "b.gds", BOXES[::-1]))
    assert first == second
    assert differences(first, second) == []


def test_split_box_keeps_the_hash_but_not_the_count(tmp_path):
    split = [(0, 0, 600, 200), (600, 0, 1000, 200)] + BOXES[1:]
    found = fingerprint(write(tmp_path / "a.gds", split))
    expected = fingerprint(write(tmp_path / "b.gds", BOXES))
    assert found["126/0"]["sha256"] == expected["126/0"]["sha256"]
    assert differences(found, expected) == ["layer 126/0: 4 shapes, reference has 3"]
    assert xor(tmp_path / "a.gds", tmp_path / "b.gds")[0] == []


# ------------------------------------------------------------------------------
# Changed geometry, in both orders
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [0, 1])
def test_box_moved_by_one_grid_step(tmp_path, order):
    moved = BOXES[:2] + [(3005, 3000, 3425, 3420)]
    paths = [write(tmp_path / "a.gds", BOXES), write(tmp_path / "b.gds", moved)]
    first, second = paths[order], paths[1 - order]
    assert differences(fingerprint(first), fingerprint(second)) == [
        "layer 126/0: merged polygons or labels differ from the reference"]
    assert xor(first, second)[0] == ["layer 126/0: XOR has 2 polygons"]


@pytest.mark.parametrize("order", [0, 1])
def test_label_moved(tmp_path, order):
    paths = [write(tmp_path / "a.gds", BOXES), write(tmp_path / "b.gds", BOXES, labels=(("XP", 105, 100),))]
    first, second = paths[order], paths[1 - order]
    assert differences(fingerprint(first), fingerprint(second)) == [
        "layer 126/2: merged polygons or labels differ from the reference"]
    assert xor(first, second)[0] == ["layer 126/2: labels differ"]


@pytest.mark.parametrize("order", [0, 1])
def test_layer_only_on_one_side(tmp_path, order):
    paths = [write(tmp_path / "a.gds", BOXES), write(tmp_path / "b.gds", BOXES, labels=())]
    first, second = paths[order], paths[1 - order]
    expected = ["layer 126/2: not in the reference"] if order == 0 else ["layer 126/2: missing from the layout"]
    assert differences(fingerprint(first), fingerprint(second)) == expected
    assert xor(first, second)[0] == ["layer 126/2: labels differ"]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_layout(tmp_path):
    with pytest.raises(FingerprintError, match="no such layout"):
        fingerprint(tmp_path / "none.gds")


def test_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(FingerprintError, match="unreadable layout"):
        fingerprint(path)


def test_two_top_cells_need_a_name(tmp_path):
    path = write(tmp_path / "a.gds", BOXES, extra_top=True)
    with pytest.raises(FingerprintError, match="2 top cells"):
        fingerprint(path)
    assert fingerprint(path, "case")["126/0"]["shapes"] == 3


def test_unknown_cell(tmp_path):
    with pytest.raises(FingerprintError, match="no cell 'nothing'"):
        fingerprint(write(tmp_path / "a.gds", BOXES), "nothing")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def test_command_line_verdicts(tmp_path):
    same = cli("xor", str(write(tmp_path / "a.gds", BOXES)), str(write(tmp_path / "b.gds", BOXES[::-1])))
    assert same.returncode == 0 and same.stdout.splitlines()[-1] == "xor: PASS 2 layers empty"

    moved = write(tmp_path / "c.gds", BOXES[:2] + [(3005, 3000, 3425, 3420)])
    differ = cli("xor", str(tmp_path / "a.gds"), str(moved))
    assert differ.returncode == 1 and differ.stdout.splitlines()[-1] == "xor: FAIL 1 differences"

    missing = cli("xor", str(tmp_path / "a.gds"), str(tmp_path / "none.gds"))
    assert missing.returncode == 1 and missing.stdout.startswith("xor: FAIL")
