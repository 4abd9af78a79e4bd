# Renders doc/ota_layout.png from the GDS that make ota-layout writes.
# Run from the project root: klayout -zz -r scripts/ota_png.py
import os

import klayout.db as db
import klayout.lay as lay

gds = "build/ota/ota.gds"
png = "doc/ota_layout.png"
layers = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Only the drawing layers, so the picture shows wells, diffusion, poly and metal.
shown = {(64, 20), (65, 20), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (44, 20), (66, 44)}
for node in view.each_layer():
    node.visible = (node.source_layer, node.source_datatype) in shown

view.zoom_fit()
view.save_image(png, 900, 1100)
print(f"wrote {png}")
