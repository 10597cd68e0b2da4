# Adds EXTBlock (111/0) over each rppd in a GDS that Magic wrote, which leaves that layer out.
# The block covers the resistor's poly, heads included, by 0.18 um (Rppd.d), as the kit's rppd PCell draws it:
#   klayout -zz -rd gds=build/layout/bvd_core.gds -rd cell=bvd_core -r extblock.py
import pya

layout = pya.Layout()
layout.read(gds)
top = layout.cell(cell)
body = pya.Region(top.begin_shapes_rec(layout.layer(128, 0)))
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
block = poly.interacting(body).merged().sized(round(0.18 / layout.dbu)) + pya.Region(top.begin_shapes_rec(layout.layer(28, 0))).interacting(body)
top.shapes(layout.layer(111, 0)).insert(block.merged())
layout.write(gds)
print(f"extblock: {block.merged().count()} EXTBlock shapes over {body.count()} rppd bodies in {cell}")
