#!/usr/bin/env python3
"""Renders a drawn cell's GDS to a PNG with the kit's layer colours: plot_layout.py GDS PNG [PIXELS]."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/ldo_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/ldo_core_layout.png"
size = int(sys.argv[3]) if len(sys.argv) > 3 else 900

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
view.max_hier()

# Implants and markers hide the devices, so only conducting layers stay visible.
shown = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20), (89, 44), (71, 20)}
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown

box = view.active_cellview().layout().top_cell().dbbox()
view.zoom_box(box.enlarged(2, 2))
view.save_image(png, size, size)
