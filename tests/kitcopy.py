# klayout -b -r kitcopy.py -rd kit=KIT.gds -rd cell=NAME -rd out=COPY.gds [-rd mode=MODE]
# A renamed copy of one kit cell, made under build/ only: the control that the
# kit XOR check must flag. MODE: plain (as drawn), shift (moved 0.46 um right and
# 0.17 um up), mirror (flipped left-right), pad (one site wider: the rails and the
# boundary run on over an empty site).
import pya
try:
    mode
except NameError:
    mode = "plain"
src = pya.Layout()
src.read(kit)
dst = pya.Layout()
dst.dbu = src.dbu
inner = dst.create_cell("kit_" + cell)
inner.copy_tree(src.cell(cell))
top = dst.create_cell("copy_of_" + cell)
um = lambda v: int(round(v / dst.dbu))
w = inner.bbox().width()
if mode == "shift":
    t = pya.Trans(um(0.46), um(0.17))
elif mode == "mirror":
    t = pya.Trans(pya.Trans.M90, w, 0)
else:
    t = pya.Trans()
top.insert(pya.CellInstArray(inner.cell_index(), t))
if mode == "pad":
    # the kit rails: li1 and met1 0.48 um bands centred on y = 0 and 2.72
    for l, d in [(67, 20), (68, 20)]:
        li = dst.layer(l, d)
        for yc in (0.0, 2.72):
            top.shapes(li).insert(pya.Box(w - um(0.01), um(yc - 0.24), w + um(0.46), um(yc + 0.24)))
dst.write(out, pya.SaveLayoutOptions())
