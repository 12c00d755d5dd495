# ------------------------------------------------------------------------------
# plot.py                  PNG of a GDS in the kit's colours
# ------------------------------------------------------------------------------

import os

import pya

PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(PROPERTIES)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()

# whole cell unless a window in um is given
area = view.active_cellview().cell.dbbox()
if "window" in globals():
    area = pya.DBox(*[float(value) for value in window.split(",")])
area = area.enlarged(0.02 * area.width(), 0.02 * area.height())
pixels = int(globals().get("width", "800"))
view.zoom_box(area)
view.save_image(png, pixels, round(pixels * area.height() / area.width()))
