#!/usr/bin/env python3
"""Deliberate test bugs for the row template check (mk/checks.mk template-check, flow/klayout/measure_row.py,
flow/template_compare.py): this script writes damaged COPIES of kit files or of the committed template under
build/, never the files it reads, and is no part of the product. tests/cases/template/run.py runs it for each
row of tests/cases/template/cases.tsv.

usage: damage.py copy IN OUT               byte for byte
       damage.py cut-bytes IN OUT          the first half of the bytes (inside a GDS record, inside a text line)
       damage.py cut-before-end IN OUT     a LEF up to its closing END LIBRARY (every block before it whole)
       damage.py drop-macro-end IN OUT     a LEF without the END line of its first MACRO
       damage.py garble-record IN OUT      a GDS with the record type of its middle record overwritten (0xffff)
       damage.py garble-assign IN OUT      a TOML with the "=" of its first key line replaced by ":"
       damage.py add-nm KEY NM IN OUT      a TOML with NM added to the integer of the first line "KEY = <int>"
Every copy is written to OUT.tmp and renamed.
"""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import caselib  # noqa: E402


def die(msg):
    print("damage.py: " + msg, file=sys.stderr)
    sys.exit(2)


def write(out, b):
    os.makedirs(os.path.dirname(out) or ".", exist_ok=True)
    with open(out + ".tmp", "wb") as f:
        f.write(b)
    os.replace(out + ".tmp", out)


def main():
    a = sys.argv[1:]
    if not a:
        die("usage: see the docstring")
    kind = a[0]
    if kind == "add-nm":
        if len(a) != 5:
            die("usage: damage.py add-nm KEY NM IN OUT")
        key, nm, src, out = a[1], int(a[2]), a[3], a[4]
        t = open(src).read()
        m = re.search(r"^(%s = )(-?\d+)" % re.escape(key), t, re.M)
        if not m:
            die("%s: no line %s = <integer>" % (src, key))
        write(out, (t[:m.start(2)] + str(int(m.group(2)) + nm) + t[m.end(2):]).encode())
        return
    if len(a) != 3:
        die("usage: damage.py %s IN OUT" % kind)
    src, out = a[1], a[2]
    b = open(src, "rb").read()
    if kind == "copy":
        write(out, b)
    elif kind == "cut-bytes":
        write(out, b[:len(b) // 2])
    elif kind == "cut-before-end":
        k = b.rfind(b"END LIBRARY")
        if k < 0:
            die("%s: no END LIBRARY" % src)
        write(out, b[:k])
    elif kind == "drop-macro-end":
        t = b.decode()
        m = re.search(r"^MACRO\s+(\S+)", t, re.M)
        if not m:
            die("%s: no MACRO" % src)
        e = re.compile(r"^\s*END\s+%s\s*\n" % re.escape(m.group(1)), re.M).search(t, m.end())
        if not e:
            die("%s: MACRO %s has no END line" % (src, m.group(1)))
        write(out, (t[:e.start()] + t[e.end():]).encode())
    elif kind == "garble-record":
        try:
            write(out, caselib.garble_gds_record(b))
        except ValueError as e:
            die("%s: %s" % (src, e))
    elif kind == "garble-assign":
        t = b.decode()
        m = re.search(r"^[a-z_0-9]+ (=) ", t, re.M)
        if not m:
            die("%s: no key line" % src)
        write(out, (t[:m.start(1)] + ":" + t[m.end(1):]).encode())
    else:
        die("unknown damage %s" % kind)


if __name__ == "__main__":
    main()
