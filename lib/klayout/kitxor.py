# klayout -b -r kitxor.py -rd cells="a.gds b.gds ..." -rd kit=sky130_fd_sc_hd.gds -rd out=report.txt
# For each of our cells, XOR of diffusion, poly, li1 and met1 against every kit
# cell of the same width (both at their origin, as drawn): one line per cell with
# the closest kit cell and the area (um2) by which it differs. Equal = 0.
import pya

LAYERS = [(65, 20), (66, 20), (67, 20), (68, 20)]   # diff, poly, li1, met1

def regions(layout, cell):
    out = []
    for l, d in LAYERS:
        li = layout.find_layer(l, d)
        r = pya.Region() if li is None else pya.Region(cell.begin_shapes_rec(li))
        out.append(r.merged())
    return out

kit_layout = pya.Layout()
kit_layout.read(kit)
def width(layout, cell):
    # the cell boundary (areaid.standardc, 81/4), not the rails' or wells' overhang
    bl = layout.find_layer(81, 4)
    r = pya.Region(cell.begin_shapes_rec(bl)) if bl is not None else pya.Region()
    box = r.bbox() if not r.is_empty() else cell.bbox()
    return round(box.width() * layout.dbu, 3)

kit_cells = {}
for c in kit_layout.each_cell():
    if c.name.startswith("sky130_fd_sc_hd__"):
        kit_cells.setdefault(width(kit_layout, c), []).append(c)

lines = []
for path in cells.split():
    lay = pya.Layout()
    lay.read(path)
    top = lay.top_cell()
    w = width(lay, top)
    ours = regions(lay, top)
    scale = lay.dbu / kit_layout.dbu
    best = None
    for kc in kit_cells.get(w, []):
        theirs = regions(kit_layout, kc)
        diff = 0.0
        for a, b in zip(ours, theirs):
            x = (a.transformed(pya.ICplxTrans(scale)) ^ b)
            diff += x.area() * kit_layout.dbu * kit_layout.dbu
        if best is None or diff < best[1]:
            best = (kc.name, diff)
    if best is None:
        lines.append("%s %.3f none 0 -1" % (top.name, w))
    else:
        lines.append("%s %.3f %s %d %.4f" % (top.name, w, best[0], len(kit_cells.get(w, [])), best[1]))
open(out, "w").write("\n".join(lines) + "\n")
