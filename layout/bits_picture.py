# Draws the five phase bits side by side, in chain order, into one PNG with the kit's layer colours.
# Usage: klayout -zz -r layout/bits_picture.py -rd gds="A.gds B.gds ..." -rd png=doc/bits.png
import os
import pya

paths = globals().get("gds", "").split()
png = globals().get("png", "doc/bits.png")
if not paths:
    raise SystemExit("bits_picture: give the GDS files with -rd gds='A.gds B.gds'")
pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
properties = os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

# One layout holding every bit, 10 um apart on one row
combined = pya.Layout()
combined.dbu = 0.001
top = combined.create_cell("bits")
x = 0
for path in paths:
    source = pya.Layout()
    source.read(path)
    bit = source.top_cell()
    target = combined.create_cell(bit.name)
    target.copy_tree(bit)
    box = target.bbox()
    top.insert(pya.CellInstArray(target.cell_index(), pya.Trans(x - box.left, -box.bottom)))
    x += box.width() + int(10.0 / combined.dbu)

view = pya.LayoutView()
view.show_layout(combined, True)
view.load_layer_props(properties)
view.max_hier()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")

# Fill layers that hide the drawing under them are left out, as in layout/picture.py
hidden = {(189, 4), (8, 25), (10, 25), (30, 25), (50, 25), (67, 25), (126, 25), (134, 25)}
iterator = view.begin_layers()
while not iterator.at_end():
    node = iterator.current()
    if (node.source_layer, node.source_datatype) in hidden:
        node.visible = False
    iterator.next()

view.zoom_fit()
view.save_image(png, 1400, 500)
print(f"bits_picture: {png}")
