import sys

import pya

# PICTURE
# Run by klayout -zz with gds and png given by -rd; writes the picture of doc/sha_layout.png.
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 340)
