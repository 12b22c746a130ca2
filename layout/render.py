# ============================================================================
# render.py               Picture of the core layout for the documents
# ============================================================================

# KLayout runs it after make layout:
#   klayout -zz -r layout/render.py -rd gds=build/layout/ocast_core.gds \
#           -rd png=doc/ocast_core.png

import os
import sys

import pya

WIDTH  = 900
HEIGHT = 620

if not os.path.isfile(gds):
    print(f"render.py: no GDS {gds}", file=sys.stderr)
    sys.exit(1)

view = pya.LayoutView()
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"],
                                   "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"), True)
view.add_missing_layers()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
print(f"wrote {png}")
