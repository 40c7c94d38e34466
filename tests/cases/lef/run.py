#!/usr/bin/env python3
"""Run the LEF check's cases of tests/cases/lef/cases.tsv through the real check, `evalflop lef-check`.

Each case makes its input under OUT/<name>/ from the generated LEF and the cell GDS (damage.py, deliberate
test bugs on copies), runs `evalflop lef-check LEF GDS...` on it (every cell's GDS, the case's cell's one
replaced by its copy when the case is about the GDS) and compares the outcome with the row's expect:
  caught  exit 1 and an output line "<cell>: pin <pin> ..." (the check names cell and pin)
  pass    exit 0
  error   exit 2 and the message names the case's input file
A damaged copy with a non-zero offset must differ from its source and one with offset 0 must equal it (so a
damage that changed nothing is never counted as caught). Writes one result per row with flow/result.sh
(check, name), the report OUT/<name>/report.txt, and the table OUT/cases.tsv (the rows with what came out).

usage: run.py --cases tests/cases/lef/cases.tsv --lef build/lef/evalflop.lef --gds-dir build/gds
              --evalflop target/release/evalflop --out build/lef-cases
Exit 0 when every case came out as expected, 1 otherwise, 2 on a bad cases file.
"""
import argparse
import glob
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
import caselib  # noqa: E402
COLUMNS = ["name", "check", "damage", "input", "cell", "pin", "limit_nm", "offset_nm", "expect", "what"]
MOVES = ("move-left", "move-right", "move-up", "move-down", "shrink-top")


def read_cases(path):
    return caselib.read_cases(path, COLUMNS, lambda r: None if r["expect"] in ("caught", "pass", "error")
                              else "expect %r is not caught, pass or error" % r["expect"])


def damage(*args):
    p = subprocess.run([sys.executable, os.path.join(HERE, "damage.py")] + list(args), capture_output=True, text=True)
    if p.returncode != 0:
        raise RuntimeError("damage.py %s: %s" % (" ".join(args), p.stderr.strip()))


def make_input(r, lef, gds_dir, d):
    """-> (LEF path, GDS paths, the case's input file, source it was made from)"""
    cell = r["cell"]
    cell_gds = os.path.join(gds_dir, cell + ".gds")
    gdss = sorted(glob.glob(os.path.join(gds_dir, "*.gds")))
    if cell_gds not in gdss:
        raise RuntimeError("no GDS of %s in %s" % (cell, gds_dir))
    new_lef, new_gds = os.path.join(d, "evalflop.lef"), os.path.join(d, cell + ".gds")
    k, what = r["damage"], r["input"]
    if what in ("lef", "both"):
        if k in MOVES:
            damage(k, lef, cell, r["pin"], r["offset_nm"], new_lef)
        elif k in ("cut-text", "cut-before-end"):
            damage(k, lef, new_lef)
        elif k == "copy":
            shutil.copyfile(lef, new_lef)
        elif k != "missing":
            raise RuntimeError("damage %s does not apply to a LEF" % k)
    if what in ("gds", "both"):
        if k in ("cut-bytes", "cut-after-cell"):
            damage(k, cell_gds, new_gds)
        elif k == "copy":
            shutil.copyfile(cell_gds, new_gds)
        elif k != "missing":
            raise RuntimeError("damage %s does not apply to a GDS" % k)
        gdss = [new_gds if g == cell_gds else g for g in gdss]
    use_lef = new_lef if what in ("lef", "both") else lef
    case_file = new_gds if what == "gds" else new_lef
    source = cell_gds if what == "gds" else lef
    return use_lef, gdss, case_file, source


def main():
    ap = argparse.ArgumentParser()
    for a in ("--cases", "--lef", "--gds-dir", "--evalflop", "--out"):
        ap.add_argument(a, required=True)
    a = ap.parse_args()
    rows = read_cases(a.cases)
    os.makedirs(a.out, exist_ok=True)
    table = []
    for r in rows:
        d = os.path.join(a.out, r["name"])
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        rep = os.path.join(d, "report.txt")
        notes, got = [], "-"
        try:
            use_lef, gdss, case_file, source = make_input(r, a.lef, a.gds_dir, d)
            if r["damage"] in MOVES and os.path.exists(case_file):
                same = open(case_file, "rb").read() == open(source, "rb").read()
                if r["offset_nm"] != "0" and same:
                    notes.append("the damaged copy equals its source: the damage changed nothing")
                if r["offset_nm"] == "0" and not same:
                    notes.append("the twin (offset 0) differs from its source")
            p = subprocess.run([a.evalflop, "lef-check", use_lef] + gdss, capture_output=True, text=True)
            out, err, rc = p.stdout, p.stderr, p.returncode
            got = {0: "pass", 1: "caught", 2: "error"}.get(rc, "exit %d" % rc)
            if r["expect"] == "caught":
                want = "%s: pin %s " % (r["cell"], r["pin"])
                if rc == 1 and not any(l.startswith(want) for l in out.splitlines()):
                    notes.append("lef-check failed but no line names %s" % want.strip())
            if r["expect"] == "error" and rc == 2 and case_file not in err:
                notes.append("lef-check's error does not name %s" % case_file)
            ok = got == r["expect"] and not notes
            cmd = "%s lef-check %s %s" % (a.evalflop, use_lef, " ".join(gdss))
        except RuntimeError as e:
            out, err, rc, ok, cmd = "", "", "-", False, "-"
            notes.append("could not make the case's input: %s" % e)
        with open(rep, "w") as f:
            f.write("case %s (%s:%d): %s\n" % (r["name"], a.cases, r["line"], r["what"]))
            f.write("damage %s of %s, limit %s nm, offset %s nm; expect %s, got %s: %s\n" % (
                r["damage"], r["input"], r["limit_nm"], r["offset_nm"], r["expect"], got, "as expected" if ok else "NOT as expected"))
            for n in notes:
                f.write("  " + n + "\n")
            f.write("$ %s\nexit %s\n--- stdout\n%s--- stderr\n%s" % (cmd, rc, out, err))
        caselib.record(r, ok, rep)
        first = next((l for l in (out + err).splitlines() if r["cell"] in l or "evalflop" in l), "")
        print("%-5s %s %s: expect %s, got %s%s  %s" % ("PASS" if ok else "FAIL", r["check"], r["name"], r["expect"], got,
                                                    "".join("; " + n for n in notes), first[:160]))
        table.append([r[c] for c in COLUMNS[:-1]] + [got, "pass" if ok else "fail"])
    return 1 if caselib.write_table(a.out, COLUMNS, table, "lef") else 0


if __name__ == "__main__":
    sys.exit(main())
