# Test helper (KLayout's own scripting): writes a damaged copy of a cell's GDS with one planted rect.
# usage: $PYTHON_EXE tests/plant.py IN.gds CELL OUT.gds LAYER/DT space|width VALUE_UM
#   space: a rect 0.7 um high whose top edge lies VALUE below the layer's lowest edge (a rail or a
#          pin shape), spanning up to 1 um of that edge, so its gap to the layer is exactly VALUE.
#   width: an isolated rect VALUE high and 1 um long, 2 um below the layer's lowest edge.
#   abut:  a 0.3 x 0.7 um rect VALUE/2 right of the outline (81/4), 0.8 um below the layer's lowest
#          edge: clean alone, VALUE from its twin when a left-right mirrored copy abuts on the right.
#   rows:  (li1) the cell's own li1 and mcons on its bottom rail (y within +-0.085 of the outline's
#          bottom) erased, and a 0.35 x 0.17 um rect VALUE above that band where no li1 is within
#          0.17: clean alone, VALUE from the li1 strap of a kit row abutting below.
import sys
import klayout.db as db

src, name, out, ld, kind, value = sys.argv[1:]
ly = db.Layout()
ly.read(src)
cell = ly.cell(name)
if cell is None:
    sys.exit("plant.py: %s has no cell %s" % (src, name))
layer = ly.layer(*[int(v) for v in ld.split("/")])
um = lambda v: int(round(float(v) / ly.dbu))
region = db.Region(cell.begin_shapes_rec(layer)).merged()
if region.is_empty():
    sys.exit("plant.py: %s has no shapes on %s" % (name, ld))
if kind == "rows":
    ob = db.Region(cell.begin_shapes_rec(ly.layer(81, 4))).bbox()
    band = db.Region(db.Box(ob.left - um(1), ob.bottom - um(0.085), ob.right + um(1), ob.bottom + um(0.085)))
    for l in (layer, ly.layer(67, 44)):  # li1, mcon
        for c in [cell] + [ly.cell(i) for i in cell.called_cells()]:
            kept = db.Region(c.shapes(l)) - band
            c.shapes(l).clear()
            c.shapes(l).insert(kept)
    region = db.Region(cell.begin_shapes_rec(layer)).merged()
    y0 = ob.bottom + um(0.085) + um(value)
    near = region & db.Region(db.Box(ob.left, y0 - um(0.17), ob.right, y0 + um(0.34)))
    x = ob.left + um(0.3)
    while x + um(0.35) < ob.right - um(0.3):
        if (near & db.Region(db.Box(x - um(0.17), y0 - um(0.17), x + um(0.52), y0 + um(0.34)))).is_empty():
            break
        x += um(0.005)
    else:
        sys.exit("plant.py: no free 0.35 um of li1 above the bottom rail of %s" % name)
    rect = db.Box(x, y0, x + um(0.35), y0 + um(0.17))
    cell.shapes(layer).insert(rect)
    ly.write(out)
    print("planted %s rows %s um: %s" % (ld, value, db.CplxTrans(ly.dbu) * rect))
    sys.exit(0)
bottom = region.bbox().bottom
low = [e for e in region.edges() if e.p1.y == bottom and e.p2.y == bottom]
edge = max(low, key=lambda e: abs(e.p2.x - e.p1.x))
x0, x1 = sorted((edge.p1.x, edge.p2.x))
if x1 - x0 >= um(1.5):  # a rail: keep clear of the cell's corners (and abutting cells)
    x0 += um(0.25)
x1 = min(x1, x0 + um(1.0))
if x1 - x0 < um(0.2):
    sys.exit("plant.py: lowest %s edge %s is too short to plant beside" % (ld, edge))
if kind == "space":
    top = bottom - um(value)
    rect = db.Box(x0, top - um(0.7), x1, top)
elif kind == "width":
    top = bottom - um(2.0)
    rect = db.Box(x0, top - um(value), x0 + um(1.0), top)
elif kind == "abut":
    right = db.Region(cell.begin_shapes_rec(ly.layer(81, 4))).bbox().right
    if um(value) % (2 * um(0.005)):
        sys.exit("plant.py: abut needs a gap of whole 10 nm steps (a mirrored pair), not %s" % value)
    x = right + um(value) // 2
    rect = db.Box(x, bottom - um(1.5), x + um(0.3), bottom - um(0.8))
else:
    sys.exit("plant.py: kind must be space, width or abut, not %s" % kind)
cell.shapes(layer).insert(rect)
ly.write(out)
print("planted %s %s %s um: %s" % (ld, kind, value, db.CplxTrans(ly.dbu) * rect))
