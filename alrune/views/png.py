# ==============================================================================
# views/png.py  PNG picture of a built GDS layout
# ==============================================================================

import argparse
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

from alrune.devices.geometry import LayoutReadError, read_layout
from alrune.pdk import KitError, tech_file

GENERATOR = "python -m alrune.views.png"

WIDTH      = 1200
NARROWEST  = 16
TALLEST    = 4
MARGIN     = 0.02
BACKGROUND = "#000000"

SIGNATURE = b"\x89PNG\r\n\x1a\n"
HEADERS   = (b"IHDR", b"PLTE")

SETTINGS = {
    "background-color":         BACKGROUND,
    "drawing-workers":          "1",
    "bitmap-oversampling":      "1",
    "grid-visible":             "false",
    "text-visible":             "false",
    "drop-small-cells":         "false",
    "default-add-other-layers": "false",
}


class ViewError(Exception):
    pass


# ------------------------------------------------------------------------------
# Drawing
# ------------------------------------------------------------------------------

def frame(top, width):
    """Drawn area around a cell, and the picture height that keeps its aspect."""
    box = top.dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise ViewError(f"cell {top.name} has no drawn area")
    border = MARGIN * max(box.width(), box.height())
    area = box.enlarged(border, border)
    height = round(width * area.height() / area.width())
    return area, min(max(height, 1), TALLEST * width)


def draw(gds, cell=None, width=WIDTH):
    """PNG bytes of one cell of a GDS file, every hierarchy level shown."""
    if width < NARROWEST:
        raise ViewError(f"width {width} px is below {NARROWEST} px")
    try:
        layout, top = read_layout(gds, cell)
    except LayoutReadError as error:
        raise ViewError(str(error)) from None
    area, height = frame(top, width)

    view = lay.LayoutView()
    for name, value in SETTINGS.items():
        view.set_config(name, value)

    index = view.show_layout(layout, False)
    view.select_cell(top.cell_index(), index)
    view.load_layer_props(str(tech_file("sg13g2.lyp")))
    view.max_hier()

    pixels = view.get_pixels_with_options(width, height, 1, 1, 1.0, area)
    return clean(bytes(pixels.to_png_data()))


# ------------------------------------------------------------------------------
# PNG chunks
# ------------------------------------------------------------------------------

def chunks(data):
    """(kind, body) of every chunk of a PNG file."""
    if not data.startswith(SIGNATURE):
        raise ViewError("klayout returned no PNG data")
    found, position = [], len(SIGNATURE)
    while position < len(data):
        length, kind = struct.unpack(">I4s", data[position:position + 8])
        found.append((kind, data[position + 8:position + 8 + length]))
        position += 12 + length
    return found


def chunk(kind, body):
    return struct.pack(">I", len(body)) + kind + body + struct.pack(">I", zlib.crc32(kind + body))


def clean(data):
    """The same picture with one IDAT from zlib at level 9 and no ancillary chunks."""
    # Chunks such as tIME and tEXt are dropped, so the file depends on the pixels alone
    parts = chunks(data)
    scanlines = zlib.decompress(b"".join(body for kind, body in parts if kind == b"IDAT"))
    headers = b"".join(chunk(kind, body) for kind, body in parts if kind in HEADERS)
    return SIGNATURE + headers + chunk(b"IDAT", zlib.compress(scanlines, 9)) + chunk(b"IEND", b"")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog=GENERATOR)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=int, default=WIDTH)
    args = parser.parse_args(argv)

    try:
        data = draw(args.gds, args.cell, args.width)
    except (ViewError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    path = Path(args.png)
    path.parent.mkdir(parents=True, exist_ok=True)
    scratch = path.with_name(".part." + path.name)
    try:
        scratch.write_bytes(data)
        os.replace(scratch, path)
    except OSError as error:
        scratch.unlink(missing_ok=True)
        print(f"error: cannot write {path}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
