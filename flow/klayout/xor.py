#!/usr/bin/env python3
"""XOR of Activ, GatPoly and Metal1 of one of our cells against every cell of the kit's sg13g2_stdcell.gds,
after aligning the origins (prBoundary lower-left corner to 0,0). A cell is "equal" to a kit cell when all
three layers XOR to nothing. Writes build/reports/xor/<name>.tsv (kit cell, XOR area per layer in nm^2).

usage: xor.py NAME GDS TOPCELL [--check xor] [--expect-equal KITCELL]
  default          : pass when the cell differs from every kit cell
  --expect-equal K : self-test of the check; pass when the cell is found equal to kit cell K
"""
import argparse
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import checklib as cl  # noqa: E402

XOR_LAYERS = ("Activ", "GatPoly", "Metal1")


def aligned_regions(ly, cell):
    o = cl.pr_boundary(ly, cell).p1
    t = db.Trans(-db.Vector(o.x, o.y))
    out = {}
    for name in XOR_LAYERS:
        li = ly.find_layer(*cl.LAYERS[name])
        r = db.Region(cell.begin_shapes_rec(li)) if li is not None else db.Region()
        out[name] = r.merged().transformed(t)
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("name")
    ap.add_argument("gds")
    ap.add_argument("topcell")
    ap.add_argument("--check", default="xor")
    ap.add_argument("--expect-equal", metavar="KITCELL")
    a = ap.parse_args()
    cl.clear_row("xor", a.name)

    ly = db.Layout()
    ly.read(a.gds)
    ours = aligned_regions(ly, ly.cell(a.topcell))
    kit = db.Layout()
    kit.read(cl.KIT_GDS)
    rows, equal = [], []
    for kc in sorted(kit.top_cells(), key=lambda c: c.name):
        kr = aligned_regions(kit, kc)
        areas = [(ours[n] ^ kr[n]).area() for n in XOR_LAYERS]
        rows.append((kc.name, areas))
        if all(x == 0 for x in areas):
            equal.append(kc.name)

    d = os.path.join(cl.REPORTS, "xor")
    os.makedirs(d, exist_ok=True)
    report = os.path.join(d, a.name + ".tsv")
    with open(report, "w") as f:
        f.write("# %s (%s top %s) vs %d kit cells; equal to: %s\n" % (
            a.name, a.gds, a.topcell, len(rows), " ".join(equal) or "none"))
        f.write("kit_cell\t" + "\t".join("xor_%s_nm2" % n for n in XOR_LAYERS) + "\n")
        for n, areas in rows:
            f.write(n + "\t" + "\t".join(str(x) for x in areas) + "\n")
    if a.expect_equal:
        ok = equal == [a.expect_equal] or a.expect_equal in equal
    else:
        ok = not equal and len(rows) > 0
    cl.write_row("xor", a.name, ["equal:" + ",".join(equal) if equal else "differs", "%d kit cells" % len(rows)], ok)
    cl.result(a.check, a.name, ok, report)
    return 0  # result recorded; `make drc|lvs|...` (report.py) and flow/results.sh judge


if __name__ == "__main__":
    sys.exit(main())
