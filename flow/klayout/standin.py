#!/usr/bin/env python3
"""Copy one kit cell under another name into a GDS of its own (a stand-in or a check's self-test input;
written under build/ only, never committed).

usage: standin.py KITCELL NEWNAME OUT.gds [KITCDL_OUT.cdl]
  with the 4th argument also writes the kit CDL subcircuit of KITCELL renamed to NEWNAME.
"""
import os
import re
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import checklib as cl  # noqa: E402


def main():
    kitcell, new, out = sys.argv[1:4]
    ly = db.Layout()
    ly.read(cl.KIT_GDS)
    keep = ly.cell(kitcell)
    for c in list(ly.top_cells()):
        if c.cell_index() != keep.cell_index():
            ly.delete_cell_rec(c.cell_index())
    keep.name = new
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    ly.write(out)
    if len(sys.argv) > 4:
        txt = open(os.path.join(cl.KIT, "libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl")).read()
        m = re.search(r"^\.SUBCKT %s .*?^\.ENDS.*?$" % re.escape(kitcell), txt, re.S | re.M | re.I)
        open(sys.argv[4], "w").write(m.group(0).replace(kitcell, new) + "\n")
    print("standin: %s -> %s in %s" % (kitcell, new, out))


if __name__ == "__main__":
    main()
