# Contact-column check engine (KLayout's own scripting), run by flow/lvs.tcl on the GDS that ships.
# usage: $PYTHON_EXE flow/contacts.py CELL.gds CELL CUT SPACE DIFF_ENCL DIFF_ENCL_DIR LI_ENCL_DIR GATE_SPACE
#   (um; flow/lvs.tcl reads them from the kit's Magic tech file: licon.1, licon.2, licon.5a,
#   licon.5c, li.5, licon.11)
# A diffusion contact column is the licon cuts on diffusion at one x that share one stretch of
# source/drain diffusion and one stretch of li1 over the column. Each column must hold as many cuts
# as fit where the two overlap: a cut that is lost (its line deleted, or it is drawn as diffusion and
# li1 only) leaves the node connected through the other, so LVS, the device count and the logic
# check all pass, while the node's contact resistance doubles. What fits is set by the design rules
# alone (cut size and spacing, the diffusion's and li1's enclosure of a cut in one direction or the
# other, cut to gate and to other cuts), not by the layout's own counts. It is Utfa's rule, stricter
# than the kit's practice: measured on sky130_fd_sc_hd, 9,246 of its 9,448 diffusion contact columns
# hold it (fa_1, ha_1, maj3_1, xor2_1, dfxtp_1 all of theirs); 202, in 95 of its 442 cells, hold
# fewer cuts than fit.
# What the rule cannot see: a cut lost together with the li1 over it, the li1 cut back to the cuts
# left (the column is then full again); nor a column the design rules limit to one cut.
# Prints per column "COLUMN x X y Y0 Y1 kind n|p cuts N fit M at B1,B2,..." (um; Y0..Y1 the
# source/drain diffusion's stretch, B the cuts' bottoms), then "SUMMARY columns C short S".
# Exit 0 printed, 2 bad input.
import sys
import klayout.db as db

DIFF, POLY, LICON, LI1, NWELL = (65, 20), (66, 20), (66, 44), (67, 20), (64, 20)


def die(msg):
    sys.stderr.write("contacts.py: %s\n" % msg)
    sys.exit(2)


def span(region, x0, x1, y, big):
    """The stretch y0..y1 around Y over which REGION covers the whole strip X0..X1; None if it does
    not cover it at Y."""
    holes = db.Region(db.Box(x0, -big, x1, big)) - region
    lo, hi = -big, big
    for h in holes.each():
        b = h.bbox()
        if b.top <= y:
            lo = max(lo, b.top)
        elif b.bottom >= y:
            hi = min(hi, b.bottom)
        else:
            return None
    return lo, hi


def legal(inner, outer, enc_v, enc_s):
    """Where a cut's body may lie in y against one enclosing layer: INNER is the layer's stretch over
    the cut's own width, OUTER its stretch over the cut widened by ENC_S on both sides (None if it
    is not that wide there). Either the layer encloses the cut by ENC_V above and below, or it encloses
    it by ENC_S on both sides, over the cut's whole height (and then only has to cover it in y)."""
    out = [(inner[0] + enc_v, inner[1] - enc_v)]
    if outer is not None:
        out.append((max(inner[0], outer[0]), min(inner[1], outer[1])))
    return [i for i in out if i[1] > i[0]]


def fit(intervals, blocked, cut, space):
    """The most cuts of height CUT, SPACE apart, that lie each inside one of INTERVALS and overlap
    none of BLOCKED (bottom-first greedy placement, which is optimal for equal items)."""
    n, y = 0, None
    starts = sorted(intervals)
    while True:
        best = None
        for a, b in starts:
            p = a if y is None else max(a, y)
            moved = True
            while moved:
                moved = False
                for c, d in blocked:
                    if p < d and p + cut > c:
                        p, moved = d, True
            if p + cut <= b and (best is None or p < best):
                best = p
        if best is None:
            return n
        n += 1
        y = best + cut + space


def main():
    if len(sys.argv) != 9:
        die("usage: contacts.py CELL.gds CELL CUT SPACE DIFF_ENCL DIFF_ENCL_DIR LI_ENCL_DIR GATE_SPACE")
    gds, name = sys.argv[1:3]
    try:
        cut_um, space_um, a5_um, c5_um, li5_um, g11_um = [float(v) for v in sys.argv[3:9]]
    except ValueError:
        die("rule values must be numbers: %s" % " ".join(sys.argv[3:9]))
    ly = db.Layout()
    try:
        ly.read(gds)
    except Exception as e:
        die("cannot read %s: %s" % (gds, e))
    cell = ly.cell(name)
    if cell is None:
        die("%s has no cell %s" % (gds, name))
    u = lambda v: int(round(v / ly.dbu))
    um = lambda v: v * ly.dbu
    cut, space, a5, c5, li5, g11 = [u(v) for v in (cut_um, space_um, a5_um, c5_um, li5_um, g11_um)]
    big = u(1000)

    def reg(ld):
        li = ly.find_layer(*ld)
        return db.Region(cell.begin_shapes_rec(li)).merged() if li is not None else db.Region()

    diff, poly, licon, li1, nwell = [reg(ld) for ld in (DIFF, POLY, LICON, LI1, NWELL)]
    gates = diff & poly
    sd = diff - poly                      # source/drain diffusion: a cut never sits on a gate
    allcuts = [p.bbox() for p in licon.each()]
    cuts = [p.bbox() for p in licon.interacting(sd).not_interacting(poly).each()]

    # columns: cuts at one x on one stretch of source/drain diffusion and one stretch of li1
    cols = {}
    for b in cuts:
        y = b.center().y
        d = span(sd, b.left, b.right, y, big)
        l = span(li1, b.left, b.right, y, big)
        if d is None or l is None:
            print("UNCOVERED x %.3f y %.3f" % (um(b.center().x), um(b.bottom)))
            continue
        cols.setdefault((b.left, b.right, d, l), []).append(b)

    short = 0
    for (x0, x1, d, l), bs in sorted(cols.items()):
        bs.sort(key=lambda b: b.bottom)
        y = bs[0].center().y
        # the enclosure rules count a gate as diffusion (Magic's licon.5a / 5c surround *ndiff,scnfet)
        de = span(diff, x0, x1, y, big)
        dl = legal(de, span(diff, x0 - c5, x1 + c5, y, big), c5, c5)
        # licon.5a: the diffusion encloses a cut by a5 all round as well
        dl = [(max(a, de[0] + a5), min(b, de[1] - a5)) for a, b in dl]
        ll = legal(l, span(li1, x0 - li5, x1 + li5, y, big), li5, li5)
        room = [(max(a, c), min(b, e)) for a, b in dl for c, e in ll]
        room = [(a, b) for a, b in room if b - a >= cut]
        # other cuts on the strip (not of this column) and gates beside it keep their spacings
        mine = set((b.left, b.bottom) for b in bs)
        blocked = [(b.bottom - space, b.top + space) for b in allcuts
                   if (b.left, b.bottom) not in mine and b.right > x0 - space and b.left < x1 + space]
        strip = db.Region(db.Box(x0 - g11, -big, x1 + g11, big))
        blocked += [(g.bbox().bottom - g11, g.bbox().top + g11) for g in (gates & strip).each()]
        n = fit(room, blocked, cut, space)
        kind = "p" if not (nwell & db.Region(bs[0])).is_empty() else "n"
        if len(bs) < n:
            short += 1
        print("COLUMN x %.3f y %.3f %.3f kind %s cuts %d fit %d at %s" % (
            um((x0 + x1) / 2), um(d[0]), um(d[1]), kind, len(bs), n,
            ",".join("%.3f" % um(b.bottom) for b in bs)))
    print("SUMMARY columns %d short %d" % (len(cols), short))


if __name__ == "__main__":
    main()
