# KLayout batch: add each cell's own cuts (mcon, GDS 67/44; via, 68/44) to its detailed LEF as OBS.
#   klayout -b -r block/lef_cuts.py -rd root=/path/to/repo
# Magic's `lef write` lists the metals but no cut layer, so the router cannot see a cell's
# cuts: it dropped its mcons beside (Magic mcon.2) or half on (a partial overlap of two
# mcons) a cell's own, and its via1 half on the via1 that joins hu_dlxtp_pulse_1's Q on met2
# (via.1a). Edits build/block/lef/CELL.lef in place (generated files).
import os, glob, re
import pya

CUTS = (("mcon", 67, 44), ("via", 68, 44))
root = os.path.abspath(root)  # noqa: F821
for lef in sorted(glob.glob(os.path.join(root, "build/block/lef/*.lef"))):
    name = os.path.basename(lef)[:-4]
    ly = pya.Layout()
    ly.read(os.path.join(root, "build/cells", name, name + ".gds"))
    cell = ly.cell(name)
    text = open(lef).read()
    lines = ""
    counts = []
    for lefname, layer, dtype in CUTS:
        text = re.sub(r"\n      LAYER %s ;\n(        RECT [^\n]*\n)*" % lefname, "\n", text)  # idempotent
        li = ly.find_layer(layer, dtype)
        rects = []
        if li is not None:
            it = cell.begin_shapes_rec(li)
            while not it.at_end():
                rects.append(it.shape().bbox().transformed(it.trans()))
                it.next()
        if rects:
            lines += "      LAYER %s ;\n" % lefname + "".join(
                "        RECT %.3f %.3f %.3f %.3f ;\n" % (b.left * ly.dbu, b.bottom * ly.dbu,
                                                      b.right * ly.dbu, b.top * ly.dbu)
                for b in sorted(rects, key=lambda b: (b.bottom, b.left)))
        counts.append("%d %s" % (len(rects), lefname))
    if lines:
        if "\n  OBS\n" in text:
            text = text.replace("\n  OBS\n", "\n  OBS\n" + lines, 1)
        else:
            text = text.replace("\nEND %s\n" % name, "\n  OBS\n%s  END\nEND %s\n" % (lines, name), 1)
    open(lef, "w").write(text)
    print("%s: %s" % (name, ", ".join(counts)))
