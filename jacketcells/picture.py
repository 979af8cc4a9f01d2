"""Picture of a layout"""

import argparse
import math
import shlex
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

from .kit import KitError, pdk_root

GENERATOR = "jacketcells.picture"
LAYER_PROPERTIES = "libs.tech/klayout/tech/sky130A.lyp"
WIDTH = 1600
WIDTHS = range(100, 8001)

# Layers drawn, each named in the legend when the cell uses it
SHOWN = {
    (64, 20): "nwell", (65, 20): "diff", (65, 44): "tap", (66, 20): "poly", (66, 13): "poly.res",
    (86, 20): "rpm", (79, 20): "urpm", (66, 44): "licon1", (67, 20): "li1", (67, 44): "mcon",
    (68, 20): "met1", (68, 44): "via", (69, 20): "met2", (69, 44): "via2", (70, 20): "met3",
    (70, 44): "via3", (71, 20): "met4", (71, 44): "via4", (72, 20): "met5", (89, 44): "capm",
}

# Label layers, drawn but left out of the legend
LABELS = {(64, 5), (66, 5), (67, 5), (68, 5), (69, 5), (70, 5), (71, 5), (72, 5)}

# Caption and legend text, on a layer the kit does not use
CAPTION = (1000, 0)

# Default font size for each picture width, and its character width in pixels, as measured with KLayout 0.30
FONTS = ((1000, 0, 8), (1400, 1, 9), (2400, 2, 11), (3600, 3, 13), (5600, 4, 17), (math.inf, 5, 23))

# Height in pixels taken by the view's scale bar
RULER = 64

GDS_HEADER = b"\x00\x06\x00\x02"


class Refusal(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        raise Refusal(message)


def picture_width(text):
    if not text.isdigit() or int(text) not in WIDTHS:
        raise argparse.ArgumentTypeError(
            f"{text} is not a whole number of pixels from {WIDTHS.start} to {WIDTHS.stop - 1}")
    return int(text)


def read(gds):
    path = Path(gds)
    if not path.is_file():
        raise Refusal(f"{gds} does not exist")
    with path.open("rb") as stream:
        if stream.read(4) != GDS_HEADER:
            raise Refusal(f"{gds} is not a GDS file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Refusal(f"{gds} cannot be read: {str(error).split(', in file')[0]}") from None
    return layout


def pick(layout, gds, name):
    if name is not None:
        cell = layout.cell(name)
        if cell is None:
            raise Refusal(f"{gds} has no cell {name}")
    else:
        tops = list(layout.top_cells())
        if len(tops) != 1:
            raise Refusal(f"{gds} has {len(tops)} top cells, name one with --cell")
        cell = tops[0]
    if cell.dbbox().empty():
        raise Refusal(f"cell {cell.name} in {gds} is empty")
    return cell


def font(pixels):
    return next((size, advance) for limit, size, advance in FONTS if pixels < limit)


def layers_in(layout, cell):
    """Shown layers that hold shapes in the cell or below it, in legend order."""
    found = []
    for key, name in SHOWN.items():
        index = layout.find_layer(*key)
        if index is not None and not cell.begin_shapes_rec(index).at_end():
            found.append((key, name))
    return found


def write(shapes, string, x, y):
    text = db.DText(string, x, y)
    text.valign = db.VAlign.VAlignCenter
    shapes.insert(text)


def decorate(layout, cell, pixels):
    """Place the cell in a frame cell with a caption and a legend above it, and return the frame and the view box."""
    box = cell.dbbox()
    advance = font(pixels)[1]
    line = 2 * advance
    margin = max(8, pixels // 50)
    scale = max(box.width() / (pixels - 2 * margin), box.height() / (2 * pixels))

    frame = layout.create_cell(f"{cell.name}__picture")
    frame.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    text = frame.shapes(layout.layer(*CAPTION))
    left = box.center().x - (pixels / 2 - margin) * scale

    # place the legend, bottom row first
    legend = layers_in(layout, cell)
    swatch = 3 * advance
    pitch = swatch + advance + max((len(name) for _, name in legend), default=0) * advance + 3 * advance
    columns = max(1, (pixels - 2 * margin) // pitch)
    rows = math.ceil(len(legend) / columns)
    bottom = box.top + (margin + 0.5 * line) * scale
    for place, (key, name) in enumerate(legend):
        row, column = divmod(place, columns)
        x = left + column * pitch * scale
        y = bottom + (rows - 1 - row) * 1.5 * line * scale
        frame.shapes(layout.layer(*key)).insert(
            db.DBox(x, y - 0.4 * line * scale, x + swatch * scale, y + 0.4 * line * scale))
        write(text, name, x + (swatch + advance) * scale, y)
    top = bottom + (rows - 1) * 1.5 * line * scale

    # write the caption
    top += 1.5 * line * scale
    write(text, f"{cell.name}   {box.width():.2f} x {box.height():.2f} um", left, top)
    top += (0.5 * line + margin) * scale

    # leave room for the scale bar, which the view draws in its lower left corner
    bottom = box.bottom - (margin + RULER) * scale
    half = pixels / 2 * scale
    return frame, db.DBox(box.center().x - half, bottom, box.center().x + half, top)


def style(view, properties):
    """Show the chosen layers in the kit's colours, and hide the rest."""
    view.load_layer_props(str(properties))
    keys = set(SHOWN) | LABELS
    iterator = view.begin_layers()
    while not iterator.at_end():
        node = iterator.current().dup()
        node.visible = (node.source_layer, node.source_datatype) in keys
        view.set_layer_properties(iterator, node)
        iterator.next()

    caption = lay.LayerPropertiesNode()
    caption.source = f"{CAPTION[0]}/{CAPTION[1]}@1"
    caption.name = "caption"
    caption.frame_color = caption.fill_color = 0xffffff

    # Draw the caption with no frame line, because a frame line puts a dot at each text origin.
    caption.width = 0
    view.insert_layer(view.end_layers(), caption)


def chunk(kind, data):
    return struct.pack(">I", len(data)) + kind + data + struct.pack(">I", zlib.crc32(kind + data))


def tag(png, texts):
    """Put tEXt chunks right after the PNG header chunk, generator first."""
    header = 8 + 4 + 4 + 13 + 4
    chunks = b"".join(chunk(b"tEXt", key.encode("latin-1") + b"\0" + value.encode("latin-1", "replace"))
                      for key, value in texts)
    return png[:header] + chunks + png[header:]


def draw(gds, png, name=None, pixels=WIDTH, command=""):
    # check every input before drawing
    layout = read(gds)
    cell = pick(layout, gds, name)
    out = Path(png)
    if not out.parent.is_dir():
        raise Refusal(f"{out.parent} is not a folder")
    try:
        properties = pdk_root() / LAYER_PROPERTIES
    except KitError as error:
        raise Refusal(str(error)) from None
    if not properties.is_file():
        raise Refusal(f"{properties} does not exist")

    # set up the view with every level of hierarchy
    frame, box = decorate(layout, cell, pixels)
    view = lay.LayoutView()
    index = view.show_layout(layout, False)
    view.cellview(index).cell = frame
    style(view, properties)
    view.max_hier_levels = 1000

    # Keep the grid on but draw none of its lines, because the scale bar is part of the grid.
    settings = {"background-color": "#000000", "default-font-size": font(pixels)[0], "text-visible": "true",
                "grid-visible": "true", "grid-show-ruler": "true", "grid-style0": "invisible",
                "grid-style1": "invisible", "grid-style2": "invisible"}
    for key, value in settings.items():
        view.set_config(key, str(value))

    # render and write the PNG
    height = round(pixels * box.height() / box.width())
    image = view.get_pixels_with_options(pixels, height, 1, 1, 0.0, box)
    texts = [("Software", f"{GENERATOR} with KLayout {db.__version__}"), ("Title", cell.name)]
    if command:
        texts.append(("Comment", command))
    try:
        out.write_bytes(tag(image.to_png_data(), texts))
    except OSError as error:
        raise Refusal(f"{out} cannot be written: {error.strerror}") from None
    bbox = cell.dbbox()
    return dict(path=str(out), width=pixels, height=height, cell=cell.name, size=(bbox.width(), bbox.height()))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    parser = Parser(prog=f"python -m {GENERATOR}", description="Draw a GDS cell to a PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell")
    parser.add_argument("--width", type=picture_width, default=WIDTH)
    try:
        arguments = parser.parse_args(argv)
        command = shlex.join(["python", "-m", GENERATOR, *argv])
        done = draw(arguments.gds, arguments.png, arguments.cell, arguments.width, command)
    except Refusal as error:
        print(f"{GENERATOR}: {error}", file=sys.stderr)
        return 2
    width_um, height_um = done["size"]
    print(f"{GENERATOR}: wrote {done['path']}, {done['width']} x {done['height']} px, "
          f"cell {done['cell']} {width_um:.2f} x {height_um:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
