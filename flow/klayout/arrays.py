#!/usr/bin/env python3
"""Abutment test layouts from our cells (build/gds/<cell>.gds), written under build/arrays/.

usage: arrays.py array CELL GDS OUT.gds
         4 x 2 array of one cell, top cell "array_<cell>". Columns MY, R0, R0, MY, so the cell abuts itself
         left-to-left, right-to-left and right-to-right. Row 0 is R0 at y = 0; row 1 is flipped (MX) with
         its origin at y = 2*height, so both rows share the VDD rail at y = height (the kit's row
         convention: every other row is flipped about the shared rail).
       arrays.py mixed OUT.gds GDS...
         top cell "mixed": four rows (R0, MX, R0, MX; rows 0/1 and 2/3 share VDD, rows 1/2 share VSS).
         Each row places, for every one of our cells, kit sg13g2_inv_1 | our cell | kit sg13g2_dfrbpq_1,
         all abutted at prBoundary edges. Rows 0 and 1 place every cell unmirrored, rows 2 and 3 mirrored
         in x (MY), so each of our cells meets both kit cells on each of its sides, in both row flips.
         The kit cells come from the kit GDS at run time (this output is a build product, never committed).
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import checklib as cl  # noqa: E402

KIT_LEFT, KIT_RIGHT = "sg13g2_inv_1", "sg13g2_dfrbpq_1"


def read_into(ly, gds, keep=None):
    """Read gds into layout ly; with keep, delete every other top cell that came from this file."""
    before = {c.cell_index() for c in ly.each_cell()}
    ly.read(gds)
    if keep:
        for c in list(ly.top_cells()):
            if c.cell_index() not in before and c.name not in keep:
                ly.delete_cell_rec(c.cell_index())


def size_of(ly, name):
    b = cl.pr_boundary(ly, ly.cell(name))
    assert b.left == 0 and b.bottom == 0, "%s: prBoundary not at the origin: %s" % (name, b)
    return b.width(), b.height()


def place(top, ly, name, x, row, height, mirror_x):
    """Place cell `name` with its prBoundary spanning [x, x+w] in row `row` (odd rows flipped)."""
    w, h = size_of(ly, name)
    assert h == height, "%s: height %d, row height %d" % (name, h, height)
    flip = row % 2 == 1
    # orientation: R0, MY (M90: x -> -x), MX (M0: y -> -y), R180 (MX and MY)
    if flip and mirror_x:
        t = db.Trans(db.Trans.R180, db.Vector(x + w, (row + 1) * height))
    elif flip:
        t = db.Trans(db.Trans.M0, db.Vector(x, (row + 1) * height))
    elif mirror_x:
        t = db.Trans(db.Trans.M90, db.Vector(x + w, row * height))
    else:
        t = db.Trans(db.Trans.R0, db.Vector(x, row * height))
    top.insert(db.CellInstArray(ly.cell(name).cell_index(), t))
    return x + w


def array(cell, gds, out):
    ly = db.Layout()
    ly.dbu = 0.001
    read_into(ly, gds)
    _, height = size_of(ly, cell)
    top = ly.create_cell("array_" + cell)
    for row in (0, 1):
        x = 0
        for mirror in (True, False, False, True):
            x = place(top, ly, cell, x, row, height, mirror)
    write(ly, top, out)


def mixed(out, gdss):
    ly = db.Layout()
    ly.dbu = 0.001
    read_into(ly, cl.KIT_GDS, keep={KIT_LEFT, KIT_RIGHT})
    cells = []
    for g in gdss:
        name = os.path.splitext(os.path.basename(g))[0]
        read_into(ly, g)
        assert ly.cell(name) is not None, "%s has no top cell %s" % (g, name)
        cells.append(name)
    _, height = size_of(ly, KIT_LEFT)
    top = ly.create_cell("mixed")
    for row in range(4):
        mirror = row >= 2
        x = 0
        for c in cells:
            for n in (KIT_LEFT, c, KIT_RIGHT):
                x = place(top, ly, n, x, row, height, mirror)
    write(ly, top, out)


def write(ly, top, out):
    # keep only the new top cell and what it uses
    for c in list(ly.top_cells()):
        if c.cell_index() != top.cell_index():
            ly.delete_cell_rec(c.cell_index())
    # the prBoundaries must tile a rectangle: abutted, no overlap, no gap
    lpb = ly.find_layer(*cl.LAYERS["prBoundary"])
    pbs = db.Region()
    total = 0
    for inst in top.each_inst():
        b = cl.pr_boundary(ly, inst.cell).transformed(inst.trans)
        pbs.insert(b)
        total += b.area()
    merged = pbs.merged()
    assert merged.count() == 1 and merged.area() == total == merged.bbox().area(), "prBoundaries do not tile"
    top.shapes(lpb).insert(merged.bbox())
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    print("arrays: wrote %s (top %s, %s)" % (out, top.name, top.bbox()))


if __name__ == "__main__":
    if sys.argv[1] == "array":
        array(sys.argv[2], sys.argv[3], sys.argv[4])
    elif sys.argv[1] == "mixed":
        mixed(sys.argv[2], sys.argv[3:])
    else:
        raise SystemExit(__doc__)
