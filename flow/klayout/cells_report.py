#!/usr/bin/env python3
"""build/reports/cells.tsv: one row per cell with width in sites, area, transistor count (from the
hand-written CDL), DRC errors alone and in the 4x2 array, and the LVS result (from the check rows).

usage: cells_report.py GDS_DIR CDL_DIR CELL...
"""
import os
import re
import sys
import tomllib

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import checklib as cl  # noqa: E402


def row_field(table, name, i):
    p = cl.row_path(table, name)
    if not os.path.exists(p):
        return "missing"
    return open(p).read().rstrip("\n").split("\t")[i]


def transistors(cdl):
    n = 0
    for line in open(cdl):
        t = line.split()
        if t and t[0][0] in "Mm" and not t[0].startswith("*"):
            m = re.search(r"\bm=(\d+)", line, re.I)
            n += int(m.group(1)) if m else 1
    return n


def main():
    gdir, cdir, cells = sys.argv[1], sys.argv[2], sys.argv[3:]
    site = tomllib.load(open("tech/sg13g2_row.toml", "rb"))["row"]["site_width"]
    out = os.path.join(cl.REPORTS, "cells.tsv")
    rows = ["cell\twidth_sites\tarea_um2\ttransistors\tdrc_errors\tdrc_array_errors\tlvs"]
    for c in cells:
        ly = db.Layout()
        ly.read(os.path.join(gdir, c + ".gds"))
        b = cl.pr_boundary(ly, ly.cell(c))
        w = b.width() / site
        rows.append("%s\t%s\t%.3f\t%d\t%s\t%s\t%s" % (
            c, int(w) if w == int(w) else "%.2f" % w, b.area() * 1e-6, transistors(os.path.join(cdir, c + ".cdl")),
            row_field("drc", c, 1), row_field("drc", "array_" + c, 1), row_field("lvs", c, 1)))
    os.makedirs(cl.REPORTS, exist_ok=True)
    with open(out, "w") as f:
        f.write("\n".join(rows) + "\n")
    print("\n".join(r.replace("\t", "  ") for r in rows))


if __name__ == "__main__":
    main()
