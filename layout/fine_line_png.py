# ------------------------------------------------------------------
# fine_line_png.py   picture of the drawn fine line for doc/
# ------------------------------------------------------------------
# $PYTHON_EXE layout/fine_line_png.py build/layout/fine_line.gds doc/fine_line.png

import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

# ------------------------------------------------------------------
# View
# ------------------------------------------------------------------

# source        fill      frame     dither
LAYERS = [
    ("31/0",  0xd8e8d0, 0x7fa070, 0),    # NWell
    ("1/0",   0x3cb043, 0x1e6b22, 0),    # Activ
    ("5/0",   0xd0302a, 0x801010, 0),    # GatPoly
    ("6/0",   0x202020, 0x000000, 0),    # Cont
    ("8/0",   0x4070e0, 0x2040a0, 0),    # Metal1
    ("19/0",  0x303060, 0x000000, 0),    # Via1
    ("10/0",  0xc060d0, 0x803090, 0),    # Metal2
    ("29/0",  0x404040, 0x000000, 0),    # Via2
    ("30/0",  0xf0a030, 0xb06010, 5),    # Metal3, hatched
]

# the left dummy, the lead-in and the first two stages; the other stages
# repeat the same cell
WINDOW = db.DBox(-1.4, -0.3, 4 * 5.70 + 0.3, 9.9)
PIXELS_PER_UM = 56

NOTE = b"made by layout/fine_line_png.py from build/layout/fine_line.gds"


def render(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, False)
    view.max_hier()
    for source, fill, frame, dither in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = source
        node.fill_color = fill
        node.frame_color = frame
        node.dither_pattern = dither
        view.insert_layer(view.end_layers(), node)
    width = int(WINDOW.width() * PIXELS_PER_UM)
    height = int(WINDOW.height() * PIXELS_PER_UM)
    view.save_image_with_options(png, width, height, 0, 0, 0, WINDOW, False)


# ------------------------------------------------------------------
# Provenance text chunk
# ------------------------------------------------------------------

def add_note(png):
    data = open(png, "rb").read()
    body = b"Comment\x00" + NOTE
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body) & 0xFFFFFFFF)
    end = data.index(b"IHDR") + 4 + 13 + 4
    open(png, "wb").write(data[:end] + chunk + data[end:])


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: fine_line_png.py GDS PNG")
    render(argv[1], argv[2])
    add_note(argv[2])


if __name__ == "__main__":
    main(sys.argv)
