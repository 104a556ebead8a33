# Adds the implant marks that Magic's GDS output leaves off the poly resistors.
# Usage: klayout -zz -r layout/resistor_marks.py -rd gds=build/layout/rf_core.gds
# Magic writes rppd and rhigh without EXTBlock (111/0), and rhigh without nSD (7/0), so both
# are drawn here from each resistor's poly, grown by 0.18 um as the kit's cifout rules do.
import pya

POLY = (5, 0)
POLYRES = (128, 0)
NSD = (7, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.18
JOIN_UM = 0.155

gds = globals().get("gds")
if not gds:
    raise SystemExit("resistor_marks: give the GDS with -rd gds=FILE")

layout = pya.Layout()
layout.read(gds)
poly = layout.layer(*POLY)
polyres = layout.layer(*POLYRES)
nsd = layout.layer(*NSD)
extblock = layout.layer(*EXTBLOCK)
grow = int(round(GROW_UM / layout.dbu))
join = int(round(JOIN_UM / layout.dbu))

marked = 0
for cell in layout.each_cell():
    kind = cell.name.split("_")[0]
    if kind not in ("rppd", "rhigh"):
        continue
    body = pya.Region(cell.begin_shapes_rec(polyres))
    if body.is_empty():
        continue
    heads = pya.Region(cell.begin_shapes_rec(poly)).interacting(body)
    mark = (heads + body).merged().sized(grow).sized(join).sized(-join)
    cell.shapes(extblock).insert(mark)
    if kind == "rhigh":
        cell.shapes(nsd).insert(mark)
    marked += 1

layout.write(gds)
print(f"resistor_marks: {marked} resistor cells marked in {gds}")
