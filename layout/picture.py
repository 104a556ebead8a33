# Draws doc/rf_core.png from build/layout/rf_core.gds with the kit's layer colours.
# Usage: klayout -zz -r layout/picture.py -rd gds=build/layout/rf_core.gds -rd png=doc/rf_core.png
import os
import pya

gds = globals().get("gds", "build/layout/rf_core.gds")
png = globals().get("png", "doc/rf_core.png")
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
properties = os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

view = pya.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Fill layers that hide the drawing under them are left out
hidden = {(189, 4), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    iterator.next()

view.zoom_fit()
view.save_image(png, 1000, 1000)
print(f"picture: {png}")
