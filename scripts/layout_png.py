#!/usr/bin/env python3
import math
import os
import struct
import sys
import zlib
from pathlib import Path

LONG_SIDE = 800
BACKGROUND = "#000000"


def fail(message):
    print(f"layout_png: {message}", file=sys.stderr)
    sys.exit(1)


def find_layer_properties():
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    found = sorted(Path(root, "sky130A", "libs.tech", "klayout").rglob("*.lyp"))
    return str(found[0]) if found else None


def pick_top_cell(layout, name):
    tops = layout.top_cells()
    if not tops:
        return None
    for cell in tops:
        if cell.name == name:
            return cell
    if len(tops) > 1:
        fail(f"several top cells and none named {name}: {', '.join(cell.name for cell in tops)}")
    return tops[0]


def round_length(limit):
    step = 10 ** math.floor(math.log10(limit))
    return max(multiple * step for multiple in (1, 2, 5) if multiple * step <= limit)


def png_chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


def write_palette_png(pixels, path):
    raw = pixels.to_bytes()
    width, height = struct.unpack("<II", raw[:8])
    colours = {}
    indices = bytearray(width * height)
    for position, value in enumerate(memoryview(raw[8:]).cast("I")):
        index = colours.setdefault(value & 0xFFFFFF, len(colours))
        if index > 255:
            return False  # caller falls back to an RGB PNG
        indices[position] = index

    rows = b"".join(b"\0" + indices[row * width:(row + 1) * width] for row in range(height))
    palette = b"".join(struct.pack(">I", colour)[1:] for colour in colours)
    header = struct.pack(">IIBBBBB", width, height, 8, 3, 0, 0, 0)
    with open(path, "wb") as stream:
        stream.write(b"\x89PNG\r\n\x1a\n")
        stream.write(png_chunk(b"IHDR", header))
        stream.write(png_chunk(b"PLTE", palette))
        stream.write(png_chunk(b"IDAT", zlib.compress(rows, 9)))
        stream.write(png_chunk(b"IEND", b""))
    return True


def main(arguments):
    if len(arguments) != 2:
        fail("usage: layout_png.py CELL.gds OUT.png")
    gds, png = arguments
    if not os.path.isfile(gds):
        fail(f"no such GDS file: {gds}")

    try:
        import klayout.db as db
        import klayout.lay as lay
    except ImportError as error:
        fail(f"klayout Python module not found ({error}); run with $PYTHON_EXE")

    # load and pick the top cell
    view = lay.LayoutView()
    view.set_config("background-color", BACKGROUND)
    view.set_config("grid-visible", "false")
    try:
        index = view.load_layout(gds, True)
    except RuntimeError as error:
        fail(f"cannot read {gds}: {str(error).splitlines()[0]}")
    cellview = view.cellview(index)
    cell = pick_top_cell(cellview.layout(), Path(gds).stem)
    if cell is None:
        fail(f"no top cell in {gds}")
    box = cell.dbbox()
    if box.empty():
        fail(f"top cell {cell.name} in {gds} is empty")
    cellview.cell = cell

    # layers and hierarchy
    properties = find_layer_properties()
    if properties:
        view.load_layer_props(properties, index, True)
    else:
        print("layout_png: no sky130A .lyp under $PDK_ROOT, default layer colours used", file=sys.stderr)
    view.max_hier()

    # scale bar below the cell
    margin = 0.04 * max(box.width(), box.height())
    target = db.DBox(box.left - margin, box.bottom - 3 * margin, box.right + margin, box.top + margin)
    length = round_length(box.width() / 4)
    ruler = lay.Annotation()
    ruler.p1 = db.DPoint(box.left, box.bottom - 2 * margin)
    ruler.p2 = db.DPoint(box.left + length, box.bottom - 2 * margin)
    ruler.style = lay.Annotation.StyleRuler
    ruler.main_position = lay.Annotation.PositionP1
    ruler.main_xalign = lay.Annotation.AlignLeft
    ruler.fmt = f"{length:g} um   cell {cell.name} {box.width():g} x {box.height():g} um"
    view.insert_annotation(ruler)

    # render without oversampling, so the picture keeps only the layer colours and fits a palette
    scale = LONG_SIDE / max(target.width(), target.height())
    width, height = round(target.width() * scale), round(target.height() * scale)
    pixels = view.get_pixels_with_options(width, height, 1, 1, 1, target)
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    if not (hasattr(pixels, "to_bytes") and write_palette_png(pixels, png)):
        pixels.write_png(png)


if __name__ == "__main__":
    main(sys.argv[1:])
