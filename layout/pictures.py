#!/usr/bin/env python3
# Layout pictures for the documents

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout/tech"
DOC = Path(__file__).resolve().parent.parent / "doc"
WIDTH = 800
MAX_HEIGHT = 1200
SIZE_LIMIT = 300_000


class PictureError(Exception):
    pass


def picture(path, properties, output=None, width=WIDTH, size_limit=SIZE_LIMIT):
    path = Path(path)
    if not path.is_file():
        raise PictureError(f"{path}: no such file")
    print(f"pictures: reading {path}", flush=True)

    # load the block with the kit's colours
    view = lay.LayoutView()
    try:
        view.load_layout(str(path), False)
    except RuntimeError as error:
        raise PictureError(f"{path}: not a readable layout ({error})") from None
    layout = view.cellview(0).layout()
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PictureError(f"{path}: {len(tops)} top cells, expected one")
    view.load_layer_props(str(properties))
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()

    # frame the whole block with a small margin
    box = tops[0].dbbox()
    if box.empty() or box.width() <= 0 or box.height() <= 0:
        raise PictureError(f"{path}: the top cell {tops[0].name} is empty")
    frame = box.enlarged(0.02 * max(box.width(), box.height()))
    height = max(100, min(MAX_HEIGHT, round(width * frame.height() / frame.width())))

    # write the PNG and check its size
    if output is None:
        output = DOC / f"layout_{path.stem.removeprefix('leywake_')}.png"
    output = Path(output)
    view.save_image_with_options(str(output), width, height, 0, 0, 0, frame, False)
    if not output.is_file():
        raise PictureError(f"{output}: not written")
    size = output.stat().st_size
    print(f"pictures: {tops[0].name} -> {output} ({width} x {height} px, {size // 1000} kB)", flush=True)
    if size > size_limit:
        raise PictureError(f"{output}: {size // 1000} kB, above {size_limit // 1000} kB")


def main(paths):
    if not paths:
        print("pictures: usage: pictures.py LAYOUT.gds [LAYOUT.gds ...]", file=sys.stderr)
        return 2
    properties = KIT / "sg13g2.lyp"
    if not properties.is_file():
        print(f"pictures: error: {properties}: no layer properties", file=sys.stderr)
        return 1

    failed = False
    for path in paths:
        try:
            picture(path, properties)
        except PictureError as error:
            print(f"pictures: error: {error}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
