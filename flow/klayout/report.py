#!/usr/bin/env python3
"""Assemble build/reports/<TABLE>.tsv from the rows the check scripts wrote for exactly the named items,
print it, and exit 1 if any item failed or has no row (so `make drc`, `make lvs`, ... fail on a failure).

usage: report.py TABLE NAME...
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import checklib as cl  # noqa: E402


def main():
    table, names = sys.argv[1], sys.argv[2:]
    ncol = cl.HEADERS[table].count("\t") + 1
    rows, bad = [], []
    for n in names:
        p = cl.row_path(table, n)
        if os.path.exists(p):
            r = open(p).read().rstrip("\n")
        else:
            r = "\t".join([n] + ["missing"] * (ncol - 2) + ["fail"])
        rows.append(r)
        if not r.endswith("\tpass"):
            bad.append(n)
    os.makedirs(cl.REPORTS, exist_ok=True)
    out = os.path.join(cl.REPORTS, table + ".tsv")
    with open(out, "w") as f:
        f.write(cl.HEADERS[table] + "\n" + "".join(r + "\n" for r in rows))
    print("== %s (%s): %d items, %d failed%s" % (table, out, len(names), len(bad),
                                                  (": " + " ".join(bad)) if bad else ""))
    for r in [cl.HEADERS[table]] + rows:
        print("   " + r.replace("\t", "  "))
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
