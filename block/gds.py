# KLayout batch: merge a routed DEF with our cells' own GDS into one GDS.
#   klayout -b -r block/gds.py -rd design=ccs8 -rd root=/path/to/repo
# Reads build/block/$design.def with build/tech/hulvet.tlef + build/block/cells.lef
# (the kit's KLayout tech and .map give the DEF layers), clears every LEF abstract
# and reads build/cells/CELL/CELL.gds in its place. Writes build/block/$design.gds.
import os, sys, glob
import pya

root = os.path.abspath(root)          # noqa: F821  (from -rd)
design = design                       # noqa: F821
pdk = os.environ["PDK_ROOT"] + "/sky130A/libs.tech/klayout/tech"
out = os.path.join(root, "build", "block")

tech = pya.Technology()
tech.load(pdk + "/sky130A.lyt")
opt = tech.load_layout_options
opt.lefdef_config.map_file = pdk + "/sky130A.map"
opt.lefdef_config.lef_files = [os.path.join(root, "build/tech/hulvet.tlef"),
                               os.path.join(out, "cells.lef")]
opt.lefdef_config.read_lef_with_def = False

ly = pya.Layout()
ly.read(os.path.join(out, design + ".def"), opt)
top = ly.cell(design)
used = set()
for c in ly.each_cell():
    if c.cell_index() != top.cell_index() and not c.name.startswith("VIA_"):
        used.add(c.name)
        c.clear()
errors = 0
for name in sorted(used):
    g = os.path.join(root, "build", "cells", name, name + ".gds")
    if not os.path.exists(g):
        print("ERROR no GDS for %s (tclsh lib/hulvet/build_cell.tcl %s)" % (name, name))
        errors += 1
        continue
    ly.read(g)

res = pya.Layout()
res.dbu = ly.dbu
t = res.create_cell(design)
t.copy_tree(top)
for c in res.each_cell():
    if c.is_empty():
        print("ERROR cell %s is empty after the merge" % c.name)
        errors += 1
    if c.name != design and c.parent_cells() == 0:
        print("ERROR orphan cell %s" % c.name)
        errors += 1
res.write(os.path.join(out, design + ".gds"))
print("build/block/%s.gds: %d cells, %d errors" % (design, res.cells(), errors))
sys.exit(1 if errors else 0)
