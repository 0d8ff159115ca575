# ------------------------------------------------------------------------------
#  plot_layout.py    PNG of a drawn block for the datasheet
# ------------------------------------------------------------------------------
# Run in KLayout from the project's root, after make layout:
#   klayout -zz -rd cell=bjt_core -r doc/plot_layout.py

import os

import pya

PIXELS_PER_UM = 8
MAX_PIXELS    = 800

cell = globals().get("cell") or "bjt_core"
gds = f"build/layout/{cell}.gds"
png = f"doc/layout_{cell}.png"
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.active_cellview().cell.dbbox()
scale = min(PIXELS_PER_UM, MAX_PIXELS / max(box.width(), box.height()))
width = int(box.width() * scale) + 40
height = int(box.height() * scale) + 40
view.save_image(png, width, height)
print(f"{png}: {box.width():.1f} x {box.height():.1f} um, {width} x {height} pixels")
