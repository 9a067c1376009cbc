import pya

# PICTURE
# doc/sha_layout.png is written by this script from the GDS of make layout:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd gds=build/gds/sha.gds \
#       -rd png=doc/sha_layout.png -r layout/picture.py
view = pya.LayoutView()
view.load_layout(gds, True)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1200, 360)
print(f"wrote {png}")
