# Writes one npn13G2 from the kit's KLayout PCell into a GDS file, as a plain cell, for layout/bvd_core.tcl.
# One device a run, since the kit's PCells are run one at a time:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -rd nx=10 -rd out=npn13G2_nx10.gds -r npn13g2.py
import pya

layout = pya.Layout()
layout.technology_name = "sg13g2"
# The PCell takes its parameters as strings, as the kit's own tests give them.
device = layout.create_cell("npn13G2", "SG13_dev", {"Nx": str(nx), "le": "0.9u", "we": "0.07u"})
if device is None or device.bbox().empty():
    raise SystemExit(f"the kit's npn13G2 PCell drew nothing for Nx={nx}")
top = layout.create_cell(f"npn13G2_nx{nx}")
top.insert(pya.CellInstArray(device.cell_index(), pya.Trans()))
top.flatten(True)
layout.write(out)
