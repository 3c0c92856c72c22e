# Renders a GDS cell to a PNG with the kit's layer colours (klayout -zz -r, with -rd gds, png, width).
import os
import sys
import pya

gds = globals().get("gds")
png = globals().get("png")
width = int(globals().get("width", "800"))
if not gds or not png or not os.path.isfile(gds):
    print(f"layout_png: no GDS file {gds!r} or no png path", file=sys.stderr)
    sys.exit(1)

properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()

box = view.cellview(0).cell.dbbox()
height = max(100, int(width * box.height() / box.width()))
view.save_image(png, width, height)
print(f"layout_png: wrote {png} ({width} x {height})")
