# Counts the via cuts on each heavy current path of the drawn core and gives their capacity at the
# kit's maximum current per cut (SG13G2 process specification, section 2.15):
#   klayout -zz -rd gds=build/layout/bvd_core.gds -r layout/cuts.py
import pya

LIMIT_MA = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
LAYER = {"Via1": (19, 0), "Via2": (29, 0), "Via3": (49, 0), "Via4": (66, 0), "TopVia1": (125, 0), "TopVia2": (133, 0)}

layout = pya.Layout()
layout.read(gds)
top = layout.cell("bvd_core")
cuts = {name: pya.Region(top.begin_shapes_rec(layout.layer(*layer))) for name, layer in LAYER.items()}


def count(name, x1, y1, x2, y2):
    box = pya.Region(pya.DBox(x1, min(y1, y2), x2, max(y1, y2)).to_itype(layout.dbu))
    return cuts[name].inside(box).count()


def report(label, found):
    used = [found[via] * LIMIT_MA[via] for via in LIMIT_MA if found[via]]
    print(f"{label:44} " + " ".join(f"{found[via]:8d}" for via in LIMIT_MA) + f"  {min(used):6.1f}")


print(f"{'device and path':44} " + " ".join(f"{name:>8}" for name in LIMIT_MA) + "  least mA")
# Paths in the device's own frame (a device turned over has y negated): the emitter plate up to
# TopMetal1, and the collector bar with its widened Metal1 and, for a cascode, its stack to TopMetal1.
main_nx = max(int(cell.name.removeprefix("npn13G2_nx")) for cell in layout.each_cell() if cell.name.startswith("npn13G2_nx"))
instances = [inst for inst in top.each_inst() if inst.cell.name.startswith("npn13G2_nx")]
for inst in sorted(instances, key=lambda inst: (-inst.dcplx_trans.disp.y, inst.dcplx_trans.disp.x)):
    nx = int(inst.cell.name.removeprefix("npn13G2_nx"))
    ox, oy = inst.dcplx_trans.disp.x, inst.dcplx_trans.disp.y
    sign = -1 if inst.dcplx_trans.is_mirror() else 1
    e = 1.85 * (nx - 1)
    x1, x2 = ox - 0.95, ox + e + 0.95
    # Which of the rows: the main devices and cascodes face up; row N (the size of the main devices)
    # and the auxiliary block face down. Row N carries no current and is left out.
    if sign < 0 and nx == main_nx:
        continue
    neighbours = [other for other in instances if other.cell.name == inst.cell.name and other.dcplx_trans.disp.x == ox]
    below = any(sign * (other.dcplx_trans.disp.y - oy) > 0 for other in neighbours if other.dcplx_trans.is_mirror() == (sign < 0))
    name = f"Nx={nx:<2} x={ox + e / 2:7.2f} y={oy:6.2f}"
    if below:
        # a device with its cascode on the collector side
        report(f"{name} emitter, plate to TopMetal1", {via: count(via, x1, oy - 0.8, x2, oy + 0.8) for via in LIMIT_MA})
        report(f"{name} collector, to the middle node", {via: count(via, x1, oy + sign * 1.0, x2, oy + sign * 2.45) for via in LIMIT_MA})
    else:
        report(f"{name} collector, to TopMetal1", {via: count(via, x1, oy + sign * 1.0, x2, oy + sign * 3.45) for via in LIMIT_MA})
    if nx == main_nx:
        # the drop onto its TopMetal2 bus: below the emitter of a main device, above the collector of a cascode
        y1, y2 = (oy - 12, oy) if below else (oy, oy + 30)
        found = count("TopVia2", ox + e / 2 - 3.1, y1, ox + e / 2 + 3.1, y2)
        print(f"{name + ' drop onto its TopMetal2 bus':44} " + " " * 45 + f"{found:8d}  {10.0 * found:6.1f}")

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
        report(f"rppd w={box.width():<5.4g} x={centre.x:6.2f} y={centre.y:6.2f} {side} head", found)
