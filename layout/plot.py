# ------------------------------------------------------------------------------
# plot.py  PNG of the core layout, run by klayout -zz
# ------------------------------------------------------------------------------
import os
import pathlib

import pya

ROOT = pathlib.Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "gds" / "core.gds"
PNG = ROOT / "doc" / "plots" / "core_layout.png"
LYP = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "sg13g2.lyp"

# Fill, metal and marker layers that hide the devices
HIDDEN = {(40, 0), (111, 0), (28, 0), (14, 0), (63, 0)}

if not GDS.is_file():
    raise SystemExit(f"{GDS} is missing; run make layout")

view = pya.LayoutView()
view.load_layout(str(GDS), True)
view.load_layer_props(str(LYP))
view.max_hier()
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in HIDDEN or layer.source_datatype in (2, 25):
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Tall core: keep the width small so the file stays near 100 kB
box = view.cellview(0).cell.dbbox().enlarged(1.0)
width = 480
height = int(width * box.height() / box.width())
PNG.parent.mkdir(parents=True, exist_ok=True)
view.save_image_with_options(str(PNG), width, height, 1, 1, 0, box, False)
print(f"wrote {PNG} ({width} x {height})")
