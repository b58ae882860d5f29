"""Render a leaf layout to a PNG for the documents.

Usage: $PYTHON_EXE layout/picture.py build/layout/integ1_rc.gds doc/layout/integ1_rc.png [WIDTH HEIGHT]
"""
import os
import struct
import sys
import zlib

import klayout.db as db
import klayout.lay as lay

WIDTH = 1000
HEIGHT = 520

# layer, datatype, colour and stipple; KLayout draws the first on top
LAYERS = [
    (31, 0, 0xD8E8D0, 1),   # NWell
    (1, 0, 0x2E8B57, 0),    # Activ
    (5, 0, 0xD22D2D, 0),    # GatPoly
    (128, 0, 0xE06060, 0),  # PolyRes, the rppd bodies
    (8, 0, 0x1E64C8, 0),    # Metal1
    (10, 0, 0xA050C8, 0),   # Metal2
    (30, 0, 0x20A0A0, 0),   # Metal3
    (50, 0, 0xC89600, 0),   # Metal4
    (67, 0, 0x707070, 1),   # Metal5
    (36, 0, 0xF5D0A0, 0),   # MIM
    (126, 0, 0x3C3C96, 1),  # TopMetal1
    (134, 0, 0x963C3C, 0),  # TopMetal2
]


def tag(path, generator):
    """Add a tEXt chunk after IHDR naming the script that made the file."""
    with open(path, "rb") as handle:
        data = handle.read()
    text = b"Software\0" + generator.encode()
    chunk = struct.pack(">I", len(text)) + b"tEXt" + text
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + text) & 0xFFFFFFFF)
    end_of_header = 8 + 25
    with open(path, "wb") as handle:
        handle.write(data[:end_of_header] + chunk + data[end_of_header:])


def main(gds, png, width=WIDTH, height=HEIGHT):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, False)
    view.max_hier()
    for layer, datatype, colour, stipple in reversed(LAYERS):
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = 0xFF000000 | colour
        props.frame_color = 0xFF000000 | colour
        props.dither_pattern = stipple
        props.width = 1
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    view.save_image_with_options(png, width, height, 1, 2, 0, db.DBox(), False)
    tag(png, "layout/picture.py from " + os.path.basename(gds))


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2], *[int(value) for value in sys.argv[3:5]])
