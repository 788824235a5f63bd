# klayout -b -r kitxor.py -rd cells="a.gds b.gds ..." -rd kit=sky130_fd_sc_hd.gds -rd out=report.txt
# For each of our cells, is its device core a kit cell's, wherever it sits?
# A placement-independent signature: diffusion, poly, li1 and met1, clipped to
# the bounding box of diffusion and poly (the core: rails, padding and the
# boundary drop out) and moved so that box starts at the origin. Our cell is
# compared in all four orientations (R0, MX, MY, R180) with every kit cell whose
# diffusion and poly areas are ours (the XOR is empty only then); one line per
# cell: the closest kit cell, the number compared, the XOR area (um2). Equal = 0.
import pya

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]   # diff, poly, li1, met1
DBU = 0.001

def core(layout, cell, trans=pya.ICplxTrans()):
    """layers of `cell` in kit database units, oriented by trans, clipped to the
    diff+poly box, the box's lower left at the origin"""
    s = pya.ICplxTrans(layout.dbu / DBU)
    regs = []
    for l, d in LAYERS:
        li = layout.find_layer(l, d)
        r = pya.Region() if li is None else pya.Region(cell.begin_shapes_rec(li))
        regs.append(r.transformed(s).transformed(trans).merged())
    box = (regs[0] + regs[1]).bbox()
    if box.empty():
        return regs, (0.0, 0.0)
    clip = pya.Region(box)
    move = pya.ICplxTrans(1.0, 0, False, -box.left, -box.bottom)
    regs = [(r & clip).transformed(move) for r in regs]
    return regs, (round(regs[0].area() * DBU * DBU, 4), round(regs[1].area() * DBU * DBU, 4))

ORIENT = [pya.ICplxTrans(pya.ICplxTrans.R0), pya.ICplxTrans(pya.ICplxTrans.M0),
          pya.ICplxTrans(pya.ICplxTrans.M90), pya.ICplxTrans(pya.ICplxTrans.R180)]

kit_layout = pya.Layout()
kit_layout.read(kit)
kit_cores = []
for c in kit_layout.each_cell():
    if c.name.startswith("sky130_fd_sc_hd__"):
        regs, key = core(kit_layout, c)
        if key != (0.0, 0.0):
            kit_cores.append((c.name, key, regs))

def xor_area(a, b):
    return sum((x ^ y).area() for x, y in zip(a, b)) * DBU * DBU

lines = []
for path in cells.split():
    lay = pya.Layout()
    lay.read(path)
    top = lay.top_cell()
    w = round(top.bbox().width() * lay.dbu, 3)
    mine = [core(lay, top, t) for t in ORIENT]
    key = mine[0][1]
    same = [k for k in kit_cores if k[1] == key]
    # nothing with our areas: report the nearest by area, XOR against it anyway
    cands = same or sorted(kit_cores, key=lambda k: abs(k[1][0] - key[0]) + abs(k[1][1] - key[1]))[:1]
    best = None
    for name, _, regs in cands:
        d = min(xor_area(m[0], regs) for m in mine)
        if best is None or d < best[1]:
            best = (name, d)
    if best is None:
        lines.append("%s %.3f none 0 -1" % (top.name, w))
    else:
        lines.append("%s %.3f %s %d %.4f" % (top.name, w, best[0], len(same), best[1]))
open(out, "w").write("\n".join(lines) + "\n")
