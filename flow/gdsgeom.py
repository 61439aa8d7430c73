# Dumps the geometry of one GDS cell for the Tcl gates (flow/template.tcl, flow/pinaccess.tcl).
#   $PYTHON_EXE flow/gdsgeom.py GDS CELL NAME=L/D ...
# Prints a Tcl dict: cells (all cell names), layers NAME -> list of merged polygons, each a list of
# {x1 y1 x2 y2 ix1 ix2} slabs (horizontal trapezoids: bbox, and the inner x-range shared by its
# bottom and top edges), bbox NAME -> {x1 y1 x2 y2} or {}, texts -> {L/D string x y} of the cell
# itself. Shapes are flattened from the hierarchy. All numbers are integer nanometres.
import sys
import klayout.db as db

def nm(v, dbu):
    return int(round(v * dbu * 1000))

def slabs(poly, dbu):
    out = []
    for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
        b = t.bbox()
        lo = [p for p in t.each_point() if p.y == b.bottom]
        hi = [p for p in t.each_point() if p.y == b.top]
        ix1 = max(min(p.x for p in lo), min(p.x for p in hi))
        ix2 = min(max(p.x for p in lo), max(p.x for p in hi))
        out.append("{%d %d %d %d %d %d}" % (nm(b.left, dbu), nm(b.bottom, dbu), nm(b.right, dbu),
                                           nm(b.top, dbu), nm(ix1, dbu), nm(ix2, dbu)))
    return "{" + " ".join(out) + "}"

def main(argv):
    if len(argv) < 3:
        sys.stderr.write("usage: gdsgeom.py GDS CELL NAME=L/D ...\n")
        return 2
    gds, cellname = argv[1], argv[2]
    ly = db.Layout()
    ly.read(gds)
    dbu = ly.dbu
    names = " ".join("{%s}" % c.name for c in ly.each_cell())
    print("cells {%s}" % names)
    cell = ly.cell(cellname)
    if cell is None:
        print("error {no cell %s in %s}" % (cellname, gds))
        return 0
    layers, bboxes = [], []
    for spec in argv[3:]:
        name, ld = spec.split("=")
        l, d = (int(x) for x in ld.split("/"))
        reg = db.Region(cell.begin_shapes_rec(ly.layer(l, d)))
        reg.merge()
        polys = " ".join(slabs(p, dbu) for p in reg.each())
        layers.append("%s {%s}" % (name, polys))
        b = reg.bbox()
        bb = "" if reg.is_empty() else "%d %d %d %d" % (nm(b.left, dbu), nm(b.bottom, dbu),
                                                        nm(b.right, dbu), nm(b.top, dbu))
        bboxes.append("%s {%s}" % (name, bb))
    print("layers {%s}" % " ".join(layers))
    print("bbox {%s}" % " ".join(bboxes))
    texts = []
    for li in ly.layer_indexes():
        info = ly.get_info(li)
        for s in cell.each_shape(li):
            if s.is_text():
                d = s.text_trans.disp
                texts.append("{%d/%d {%s} %d %d}" % (info.layer, info.datatype, s.text_string,
                                                     nm(d.x, dbu), nm(d.y, dbu)))
    print("texts {%s}" % " ".join(texts))
    return 0

if __name__ == "__main__":
    sys.exit(main(sys.argv))
