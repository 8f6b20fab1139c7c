"""Renders the drawn cells' GDS (make layout) to docs/layout_CELL.png with the kit's KLayout layer colours.

    $PYTHON_EXE layout/render.py [CELL ...]      (default: mlsa1 mlsa2 dummy_sense)

Each picture is about 800 pixels wide; its PNG text chunks name the GDS, the script that drew it and this
generator. Run from the project's root after make layout.
"""

import os
import struct
import sys
import zlib
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

CELLS = ["mlsa1", "mlsa2", "dummy_sense"]
WIDTH = 800


def render(cell, root=Path(".")):
    gds = root / "build" / "layout" / f"{cell}.gds"
    if not gds.is_file():
        raise SystemExit(f"{gds} is missing: run make layout first")
    layers = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not layers.is_file():
        raise SystemExit(f"{layers} is missing")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    box = view.active_cellview().layout().top_cell().dbbox()
    margin = 0.2
    view.zoom_box(db.DBox(box.left - margin, box.bottom - margin, box.right + margin, box.top + margin))
    height = round(WIDTH * (box.height() + 2 * margin) / (box.width() + 2 * margin))
    out = root / "docs" / f"layout_{cell}.png"
    view.save_image(str(out), WIDTH, height)
    script = "layout/dummy_sense.tcl through layout/mlsa1.tcl" if cell == "dummy_sense" else f"layout/{cell}.tcl"
    label(out, {"Title": f"{cell}, {box.width():.2f} x {box.height():.2f} um",
                "Source": f"build/layout/{cell}.gds, drawn by {script} (Magic, sky130A)",
                "Software": "layout/render.py (KLayout, the kit's sky130A.lyp colours); generated, do not edit"})
    return out


def label(png, texts):
    """Adds tEXt chunks after the PNG's header chunk."""
    data = png.read_bytes()
    if data[:8] != b"\x89PNG\r\n\x1a\n" or data[12:16] != b"IHDR":
        raise SystemExit(f"{png} is not a PNG")
    end = 8 + 8 + struct.unpack(">I", data[8:12])[0] + 4
    chunks = b""
    for key, text in texts.items():
        body = key.encode("latin-1") + b"\0" + text.encode("latin-1")
        chunks += struct.pack(">I", len(body)) + b"tEXt" + body + struct.pack(">I", zlib.crc32(b"tEXt" + body))
    png.write_bytes(data[:end] + chunks + data[end:])


if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        print(render(name))
