#!/usr/bin/env python3
"""XOR of Activ, GatPoly and Metal1 of one of our cells against every cell of the kit's sg13g2_stdcell.gds in
each orientation a placer uses: R0, MX (mirrored about the kit cell's horizontal centre line), MY (about its
vertical centre line) and R180, each re-aligned to its prBoundary lower-left corner, as ours is. Our cell is
"equal" to kit cell K in orientation O (reported "K@O") when all three layers XOR to nothing against K placed
in O. Writes build/reports/xor/<name>.tsv (kit cell, orientation, XOR area per layer in nm^2).

usage: xor.py NAME GDS TOPCELL [--check xor] [--expect-equal KITCELL[@ORIENT]] [--kit-gds PATH]
  default          : pass when the cell differs from every kit cell in every orientation
  --expect-equal K : self-test of the check; pass when the cell is found equal to kit cell K (in orientation
                     ORIENT when given)
  --kit-gds PATH   : the kit's cell GDS (default the kit's sg13g2_stdcell.gds)
A GDS that is missing or does not read (cut, garbled), a top cell that is not there, a cell without a
prBoundary or with nothing on the three layers is an error naming the file: the result is a fail, the
message goes to stderr, exit 2 (never a comparison against nothing).
"""
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import checklib as cl  # noqa: E402

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")
ORIENTS = ("R0", "MX", "MY", "R180")


class BadInput(Exception):
    pass


def read_gds(path, what):
    if not os.path.isfile(path):
        raise BadInput("%s: %s: no such file" % (path, what))
    ly = db.Layout()
    try:
        ly.read(path)
    except RuntimeError as e:
        raise BadInput("%s: %s does not read: %s" % (path, what, str(e).splitlines()[0]))
    return ly


def boundary(ly, cell, path):
    li = ly.find_layer(*cl.LAYERS["prBoundary"])
    r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
    if r.is_empty():
        raise BadInput("%s: cell %s has no prBoundary (189/4)" % (path, cell.name))
    return r.bbox()


def aligned_regions(ly, cell, path):
    """The three layers of `cell` with the prBoundary's lower-left corner moved to 0,0; and the box's size."""
    b = boundary(ly, cell, path)
    t = db.Trans(-db.Vector(b.left, b.bottom))
    out = {}
    for name in XOR_LAYERS:
        li = ly.find_layer(*cl.LAYERS[name])
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out[name] = r.merged().transformed(t)
    return out, b.width(), b.height()


def placed(regions, w, h, orient):
    """The aligned cell placed in `orient`: mirrored about its centre lines, its box again at 0,0."""
    t = {"R0": db.Trans(), "MX": db.Trans(db.Trans.M0, db.Vector(0, h)),
         "MY": db.Trans(db.Trans.M90, db.Vector(w, 0)), "R180": db.Trans(db.Trans.R180, db.Vector(w, h))}[orient]
    return {n: r.transformed(t) for n, r in regions.items()}


def write_report(path, lines):
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path + ".tmp", "w") as f:
        f.write("".join(l + "\n" for l in lines))
    os.replace(path + ".tmp", path)


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("name")
    ap.add_argument("gds")
    ap.add_argument("topcell")
    ap.add_argument("--check", default="xor")
    ap.add_argument("--expect-equal", metavar="KITCELL[@ORIENT]")
    ap.add_argument("--kit-gds", default=cl.KIT_GDS)
    a = ap.parse_args()
    cl.clear_row("xor", a.name)
    report = os.path.join(cl.REPORTS, "xor", a.name + ".tsv")
    if a.expect_equal and "@" in a.expect_equal and a.expect_equal.split("@")[1] not in ORIENTS:
        ap.error("--expect-equal %s: orientation is one of %s" % (a.expect_equal, ", ".join(ORIENTS)))

    try:
        ly = read_gds(a.gds, "our GDS")
        top = ly.cell(a.topcell)
        if top is None:
            raise BadInput("%s: no cell %s (cells: %s)" % (a.gds, a.topcell, " ".join(sorted(c.name for c in ly.each_cell()))[:200]))
        ours, _, _ = aligned_regions(ly, top, a.gds)
        empty = [n for n in XOR_LAYERS if ours[n].is_empty()]
        if empty:
            raise BadInput("%s: cell %s has nothing on %s: nothing to compare" % (a.gds, a.topcell, ", ".join(empty)))
        kit = read_gds(a.kit_gds, "the kit's cell GDS")
        kcells = sorted(kit.top_cells(), key=lambda c: c.name)
        if not kcells:
            raise BadInput("%s: the kit's cell GDS holds no cell" % a.kit_gds)
        rows, equal = [], []
        for kc in kcells:
            kr, w, h = aligned_regions(kit, kc, a.kit_gds)
            for o in ORIENTS:
                ko = placed(kr, w, h, o)
                areas = [(ours[n] ^ ko[n]).area() for n in XOR_LAYERS]
                rows.append((kc.name, o, areas))
                if all(x == 0 for x in areas):
                    equal.append("%s@%s" % (kc.name, o))
    except BadInput as e:
        msg = "xor.py %s: %s" % (a.name, e)
        print(msg, file=sys.stderr)
        write_report(report, ["# %s (%s top %s): error: %s" % (a.name, a.gds, a.topcell, e)])
        cl.write_row("xor", a.name, ["error", str(e)[:200]], False)
        cl.result(a.check, a.name, False, report)
        return 2

    lines = ["# %s (%s top %s) vs %d kit cells (%s) in %s; equal to: %s" % (
        a.name, a.gds, a.topcell, len(kcells), a.kit_gds, " ".join(ORIENTS), " ".join(equal) or "none"),
        "kit_cell\torientation\t" + "\t".join("xor_%s_nm2" % n for n in XOR_LAYERS)]
    lines += ["%s\t%s\t%s" % (n, o, "\t".join(str(x) for x in areas)) for n, o, areas in rows]
    write_report(report, lines)
    if a.expect_equal:
        want = a.expect_equal
        ok = want in equal if "@" in want else any(e.split("@")[0] == want for e in equal)
    else:
        ok = not equal and len(rows) > 0
    cl.write_row("xor", a.name, ["equal:" + ",".join(equal) if equal else "differs",
                                 "%d kit cells x %d orientations" % (len(kcells), len(ORIENTS))], ok)
    cl.result(a.check, a.name, ok, report)
    return 0  # result recorded; `make drc|lvs|...` (report.py) and flow/results.sh judge


if __name__ == "__main__":
    sys.exit(main())
