# Test helper (KLayout's own scripting): writes a damaged copy of a cell's GDS with one planted rect
# (sd: one planted device).
# usage: $PYTHON_EXE tests/plant.py IN.gds CELL OUT.gds LAYER/DT space|width|abut|rows|npc|sd VALUE_UM
#   space: a rect 0.7 um high whose top edge lies VALUE below the layer's lowest edge (a rail or a
#          pin shape), spanning up to 1 um of that edge, so its gap to the layer is exactly VALUE.
#   width: an isolated rect VALUE high and 1 um long, 2 um below the layer's lowest edge.
#   abut:  a 0.3 x 0.7 um rect VALUE/2 right of the outline (81/4), 0.8 um below the layer's lowest
#          edge: clean alone, VALUE from its twin when a left-right mirrored copy abuts on the right.
#   rows:  (li1) the cell's own li1 and mcons on its bottom rail (y within +-0.085 of the outline's
#          bottom) erased, and a 0.35 x 0.17 um rect VALUE above that band where no li1 is within
#          0.17: clean alone, VALUE from the li1 strap of a kit row abutting below.
#   npc:   (LAYER npc) of the cell's npc edges facing a gate (poly and diff) in projection, the one
#          nearest a gate but at least 0.1 from it (so a plant at 0.09 is a real shape) is moved
#          out to VALUE from that gate: a rect over the whole edge's length, npc widths unchanged.
#   sd:    (LAYER diff) an isolated device 2 um below the layer's lowest edge: diff 0.5 high, a
#          0.15 poly gate across it with 0.13 end caps, the diff VALUE past the gate on its left
#          (the source/drain length of poly.7) and 0.3 on its right.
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
if kind == "npc":
    gate = (db.Region(cell.begin_shapes_rec(ly.layer(66, 20))) & db.Region(cell.begin_shapes_rec(ly.layer(65, 20)))).merged()
    pairs = [p for p in region.separation_check(gate, um(0.3), False, db.Metrics.Projection).each()
             if p.distance() >= um(0.1)]
    if not pairs:
        sys.exit("plant.py: no npc edge of %s faces a gate between 0.1 and 0.3 um" % name)
    pair = min(pairs, key=lambda p: (p.distance(), p.first.p1.y, p.first.p1.x))
    f, g = pair.first, pair.second
    edge = [e for e in region.edges() if e.contains(f.p1) and e.contains(f.p2)][0]
    if edge.dy() == 0:
        x0, x1 = sorted((edge.p1.x, edge.p2.x))
        y = g.p1.y + um(value) if g.p1.y < edge.p1.y else g.p1.y - um(value)
        rect = db.Box(x0, min(y, edge.p1.y), x1, max(y, edge.p1.y))
    else:
        y0, y1 = sorted((edge.p1.y, edge.p2.y))
        x = g.p1.x + um(value) if g.p1.x < edge.p1.x else g.p1.x - um(value)
        rect = db.Box(min(x, edge.p1.x), y0, max(x, edge.p1.x), y1)
    cell.shapes(layer).insert(rect)
    ly.write(out)
    print("planted %s npc %s um from the gate edge %s: %s" % (ld, value, db.CplxTrans(ly.dbu) * g, db.CplxTrans(ly.dbu) * rect))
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
elif kind == "sd":
    top = bottom - um(2.0)
    gx = x0 + um(value)
    rect = db.Box(x0, top - um(0.5), gx + um(0.15 + 0.3), top)
    cell.shapes(ly.layer(66, 20)).insert(db.Box(gx, top - um(0.5 + 0.13), gx + um(0.15), top + um(0.13)))
else:
    sys.exit("plant.py: kind must be space, width, abut, rows, npc or sd, not %s" % kind)
cell.shapes(layer).insert(rect)
ly.write(out)
print("planted %s %s %s um: %s" % (ld, kind, value, db.CplxTrans(ly.dbu) * rect))
