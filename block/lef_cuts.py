# KLayout batch: add each cell's own mcon cuts (GDS 67/44) to its detailed LEF as OBS.
#   klayout -b -r block/lef_cuts.py -rd root=/path/to/repo
# Magic's `lef write` lists li1 and met1 but no cut layer, so the router cannot see
# a cell's mcons and drops its own vias beside them (Magic mcon.2, or a partial
# overlap of two mcons). Edits build/block/lef/CELL.lef in place (generated files).
import os, glob, re
import pya

root = os.path.abspath(root)  # noqa: F821
for lef in sorted(glob.glob(os.path.join(root, "build/block/lef/*.lef"))):
    name = os.path.basename(lef)[:-4]
    ly = pya.Layout()
    ly.read(os.path.join(root, "build/cells", name, name + ".gds"))
    cell = ly.cell(name)
    li = ly.find_layer(67, 44)
    rects = []
    if li is not None:
        it = cell.begin_shapes_rec(li)
        while not it.at_end():
            b = it.shape().bbox().transformed(it.trans())
            rects.append(b)
            it.next()
    text = open(lef).read()
    text = re.sub(r"\n      LAYER mcon ;\n(        RECT [^\n]*\n)*", "\n", text)  # idempotent
    if rects:
        lines = "      LAYER mcon ;\n" + "".join(
            "        RECT %.3f %.3f %.3f %.3f ;\n" % (b.left * ly.dbu, b.bottom * ly.dbu,
                                                  b.right * ly.dbu, b.top * ly.dbu)
            for b in sorted(rects, key=lambda b: (b.bottom, b.left)))
        if "\n  OBS\n" in text:
            text = text.replace("\n  OBS\n", "\n  OBS\n" + lines, 1)
        else:
            text = text.replace("\nEND %s\n" % name, "\n  OBS\n%s  END\nEND %s\n" % (lines, name), 1)
    open(lef, "w").write(text)
    print("%s: %d mcon" % (name, len(rects)))
