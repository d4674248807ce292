#-----------------------------------------------------------------------
# dsrl_bit_png.py : KLayout picture of the drawn bit cell
#-----------------------------------------------------------------------
# Run by make doc/dsrl_bit_layout.png:
#   klayout -zz -r layout/dsrl_bit_png.py -rd gds=FILE -rd png=FILE
# The kit's layer properties give the colours.

import os
import pya

GDS = gds  # noqa: F821 (set by -rd)
PNG = png  # noqa: F821 (set by -rd)
LYP = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# picture size in pixels
WIDTH = 1400
HEIGHT = 300

view = pya.LayoutView()
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
