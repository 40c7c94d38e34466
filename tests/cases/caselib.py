"""What the layout gates' case runners share (tests/cases/{lef,xor,template,lvs}/, flow/gates_report.py):
reading a case list, recording a case's result, writing the table of what came out, and garbling a GDS.

A case list is a TSV: '#' lines are notes, the first other line the header, then one case a line.
"""
import os
import subprocess
import sys


def stop(msg):
    """A case list that cannot be read stops its runner: exit 2 with the file and line."""
    print(msg, file=sys.stderr)
    sys.exit(2)


def read_table(path, columns=None, require=()):
    """(header, rows, notes) of a case list; each row a dict of the header's columns plus its line number
    under "line". columns: the header it must have (None: any header holding `require`)."""
    if not os.path.isfile(path):
        stop("%s: no such case list" % path)
    header, rows, notes = None, [], []
    with open(path) as f:
        for n, line in enumerate(f, start=1):
            line = line.rstrip("\n")
            if not line.strip():
                continue
            if line.startswith("#"):
                notes.append(line[1:].strip())
                continue
            cols = line.split("\t")
            if header is None:
                if columns is not None and cols != list(columns):
                    stop("%s:%d: header %r, want %r" % (path, n, cols, list(columns)))
                missing = [c for c in require if c not in cols]
                if missing:
                    stop("%s:%d: the header has no column %s" % (path, n, ", ".join(missing)))
                header = cols
                continue
            if len(cols) != len(header):
                stop("%s:%d: %d columns, want %d" % (path, n, len(cols), len(header)))
            r = dict(zip(header, cols))
            r["line"] = n
            rows.append(r)
    if not rows:
        stop("%s: no case" % path)
    return header, rows, notes


def read_cases(path, columns, check=None):
    """The rows of a case list with exactly `columns`; check(row) gives why a row is refused, or None."""
    _, rows, _ = read_table(path, columns)
    for r in rows:
        why = check(r) if check else None
        if why:
            stop("%s:%d: %s" % (path, r["line"], why))
    return rows


def record(r, ok, report):
    """The case's result through flow/result.sh (its check and name)."""
    subprocess.run(["bash", "flow/result.sh", r["check"], r["name"], "pass" if ok else "fail", report], check=True)


def write_table(out_dir, columns, table, label):
    """OUT/cases.tsv: the rows' columns but `what`, then what came out and the verdict; written whole."""
    path = os.path.join(out_dir, "cases.tsv")
    with open(path + ".tmp", "w") as f:
        f.write("\t".join(list(columns[:-1]) + ["got", "verdict"]) + "\n")
        for t in table:
            f.write("\t".join(t) + "\n")
    os.replace(path + ".tmp", path)
    bad = sum(1 for t in table if t[-1] != "pass")
    print("%s cases: %d, %d not as expected (%s)" % (label, len(table), bad, path))
    return bad


def garble_gds_record(b):
    """GDS bytes with the record type of the middle record (up to ENDLIB) overwritten by 0xffff, which no
    reader knows. ValueError when a record length cannot be read."""
    recs, i = [], 0
    while i + 4 <= len(b):
        n = int.from_bytes(b[i:i + 2], "big")
        if n < 4:
            raise ValueError("bad record length at byte %d" % i)
        recs.append(i)
        if b[i + 2:i + 4] == b"\x04\x00":  # ENDLIB: what follows is padding
            break
        i += n
    if not recs:
        raise ValueError("no record")
    k = recs[len(recs) // 2]
    return b[:k + 2] + b"\xff\xff" + b[k + 4:]
