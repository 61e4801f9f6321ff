# ==============================================================================
# test_png.py  Layout pictures drawn from built GDS files
# ==============================================================================

import struct
import subprocess
import sys

import klayout.db as kdb
import klayout.lay as lay
import pytest

from alrune.views.png import MARGIN, SIGNATURE, WIDTH
from check_helpers import ROOT, bad_gds, environment

CELL = "hv_pair_nmos"
GDS  = ROOT / "build" / "gds" / f"{CELL}.gds"


def draw(*args):
    return subprocess.run([sys.executable, "-m", "alrune.views.png", *map(str, args)],
                          cwd=ROOT, env=environment(), capture_output=True, text=True, timeout=120)


def chunk_kinds(data):
    kinds, position = [], len(SIGNATURE)
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        kinds.append(kind)
        position += 12 + length
    return kinds


def expected_height(gds, width):
    layout = kdb.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    border = MARGIN * max(box.width(), box.height())
    return round(width * (box.height() + 2 * border) / (box.width() + 2 * border))


@pytest.fixture(scope="module")
def built():
    done = subprocess.run(["make", f"build/gds/{CELL}.gds"], cwd=ROOT, capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout + done.stderr
    return GDS


@pytest.fixture(scope="module")
def picture(built, tmp_path_factory):
    path = tmp_path_factory.mktemp("png") / f"{CELL}.png"
    done = draw(built, path)
    assert done.returncode == 0, done.stderr
    return path.read_bytes()


# ------------------------------------------------------------------------------
# Picture of a built cell
# ------------------------------------------------------------------------------

def test_signature_and_size(built, picture):
    assert picture.startswith(SIGNATURE)
    width, height = struct.unpack(">II", picture[16:24])
    assert (width, height) == (WIDTH, expected_height(built, WIDTH))

    pixels = lay.PixelBuffer.from_png_data(picture)
    assert (pixels.width(), pixels.height()) == (width, height)


def test_not_one_flat_colour(picture):
    pixels = lay.PixelBuffer.from_png_data(picture)
    flat = lay.PixelBuffer(pixels.width(), pixels.height())
    flat.fill(pixels.pixel(0, 0))
    assert pixels != flat


def test_critical_chunks_only(picture):
    assert chunk_kinds(picture) == [b"IHDR", b"IDAT", b"IEND"]


def test_same_bytes_on_every_run(built, picture, tmp_path):
    path = tmp_path / "again.png"
    assert draw(built, path).returncode == 0
    assert path.read_bytes() == picture


def test_width_option(built, tmp_path):
    path = tmp_path / "narrow.png"
    assert draw(built, path, "--width", 400).returncode == 0
    assert struct.unpack(">II", path.read_bytes()[16:24]) == (400, expected_height(built, 400))


def test_cells_below_the_top_are_drawn(built, picture, tmp_path):
    layout = kdb.Layout()
    layout.read(str(built))
    child = layout.top_cell()
    wrapper = layout.create_cell("wrapper")
    wrapper.insert(kdb.CellInstArray(child.cell_index(), kdb.Trans()))
    gds = tmp_path / "wrapped.gds"
    layout.write(str(gds))

    path = tmp_path / "wrapped.png"
    done = draw(gds, path, "--cell", "wrapper")
    assert done.returncode == 0, done.stderr
    assert path.read_bytes() == picture


# ------------------------------------------------------------------------------
# Refused inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("kind", ["absent", "garbled"])
def test_bad_gds_fails(tmp_path, kind):
    path = tmp_path / "out.png"
    done = draw(bad_gds(tmp_path, kind, seed=7), path)
    assert done.returncode != 0
    assert done.stderr.startswith("error:")
    assert not path.exists()


def test_unknown_cell_fails(built, tmp_path):
    path = tmp_path / "out.png"
    done = draw(built, path, "--cell", "no_such_cell")
    assert done.returncode != 0
    assert "no_such_cell" in done.stderr
    assert not path.exists()


def test_two_top_cells_without_a_name_fail(built, tmp_path):
    layout = kdb.Layout()
    layout.read(str(built))
    layout.create_cell("other").shapes(layout.layer(8, 0)).insert(kdb.Box(0, 0, 1000, 1000))
    gds = tmp_path / "two.gds"
    layout.write(str(gds))

    path = tmp_path / "out.png"
    assert draw(gds, path).returncode != 0
    assert not path.exists()
