#!/usr/bin/env python3
import argparse
import os
import struct
import sys
import zlib

WIDTH = 1200
HEIGHTS = (240, 1200)  # the picture takes the block's aspect ratio within these
MAX_BYTES = 300_000


def add_text_chunk(path, key, text):
    """Insert a PNG tEXt chunk after the header chunk."""
    data = open(path, "rb").read()
    if data[:8] != b"\x89PNG\r\n\x1a\n":
        raise SystemExit(f"error: {path} is not a PNG file")
    body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    header_end = 8 + 4 + 4 + 13 + 4
    with open(path, "wb") as stream:
        stream.write(data[:header_end] + chunk + data[header_end:])


def main():
    parser = argparse.ArgumentParser(description="Picture of a drawn block.")
    parser.add_argument("gds", help="GDS of the block, e.g. build/gds/ormira_ppf.gds")
    parser.add_argument("png", help="picture to write, e.g. doc/img/ormira_ppf_layout.png")
    arguments = parser.parse_args()
    if not os.path.isfile(arguments.gds):
        raise SystemExit(f"error: {arguments.gds} does not exist")

    import klayout.lay as lay

    view = lay.LayoutView()
    view.load_layout(arguments.gds)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech",
                                       "sg13g2.lyp"))
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().layout().top_cell().dbbox()
    height = min(max(round(WIDTH * box.height() / box.width()), HEIGHTS[0]), HEIGHTS[1])
    view.save_image(arguments.png, WIDTH, height)
    if not os.path.isfile(arguments.png):
        raise SystemExit(f"error: KLayout wrote no {arguments.png}")
    add_text_chunk(arguments.png, "Software", "layout/plot_layout.py (KLayout LayoutView) from " + arguments.gds)
    size = os.path.getsize(arguments.png)
    if size > MAX_BYTES:
        raise SystemExit(f"error: {arguments.png} is {size} bytes, more than {MAX_BYTES}")
    print(f"{arguments.png}: {size} bytes")


if __name__ == "__main__":
    sys.exit(main())
