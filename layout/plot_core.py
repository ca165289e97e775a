# makes doc/comparator_core.png from build/layout/comparator_core.gds
# klayout -zz -r layout/plot_core.py
import os

import pya

GDS = "build/layout/comparator_core.gds"
PNG = "doc/comparator_core.png"
LAYERS = [
    ("nwell", "64/20", 0x8080c0, 1), ("diff", "65/20", 0x40b040, 0), ("tap", "65/44", 0x208020, 0),
    ("poly", "66/20", 0xe03030, 0), ("rpm", "86/20", 0xd09000, 1), ("li", "67/20", 0xa060e0, 9),
    ("met1", "68/20", 0x2060ff, 5), ("met2", "69/20", 0xe040c0, 8), ("met3", "70/20", 0x00a0a0, 12),
]

view = pya.LayoutView()
view.load_layout(GDS, False)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.clear_layers()
for name, source, colour, pattern in LAYERS:
    layer = pya.LayerProperties()
    layer.source = source + "@1"
    layer.name = name
    layer.fill_color = colour
    layer.frame_color = colour
    layer.dither_pattern = pattern
    view.insert_layer(view.end_layers(), layer)
view.max_hier()
view.zoom_fit()
box = view.active_cellview().layout().top_cell().dbbox()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image_with_options(PNG, 640, round(640 * box.height() / box.width()), 0, 0, 0, pya.DBox(), False)
