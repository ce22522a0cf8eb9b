"""Write a small PNG of a drawn block for the datasheet."""

import os
import sys

import klayout.lay as lay

gds, cell, png = sys.argv[1:4]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layout = view.active_cellview().layout()
view.active_cellview().cell = layout.cell(cell)
view.max_hier()
view.zoom_fit()
view.save_image(png, 900, int(900 * layout.cell(cell).dbbox().height() / layout.cell(cell).dbbox().width()) + 20)
