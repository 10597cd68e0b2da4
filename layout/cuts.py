# Counts the via cuts on each heavy current path of the drawn core and gives their capacity at the
# kit's maximum current per cut (SG13G2 process specification, section 2.15):
#   klayout -zz -rd gds=build/layout/bvd_core.gds -r layout/cuts.py
import pya

LIMIT_MA = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
LAYER = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0)}
ROW_C = 6.6  # as in layout/bvd_core.tcl

layout = pya.Layout()
layout.read(gds)
top = layout.cell("bvd_core")
cuts = {name: pya.Region(top.begin_shapes_rec(layout.layer(*layer))) for name, layer in LAYER.items()}


def count(name, x1, y1, x2, y2):
    box = pya.Region(pya.DBox(x1, y1, x2, y2).to_itype(layout.dbu))
    return cuts[name].inside(box).count()


print(f"{'device':14} {'path':30} " + " ".join(f"{name:>8}" for name in LIMIT_MA) + "  least mA")
for inst in sorted(top.each_inst(), key=lambda inst: (inst.dcplx_trans.disp.y, inst.dcplx_trans.disp.x)):
    name = inst.cell.name
    if not name.startswith("npn13G2_nx"):
        continue
    nx = int(name.removeprefix("npn13G2_nx"))
    ox, oy = inst.dcplx_trans.disp.x, inst.dcplx_trans.disp.y
    e = 1.85 * (nx - 1)
    x1, x2 = ox - 0.95, ox + e + 0.95
    paths = [("emitter, plate to TopMetal1", (-0.8, 0.8)), ("collector, to the middle node", (1.0, 2.45))] if oy < 1 else \
            [("collector, to TopMetal1", (ROW_C + 1.0, ROW_C + 2.45))]
    for path, (y1, y2) in paths:
        found = {via: count(via, x1, y1, x2, y2) for via in LIMIT_MA}
        used = [found[via] * LIMIT_MA[via] for via in LIMIT_MA if found[via]]
        print(f"Nx={nx:<2} x={ox + e / 2:7.2f} {path:30} " + " ".join(f"{found[via]:8d}" for via in LIMIT_MA) + f"  {min(used):6.1f}")
    if nx == max(int(cell.name.removeprefix("npn13G2_nx")) for cell in layout.each_cell() if cell.name.startswith("npn13G2_nx")):
        # a main device's drop onto its bus (emitter from row M, collector from row C)
        y1, y2 = (-40, 0) if oy < 1 else (ROW_C, 40)
        print(f"Nx={nx:<2} x={ox + e / 2:7.2f} {'drop onto its TopMetal2 bus':30} " + " " * 45 +
              f"{count('TopVia2', ox + e / 2 - 2.1, y1, ox + e / 2 + 2.1, y2):8d}  {10.0 * count('TopVia2', ox + e / 2 - 2.1, y1, ox + e / 2 + 2.1, y2):6.1f}")

# Each resistor head: Via1 to Via4 along it; the TopVia1 cuts on the Metal5 that its stack reaches,
# and the TopVia2 cuts in the TopMetal1 pads above them.
poly = pya.Region(top.begin_shapes_rec(layout.layer(5, 0)))
metal5 = pya.Region(top.begin_shapes_rec(layout.layer(67, 0))).merged()
metal6 = pya.Region(top.begin_shapes_rec(layout.layer(126, 0))).merged()
for body in pya.Region(top.begin_shapes_rec(layout.layer(128, 0))).merged().each():
    centre = body.bbox().center().to_dtype(layout.dbu)
    for head in (poly.interacting(pya.Region(body)) - pya.Region(body)).merged().each():
        box = head.bbox().to_dtype(layout.dbu)
        side = "north" if box.center().y > centre.y else "south"
        found = {via: count(via, box.left, box.bottom - 0.3, box.right, box.top + 0.3) for via in ("Via1", "Via2", "Via3", "Via4")}
        strip = metal5.interacting(cuts["Via4"].interacting(pya.Region(head)))
        landing = cuts["TopVia1"].inside(strip)
        found["TopVia1"] = landing.count()
        found["TopVia2"] = cuts["TopVia2"].inside(metal6.interacting(landing)).count() if found["TopVia1"] else 0
        used = [found[via] * LIMIT_MA[via] for via in LIMIT_MA if found[via]]
        print(f"rppd w={box.width():<5.4g} x={centre.x:6.2f} {side + ' head':21} " + " ".join(f"{found[via]:8d}" for via in LIMIT_MA) + f"  {min(used):6.1f}")
