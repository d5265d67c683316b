"""Drawn core picture for documents"""
import sys

import klayout.db as db
import klayout.lay as lay

gds, lyp, png = sys.argv[1:4]

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(lyp)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

# Hide implants, markers and pins
hidden = {(93, 44), (94, 20), (95, 20), (125, 44), (235, 4)}
for layer in view.each_layer():
    if (layer.source_layer, layer.source_datatype) in hidden or layer.source_datatype in (5, 16):
        layer.visible = False

view.save_image(png, 800, 800)
