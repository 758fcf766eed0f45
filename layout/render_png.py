# ----------------------------------------------------------------------------
# render_png.py   picture of a drawn block for the documents
# ----------------------------------------------------------------------------

import os
import struct
import zlib
from pathlib import Path

import pya

# BLOCK=supply_bypass in the environment picks another drawn block
ROOT = Path(__file__).resolve().parent.parent
BLOCK = os.environ.get("BLOCK", "pa_core")
GDS = ROOT / "build" / "gds" / f"{BLOCK}.gds"
PICTURE = ROOT / "doc" / f"{BLOCK}_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

WIDTH  = 1000       # pixels; the height follows the core's aspect

# drawn layers only, so the picture stays small
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0), (134, 0), (128, 0), (31, 0)}

def stamp(path, text):
    """A PNG Comment chunk after IHDR, naming the generator."""
    data = path.read_bytes()
    body = b"tEXt" + b"Comment\0" + text.encode("latin-1")
    chunk = struct.pack(">I", len(body) - 4) + body + struct.pack(">I", zlib.crc32(body))
    path.write_bytes(data[:33] + chunk + data[33:])


if not GDS.exists():
    raise SystemExit(f"{GDS} is missing, run make layout first")

view = pya.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(PROPERTIES))
view.max_hier()
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
bounds = view.cellview(0).cell.dbbox()
height = round(WIDTH * bounds.height() / bounds.width()) + 20
view.save_image(str(PICTURE), WIDTH, height)
stamp(PICTURE, f"Written by layout/render_png.py from build/gds/{BLOCK}.gds")
print(f"wrote {PICTURE.relative_to(ROOT)}, {PICTURE.stat().st_size // 1024} kB")
