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

MOVED = "merged polygons or labels differ from the reference"
CHANGES = {
    "box moved one grid step": (dict(boxes=BOXES[:2] + [(3005, 3000, 3425, 3420)]),
                                [f"layer 126/0: {MOVED}"] * 2, "layer 126/0: XOR has 2 polygons"),
    "label moved":             (dict(labels=(("XP", 105, 100),)),
                                [f"layer 126/2: {MOVED}"] * 2, "layer 126/2: labels differ"),
    "label layer missing":     (dict(labels=()),
                                ["layer 126/2: not in the reference", "layer 126/2: missing from the layout"],
                                "layer 126/2: labels differ"),
}


@pytest.mark.parametrize("order", [0, 1])
@pytest.mark.parametrize("change", sorted(CHANGES))
def test_change_found_in_both_orders(tmp_path, change, order):
    changed, messages, xor_message = CHANGES[change]
    drawn = dict(boxes=BOXES) | changed
    paths = [write(tmp_path / "a.gds", BOXES), write(tmp_path / "b.gds", **drawn)]
    first, second = paths[order], paths[1 - order]
    assert differences(fingerprint(first), fingerprint(second)) == [messages[order]]
    assert xor(first, second)[0] == [xor_message]


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------

def test_missing_layout(tmp_path):
    with pytest.raises(FingerprintError, match="GDS file not found"):
        fingerprint(tmp_path / "none.gds")


def test_garbled_layout(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(FingerprintError, match="unreadable GDS"):
        fingerprint(path)


def test_two_top_cells_need_a_name(tmp_path):
    path = write(tmp_path / "a.gds", BOXES, extra_top=True)
    with pytest.raises(FingerprintError, match="2 top cells"):
        fingerprint(path)
    assert fingerprint(path, "case")["126/0"]["shapes"] == 3


def test_unknown_cell(tmp_path):
    with pytest.raises(FingerprintError, match="top cell nothing not found"):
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
    assert missing.returncode == 1 and missing.stdout.startswith("xor: FAIL GDS file not found")

    shown = cli("show", str(tmp_path / "a.gds"))
    assert shown.returncode == 0 and '"shapes": 3' in shown.stdout
    missing = cli("show", str(tmp_path / "none.gds"))
    assert missing.returncode == 1 and missing.stdout.startswith("show: FAIL GDS file not found")
