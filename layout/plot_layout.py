# ============================================================================
# plot_layout.py  PNG of a GDS in the kit's colours
# ============================================================================
# $PYTHON_EXE layout/plot_layout.py build/gds/ermsha_amp.gds doc/img/layout.png
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.max_hier()
# drawing layers, lowest first
LAYERS = [((31, 0), 0xd0e8d0), ((1, 0), 0x40a040), ((5, 0), 0xd03030), ((8, 0), 0x3050d0),
          ((10, 0), 0x9060c0), ((30, 0), 0x30a0a0), ((50, 0), 0xc08030), ((67, 0), 0xa0a0a0),
          ((36, 0), 0x606060), ((126, 0), 0xe0c040), ((134, 0), 0xe06080)]
view.clear_layers()
for (layer, datatype), colour in LAYERS:
    node = lay.LayerPropertiesNode()
    node.source = "%d/%d@1" % (layer, datatype)
    node.fill_color = node.frame_color = colour
    node.dither_pattern = 0 if (layer, datatype) in ((31, 0), (1, 0)) else 2
    view.insert_layer(view.end_layers(), node)
view.zoom_fit()
box = view.active_cellview().cell.dbbox()
width = 1400
view.save_image_with_options(png, width, int(width * box.height() / box.width()) + 20, 0, 2, 0, db.DBox(), False)
print("plot_layout: wrote", png, os.path.getsize(png), "bytes")
