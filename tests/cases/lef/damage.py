#!/usr/bin/env python3
"""Deliberate test bugs for the LEF check (mk/cells.mk lef-check, `evalflop lef-check`): this script writes
damaged COPIES of a generated LEF or a cell GDS under build/, never the files it reads, and is no part of
the product. tests/cases/lef/run.py runs it for each row of tests/cases/lef/cases.tsv.

usage: damage.py move-left|move-right|move-up|move-down IN.lef CELL PIN OFFSET_NM OUT.lef
         every port RECT of PIN in MACRO CELL moved by OFFSET_NM (every layer of the pin)
       damage.py shrink-top IN.lef CELL PIN OFFSET_NM OUT.lef
         the first port RECT of PIN (its Metal1 rectangle) with its upper edge pulled in by OFFSET_NM
       damage.py cut-text IN OUT        the first half of the bytes (the cut falls inside a line)
       damage.py cut-before-end IN.lef OUT.lef
         everything before the closing END LIBRARY (whole macros, nothing else missing)
       damage.py cut-bytes IN.gds OUT.gds   the first half of the bytes (inside a record)
       damage.py cut-after-cell IN.gds OUT.gds
         the records up to and including the last ENDSTR (every cell whole, no ENDLIB)
The copy is written to OUT.tmp and renamed. An offset of 0 writes the input unchanged (the twin).
"""
import os
import re
import sys
from decimal import Decimal

MOVES = {"move-left": (-1, 0), "move-right": (1, 0), "move-up": (0, 1), "move-down": (0, -1)}


def die(msg):
    print("damage.py: " + msg, file=sys.stderr)
    sys.exit(2)


def nm(s):
    v = Decimal(s) * 1000
    if v != v.to_integral_value():
        die("%s is not on the 1 nm grid" % s)
    return int(v)


def um(v):
    sign = "-" if v < 0 else ""
    a = abs(v)
    return "%s%d.%03d" % (sign, a // 1000, a % 1000)


def write(out, data):
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    tmp = out + ".tmp"
    with open(tmp, "wb") as f:
        f.write(data)
    os.replace(tmp, out)


def pin_rect_lines(lines, cell, pin, path):
    """Indices of the RECT lines inside PORT of PIN in MACRO CELL."""
    in_macro = in_pin = False
    found = []
    for i, line in enumerate(lines):
        t = line.split()
        if t[:2] == ["MACRO", cell]:
            in_macro = True
        elif in_macro and t[:2] == ["END", cell]:
            break
        elif in_macro and t[:2] == ["PIN", pin]:
            in_pin = True
        elif in_pin and t[:2] == ["END", pin]:
            in_pin = False
        elif in_pin and t[:1] == ["RECT"]:
            found.append(i)
    if not found:
        die("%s: no port RECT of pin %s in MACRO %s" % (path, pin, cell))
    return found


def edit_rect(line, f):
    m = re.match(r"^(\s*RECT\s+)(\S+)\s+(\S+)\s+(\S+)\s+(\S+)(\s*;.*)$", line)
    x0, y0, x1, y1 = (nm(v) for v in m.group(2, 3, 4, 5))
    x0, y0, x1, y1 = f(x0, y0, x1, y1)
    return "%s%s %s %s %s%s" % (m.group(1), um(x0), um(y0), um(x1), um(y1), m.group(6))


def gds_records(b, path):
    """(offset, length, record type) of each record."""
    out, i = [], 0
    while i < len(b):
        if i + 4 > len(b):
            die("%s: cut record header at byte %d" % (path, i))
        n = int.from_bytes(b[i:i + 2], "big")
        if n < 4:
            die("%s: bad record length %d at byte %d" % (path, n, i))
        out.append((i, n, int.from_bytes(b[i + 2:i + 4], "big")))
        i += n
    return out


def main():
    if len(sys.argv) < 2:
        die("usage: see the docstring")
    kind, args = sys.argv[1], sys.argv[2:]
    if kind in MOVES or kind == "shrink-top":
        if len(args) != 5:
            die("usage: damage.py %s IN.lef CELL PIN OFFSET_NM OUT.lef" % kind)
        src, cell, pin, off, out = args
        off = int(off)
        lines = open(src).read().split("\n")
        idx = pin_rect_lines(lines, cell, pin, src)
        if kind in MOVES:
            dx, dy = (off * s for s in MOVES[kind])
            for i in idx:
                lines[i] = edit_rect(lines[i], lambda x0, y0, x1, y1: (x0 + dx, y0 + dy, x1 + dx, y1 + dy))
        else:
            lines[idx[0]] = edit_rect(lines[idx[0]], lambda x0, y0, x1, y1: (x0, y0, x1, y1 - off))
        write(out, "\n".join(lines).encode())
    elif kind in ("cut-text", "cut-bytes"):
        src, out = args
        b = open(src, "rb").read()
        write(out, b[:len(b) // 2])
    elif kind == "cut-before-end":
        src, out = args
        t = open(src).read()
        k = t.rfind("END LIBRARY")
        if k < 0:
            die("%s: no END LIBRARY" % src)
        write(out, t[:k].encode())
    elif kind == "cut-after-cell":
        src, out = args
        b = open(src, "rb").read()
        ends = [o + n for o, n, rt in gds_records(b, src) if rt == 0x0700]  # ENDSTR
        if not ends:
            die("%s: no ENDSTR record" % src)
        write(out, b[:ends[-1]])
    else:
        die("unknown damage %s" % kind)


if __name__ == "__main__":
    main()
