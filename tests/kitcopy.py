# Test helper (KLayout's own scripting): builds a cell from kit cells, as a copy would be made.
# usage: $PYTHON_EXE tests/kitcopy.py KIT.gds OUT.gds NAME ROW_UM PLACEMENT...
#   PLACEMENT = KITCELL:ORIENT:X_UM:ROW   ORIENT in R0 MX MY R180; ROW 0 (bottom) or 1 (top, which
#   flips the orientation in y as a hd row pair does). The kit cells are flattened into NAME, and
#   NAME's outline (81/4) is the bounding box of the placed kit outlines.
#   Extra argument "grow:LAYER/DT:UM" grows the first shape of that layer by UM on every side.
import sys
import klayout.db as db

kit_gds, out, name, row_um = sys.argv[1:5]
kit = db.Layout()
kit.read(kit_gds)
ly = db.Layout()
ly.dbu = kit.dbu
cell = ly.create_cell(name)
um = lambda v: int(round(float(v) / ly.dbu))
row = um(row_um)
codes = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}
flipy = {"R0": "MX", "MX": "R0", "MY": "R180", "R180": "MY"}
outline = db.Box()
grow = None
for arg in sys.argv[5:]:
    if arg.startswith("grow:"):
        grow = arg.split(":")[1:]
        continue
    kname, orient, x, r = arg.split(":")
    k = kit.cell(kname)
    if k is None:
        sys.exit("kitcopy.py: no kit cell %s" % kname)
    kbox = db.Region(k.begin_shapes_rec(kit.layer(81, 4))).bbox()
    if r == "1":
        orient = flipy[orient]
    t = db.Trans(codes[orient], 0, 0)
    b = kbox.transformed(t)
    t = db.Trans(um(x) - b.left, int(r) * row - b.bottom) * t  # outline's lower-left to (x, row)
    for li in kit.layer_indexes():
        dest = ly.layer(kit.get_info(li))
        it = k.begin_shapes_rec(li)
        while not it.at_end():
            cell.shapes(dest).insert(it.shape(), db.ICplxTrans(t) * it.trans())
            it.next()
    outline += kbox.transformed(t)
cell.shapes(ly.layer(81, 4)).clear()
cell.shapes(ly.layer(81, 4)).insert(outline)
if grow:
    li = ly.layer(*[int(v) for v in grow[0].split("/")])
    s = next(iter(cell.shapes(li).each()))
    s.polygon = s.polygon.sized(um(grow[1]))
ly.write(out)
print("built %s: %s" % (name, db.CplxTrans(ly.dbu) * outline))
