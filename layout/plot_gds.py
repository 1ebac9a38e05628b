# ----------------------------------------------------------------------------
# plot_gds.py
# PNG view of a GDS with the kit's layer colours
# ----------------------------------------------------------------------------

# Run with klayout -zz; GDS, PNG and WIDTH come from the environment.

import os

import pya

gds    = os.environ.get("GDS", "build/gds/integrator_core.gds")
png    = os.environ.get("PNG", "build/gds/integrator_core.png")
width  = int(os.environ.get("WIDTH", "1600"))
layers = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(layers)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.set_config("default-text-size", "2")

cell = view.active_cellview().cell
box = cell.dbbox().enlarged(5, 5)
view.zoom_box(box)
height = int(width * box.height() / box.width())
view.save_image(png, width, height)
print(f"wrote {png}")
