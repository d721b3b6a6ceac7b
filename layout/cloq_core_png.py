#------------------------------------------------------------------------------
# cloq_core_png.py   generated doc/cloq_core_layout.png from the core GDS
#------------------------------------------------------------------------------
# Run after layout/cloq_core.tcl:  $PYTHON_EXE layout/cloq_core_png.py

import os
import sys

import klayout.lay as lay

root = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
gds = os.path.join(root, "build", "layout", "cloq_core.gds")
png = os.path.join(root, "doc", "cloq_core_layout.png")
layer_file = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

# layers shown: wells, diffusion, poly and the five routing metals
shown = {(31, 0), (1, 0), (5, 0), (8, 0), (10, 0), (30, 0), (50, 0), (67, 0)}

if not os.path.exists(gds):
    sys.exit(f"missing {gds}: run layout/cloq_core.tcl first")

view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layer_file)
view.max_hier()

iterator = view.begin_layers()
while not iterator.at_end():
    properties = iterator.current()
    properties.visible = (properties.source_layer, properties.source_datatype) in shown
    properties.dither_pattern = 1
    view.set_layer_properties(iterator, properties)
    iterator.next()

view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 640, 800)
print(f"wrote {png}, {os.path.getsize(png)} bytes")
