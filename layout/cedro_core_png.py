# klayout -zz -r layout/cedro_core_png.py -rd gds=build/layout/cedro_core.gds -rd png=doc/cedro_core_layout.png
import os

import klayout.lay as lay

PDK = os.environ.get("PDK_ROOT", "/opt/pdk")
SHOWN = {"64/20", "65/20", "66/20", "66/13", "67/20", "68/20", "69/20", "70/20", "71/20", "72/20", "75/20", "89/44", "94/20", "65/44"}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(PDK, "sky130A/libs.tech/klayout/tech/sky130A.lyp"))

# Only the drawing layers that show the floorplan, without implants and markers
for node in view.each_layer():
    node.visible = f"{node.source_layer}/{node.source_datatype}" in SHOWN
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, 900)
