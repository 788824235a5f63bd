# klayout -b -r assemble.py -rd list=ARR.txt -rd out=ARR.gds -rd top=NAME
# Places each cell's own GDS as a placer would. ARR.txt has one line per
# instance: "gds_path width height x y fx fy" (um; fx/fy = mirrored in x/y).
import pya

lay = pya.Layout()
lay.dbu = 0.001
top = lay.create_cell(top)
cells = {}
for line in open(list).read().splitlines():
    if not line.strip():
        continue
    path, w, h, x, y, fx, fy = line.split()
    w, h, x, y = (float(v) for v in (w, h, x, y))
    if path not in cells:
        before = set(c.cell_index() for c in lay.each_cell())
        lay.read(path)
        new = [c for c in lay.top_cells() if c.cell_index() not in before and c.cell_index() != top.cell_index()]
        cells[path] = new[0].cell_index()
    fx, fy = fx == "1", fy == "1"
    # mirror about x (y -> -y) then rotate: fy alone = M0, fx alone = M90, both = R180
    if fx and fy:
        t = pya.DTrans(2, False, x + w, y + h)
    elif fy:
        t = pya.DTrans(0, True, x, y + h)
    elif fx:
        t = pya.DTrans(2, True, x + w, y)
    else:
        t = pya.DTrans(0, False, x, y)
    top.insert(pya.DCellInstArray(cells[path], t))
lay.write(out)
