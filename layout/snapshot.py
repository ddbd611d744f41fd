# Picture of the drawn core for the documents: klayout -zz -r layout/snapshot.py
from pathlib import Path

import pya

ROOT = Path(__file__).resolve().parents[1] if "__file__" in globals() else Path.cwd()
GDS = ROOT / "build/layout/ldo_core.gds"
PNG = ROOT / "doc/ldo_core_layout.png"

# layer, colour, dither pattern (0 solid, 1 hollow, 5 sparse dots)
STYLE = [((31, 0), "#c8e6c9", 0), ((1, 0), "#2e7d32", 0), ((128, 0), "#ef6c00", 0), ((5, 0), "#c62828", 0),
         ((8, 0), "#1565c0", 5), ((10, 0), "#6a1b9a", 0), ((30, 0), "#00838f", 0), ((50, 0), "#9e9d24", 0),
         ((36, 0), "#5d4037", 5), ((126, 0), "#795548", 1)]

view = pya.LayoutView()
view.load_layout(str(GDS), False)
view.max_hier()
view.clear_layers()
for (layer, datatype), colour, dither in STYLE:
    node = pya.LayerPropertiesNode()
    node.source = f"{layer}/{datatype}@1"
    node.fill_color = node.frame_color = int(colour[1:], 16)
    node.dither_pattern = dither
    view.insert_layer(view.end_layers(), node)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
scale = 1200 / max(box.width(), box.height())
width, height = round(box.width() * scale), round(box.height() * scale)
view.save_image_with_options(str(PNG), width, height, 1, 1, 0, pya.DBox(), False)
print(f"wrote {PNG}, {PNG.stat().st_size // 1024} kB")
