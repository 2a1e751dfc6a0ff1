# ------------------------------------------------------------------------------
# plot_layout.py  --  PNG picture of a GDS with the kit's layer colours
# ------------------------------------------------------------------------------
# Usage: $PYTHON_EXE layout/plot_layout.py IN.gds OUT.png
import os
import sys

import klayout.lay as lay

WIDTH_PX = 1200
HEIGHT_PX = 420

if len(sys.argv) != 3:
    sys.exit("usage: plot_layout.py IN.gds OUT.png")
source, target = sys.argv[1:]
if not os.path.isfile(source):
    sys.exit("plot_layout.py: %s is missing" % source)
properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                          "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
if not os.path.isfile(properties):
    sys.exit("plot_layout.py: %s is missing" % properties)

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.load_layout(source, True)
view.load_layer_props(properties)
view.max_hier()
view.zoom_fit()
view.save_image(target, WIDTH_PX, HEIGHT_PX)
print("plot_layout.py: %s" % target)
