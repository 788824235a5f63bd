# klayout -b -r kitcopy.py -rd kit=KIT.gds -rd cell=NAME -rd out=COPY.gds
# A renamed copy of one kit cell, made under build/ only: the control that the
# kit XOR check must flag.
import pya
src = pya.Layout()
src.read(kit)
dst = pya.Layout()
dst.dbu = src.dbu
dst.create_cell("copy_of_" + cell).copy_tree(src.cell(cell))
dst.write(out)
