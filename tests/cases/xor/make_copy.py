#!/usr/bin/env python3
"""Deliberate test bugs and stand-ins for the XOR check's self-test (mk/checks.mk xor-check, flow/klayout/xor.py):
this script writes COPIES under build/ of a kit cell (under another name) or of a GDS file, never the files it
reads, and is no part of the product. tests/cases/xor/run.py runs it for each row of tests/cases/xor/cases.tsv.
Run with $PYTHON_EXE (KLayout's Python).

usage: make_copy.py shift KITCELL NEWNAME OUT.gds OFFSET_NM
         the whole cell, prBoundary included, moved OFFSET_NM right and OFFSET_NM up
       make_copy.py mirror-MX|mirror-MY|mirror-R180 KITCELL NEWNAME OUT.gds
         the cell mirrored about its horizontal (MX) or vertical (MY) centre line, or both (R180); the
         prBoundary stays where it was
       make_copy.py move-activ KITCELL NEWNAME OUT.gds OFFSET_NM
         one Activ shape (the first device Activ shape, by lower-left corner, clear of the tap rows) moved
         OFFSET_NM right; with a non-zero offset the merged Activ must change, else it stops with an error
       make_copy.py cut-bytes IN.gds OUT.gds       the first half of the bytes (inside a record)
       make_copy.py garble-record IN.gds OUT.gds   the record type of the middle record overwritten (0xffff)
       make_copy.py copy IN.gds OUT.gds            byte for byte
The kit cell is read from $PDK_ROOT/ihp-sg13g2 (flow/klayout/checklib.py KIT_GDS). Every copy is written to
OUT.tmp and renamed.
"""
import os
import shutil
import sys

import klayout.db as db

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "..", "..", "flow", "klayout"))
import checklib as cl  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import caselib  # noqa: E402


def die(msg):
    print("make_copy.py: " + msg, file=sys.stderr)
    sys.exit(2)


def kit_copy(kitcell, new):
    ly = db.Layout()
    ly.read(cl.KIT_GDS)
    keep = ly.cell(kitcell)
    if keep is None:
        die("%s: no cell %s" % (cl.KIT_GDS, kitcell))
    for c in list(ly.top_cells()):
        if c.cell_index() != keep.cell_index():
            ly.delete_cell_rec(c.cell_index())
    keep.name = new
    return ly, keep


def write_layout(ly, out):
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    o = db.SaveLayoutOptions()
    o.format = "GDS2"
    ly.write(out + ".tmp", o)
    os.replace(out + ".tmp", out)


def write_bytes(out, b):
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out + ".tmp", "wb") as f:
        f.write(b)
    os.replace(out + ".tmp", out)


def prb(ly, cell):
    li = ly.find_layer(*cl.LAYERS["prBoundary"])
    return db.Region(cell.begin_shapes_rec(li)).bbox()


def main():
    if len(sys.argv) < 2:
        die("usage: see the docstring")
    kind, args = sys.argv[1], sys.argv[2:]
    if kind in ("shift", "move-activ"):
        if len(args) != 4:
            die("usage: make_copy.py %s KITCELL NEWNAME OUT.gds OFFSET_NM" % kind)
        kitcell, new, out, off = args[0], args[1], args[2], int(args[3])
        ly, c = kit_copy(kitcell, new)
        if c.child_instances():
            die("%s: %s is not flat" % (cl.KIT_GDS, kitcell))
        if kind == "shift":
            c.transform(db.Trans(db.Vector(off, off)))
        else:
            li = ly.find_layer(*cl.LAYERS["Activ"])
            b = prb(ly, c)
            before = db.Region(c.shapes(li)).merged()
            cand = sorted((s.bbox().left, s.bbox().bottom, s.bbox().right, s.bbox().top, n)
                          for n, s in enumerate(c.shapes(li).each())
                          if s.bbox().bottom > b.bottom and s.bbox().top < b.top)
            if not cand:
                die("%s: no device Activ shape in %s" % (cl.KIT_GDS, kitcell))
            pick = cand[0][4]
            shape = list(c.shapes(li).each())[pick]
            shape.transform(db.Trans(db.Vector(off, 0)))
            after = db.Region(c.shapes(li)).merged()
            changed = not (before ^ after).is_empty()
            if off != 0 and not changed:
                die("moving the Activ shape at %s by %d nm changed nothing" % (shape.bbox(), off))
            if off == 0 and changed:
                die("a move by 0 nm changed the Activ")
        write_layout(ly, out)
    elif kind in ("mirror-MX", "mirror-MY", "mirror-R180"):
        if len(args) != 3:
            die("usage: make_copy.py %s KITCELL NEWNAME OUT.gds" % kind)
        kitcell, new, out = args
        ly, c = kit_copy(kitcell, new)
        b = prb(ly, c)
        t = {"mirror-MX": db.Trans(db.Trans.M0, db.Vector(0, b.bottom + b.top)),
             "mirror-MY": db.Trans(db.Trans.M90, db.Vector(b.left + b.right, 0)),
             "mirror-R180": db.Trans(db.Trans.R180, db.Vector(b.left + b.right, b.bottom + b.top))}[kind]
        c.transform(t)
        if prb(ly, c) != b:
            die("mirroring moved the prBoundary of %s" % kitcell)
        write_layout(ly, out)
    elif kind in ("cut-bytes", "garble-record", "copy"):
        if len(args) != 2:
            die("usage: make_copy.py %s IN.gds OUT.gds" % kind)
        src, out = args
        if kind == "copy":
            os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
            shutil.copyfile(src, out + ".tmp")
            os.replace(out + ".tmp", out)
            return
        b = open(src, "rb").read()
        if kind == "cut-bytes":
            write_bytes(out, b[:len(b) // 2])
            return
        try:
            write_bytes(out, caselib.garble_gds_record(b))
        except ValueError as e:
            die("%s: %s" % (src, e))
    else:
        die("unknown copy %s" % kind)


if __name__ == "__main__":
    main()
