# ----------------------------------------------------------------------------
# render_png.py   picture of the core layout for the documents
# ----------------------------------------------------------------------------

import os
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "pa_core.gds"
PICTURE = ROOT / "doc" / "pa_core_layout.png"
PROPERTIES = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

WIDTH  = 900
HEIGHT = 820

# drawn layers only, so the picture stays small
SHOWN = {(1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0),
         (36, 0), (126, 0), (134, 0), (128, 0), (31, 0)}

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
view.save_image(str(PICTURE), WIDTH, HEIGHT)
print(f"wrote {PICTURE.relative_to(ROOT)}, {PICTURE.stat().st_size // 1024} kB")
