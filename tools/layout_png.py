#!/usr/bin/env python3
# usage: $PYTHON_EXE tools/layout_png.py build/gds/CELL.gds doc/figures/CELL.png
import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.lay as lay

WIDTH = 1600
SHOWN = {1, 5, 8, 10, 30, 31, 50}


def add_text(path, key, text):
    data = Path(path).read_bytes()
    body = key.encode() + b"\0" + text.encode()
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body
    chunk += struct.pack(">I", zlib.crc32(b"tEXt" + body))
    end = data.rindex(b"IEND") - 4
    Path(path).write_bytes(data[:end] + chunk + data[end:])


def main(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(os.path.expandvars(
        "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
    view.max_hier()

    # drawing layers only, markers and text off
    for layer in view.each_layer():
        layer.visible = layer.source_layer in SHOWN and layer.source_datatype == 0
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")

    box = view.cellview(0).cell.dbbox().enlarged(2.0, 2.0)
    height = round(WIDTH * box.height() / box.width())
    Path(png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image_with_options(png, WIDTH, height, 0, 2, 0, box, False)
    add_text(png, "Comment", f"written by tools/layout_png.py from {gds}")


if __name__ == "__main__":
    main(*sys.argv[1:3])
