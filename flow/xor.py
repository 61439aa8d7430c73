# Gate 10 engine (KLayout's own scripting): is the cell equal to any kit cell?
# usage: $PYTHON_EXE flow/xor.py CELL.gds CELL KIT.gds ROW_UM SITE_UM
# Compares diff, tap, poly, li1 and met1 (merged, flattened) of the cell with every cell of the kit
# GDS in four orientations (R0, mirrored in x, mirrored in y, both):
#   whole: the whole cell against the whole kit cell, aligned on the bounding box of those layers;
#   row:   each row of the cell (its top row flipped back, as a hd row pair stacks) against each
#          single-row kit cell that has diff and poly, at every site offset along the row, both
#          clipped to the kit cell's outline window (so a kit cell copied into one row is found).
# Candidates must first agree on every layer's bounding box; only those are XORed.
# Prints "MATCH kind kitcell orientation [row r x um]" per equal pair and "DIFF kind kitcell
# orientation [row r x um] layers L,..." per XORed pair that differs (the layers whose XOR is not
# empty: a near copy shows what keeps it from being equal), then a "SUMMARY" line.
import sys
import klayout.db as db

LAYERS = [(65, 20), (65, 44), (66, 20), (67, 20), (68, 20)]  # diff tap poly li1 met1
NAMES = ["diff", "tap", "poly", "li1", "met1"]
OUTLINE = (81, 4)
ORIENT = {"R0": db.Trans.R0, "MX": db.Trans.M0, "MY": db.Trans.M90, "R180": db.Trans.R180}


def die(msg):
    sys.stderr.write("xor.py: %s\n" % msg)
    sys.exit(2)


def regions(layout, cell):
    out = []
    for ld in LAYERS:
        li = layout.find_layer(*ld)
        out.append(db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region())
    return out


def outline(layout, cell):
    li = layout.find_layer(*OUTLINE)
    return db.Region(cell.begin_shapes_rec(li)).bbox() if li is not None else db.Box()


def signature(regs, origin):
    """Per-layer bounding boxes relative to ORIGIN (a db.Point): equal layouts have equal keys."""
    key = []
    for r in regs:
        b = r.bbox()
        key.append(None if b.empty() else (b.left - origin.x, b.bottom - origin.y,
                                            b.right - origin.x, b.top - origin.y))
    return tuple(key)


def union_bbox(regs):
    b = db.Box()
    for r in regs:
        b += r.bbox()
    return b


def differing(a, b):
    """The names of the layers on which region lists A and B differ."""
    return [n for n, ra, rb in zip(NAMES, a, b) if not (ra ^ rb).is_empty()]


def main():
    if len(sys.argv) != 6:
        die("usage: xor.py CELL.gds CELL KIT.gds ROW_UM SITE_UM")
    gds, name, kit_gds, row_um, site_um = sys.argv[1:]
    ly = db.Layout()
    ly.read(gds)
    cell = ly.cell(name)
    if cell is None:
        die("%s has no cell %s" % (gds, name))
    kit = db.Layout()
    kit.read(kit_gds)
    if abs(kit.dbu - ly.dbu) > 1e-12:
        die("database units differ: cell %g, kit %g" % (ly.dbu, kit.dbu))
    row = int(round(float(row_um) / ly.dbu))
    site = int(round(float(site_um) / ly.dbu))
    mine = regions(ly, cell)
    if all(r.is_empty() for r in mine):
        die("cell %s has no diff, tap, poly, li1 or met1" % name)
    box = outline(ly, cell)
    if box.empty():
        die("cell %s has no areaid.standardc (81/4) outline" % name)

    whole, windows, kits = {}, {}, 0
    for k in kit.top_cells():
        kits += 1
        regs = regions(kit, k)
        kbox = outline(kit, k)
        for o, code in ORIENT.items():
            t = db.Trans(code, 0, 0)
            tr = [r.transformed(t) for r in regs]
            ub = union_bbox(tr)
            if not ub.empty():
                whole.setdefault(signature(tr, ub.p1), []).append((k.name, o, tr))
            # single-row kit cells with logic: clip to the outline window, moved to the origin
            if kbox.empty() or kbox.height() != row or regs[0].is_empty() or regs[2].is_empty():
                continue
            win = kbox.transformed(t)
            move = db.Trans(-win.left, -win.bottom)
            clip = [(r & db.Region(win)).transformed(move) for r in tr]
            windows.setdefault((kbox.width(), signature(clip, db.Point(0, 0))), []).append(
                (k.name, o, clip))

    matches, diffs, xors = [], [], 0
    ub = union_bbox(mine)
    for kname, o, tr in whole.get(signature(mine, ub.p1), []):
        xors += 1
        shift = db.Trans(ub.left - union_bbox(tr).left, ub.bottom - union_bbox(tr).bottom)
        d = differing(mine, [r.transformed(shift) for r in tr])
        if d:
            diffs.append("DIFF whole %s %s layers %s" % (kname, o, ",".join(d)))
        else:
            matches.append("MATCH whole %s %s" % (kname, o))

    rows = box.height() // row
    widths = sorted(set(w for w, _ in windows))
    for r in range(rows):
        band = db.Box(box.left, box.bottom + r * row, box.right, box.bottom + (r + 1) * row)
        # bring the row to the origin; odd rows are flipped in y, as kit cells sit in a top row
        if r % 2:
            to0 = db.Trans(db.Trans.M0, -box.left, box.bottom + (r + 1) * row)
        else:
            to0 = db.Trans(-box.left, -(box.bottom + r * row))
        rowregs = [(m & db.Region(band)).transformed(to0) for m in mine]
        for w in widths:
            for x in range(0, box.width() - w + 1, site):
                win = db.Box(x, 0, x + w, row)
                clip = [(m & db.Region(win)).transformed(db.Trans(-x, 0)) for m in rowregs]
                for kname, o, kc in windows.get((w, signature(clip, db.Point(0, 0))), []):
                    xors += 1
                    d = differing(clip, kc)
                    where = "%s %s row %d x %.3f" % (kname, o, r, x * ly.dbu)
                    if d:
                        diffs.append("DIFF row %s layers %s" % (where, ",".join(d)))
                    else:
                        matches.append("MATCH row %s" % where)
    for m in matches + diffs:
        print(m)
    print("SUMMARY kit_cells %d xor_pairs %d matches %d rows %d" % (kits, xors, len(matches), rows))


if __name__ == "__main__":
    main()
