#!/usr/bin/env python3
"""Run the row template check's cases of tests/cases/template/cases.tsv through the real check's two steps,
flow/klayout/measure_row.py (stage measure) and flow/template_compare.py (stage compare).

measure: the kit file the row's input names (gds, lef, tech-lef; all three for input all) is given to
measure_row.py as a copy made by damage.py under OUT/<name>/ (deliberate test bugs on copies), the others
are the kit's. expect error: exit 2, the message naming the copy, and neither OUT/<name>/row.toml nor
row.toml.tmp written. expect measured: exit 0 and the TOML equal to the committed template once the three
[source] lines are put back to the kit's (they name the copies).
compare: a copy of the committed template (damaged or not) against --measured (this run's kit measurement,
which template-check writes first); expect equal (exit 0), differs (exit 1) or error (exit 2 naming the copy).
Writes one result per row with flow/result.sh (check, name), the report OUT/<name>/report.txt and the table
OUT/cases.tsv.

usage: run.py --cases tests/cases/template/cases.tsv --kpy $PYTHON_EXE --committed tech/sg13g2_row.toml
              --measured build/template/sg13g2_row.toml --out build/template-cases
Exit 0 when every case came out as expected, 1 otherwise, 2 on a bad cases file.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
import caselib  # noqa: E402
COLUMNS = ["name", "check", "stage", "damage", "input", "limit_nm", "offset_nm", "expect", "what"]
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
KIT_FILES = {"gds": ("--kit-gds", "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"),
             "lef": ("--kit-lef", "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef"),
             "tech-lef": ("--kit-tech-lef", "libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef")}
SOURCE_KEYS = {"gds": "kit_gds", "lef": "kit_lef", "tech-lef": "kit_tech_lef"}
EXPECTS = {"measure": ("measured", "error"), "compare": ("equal", "differs", "error")}


def read_cases(path):
    return caselib.read_cases(path, COLUMNS, lambda r: None if r["expect"] in EXPECTS.get(r["stage"], ())
                              else "stage %r with expect %r" % (r["stage"], r["expect"]))


def damage(args, log):
    p = subprocess.run([sys.executable, os.path.join(HERE, "damage.py")] + args, capture_output=True, text=True)
    log.append("$ damage.py %s\n%s%s" % (" ".join(args), p.stdout, p.stderr))
    if p.returncode != 0:
        raise RuntimeError("damage.py %s: %s" % (args[0], p.stderr.strip()))


def make_copy(kind, src, out, log, offset):
    """The case's file at `out` made from `src` by damage `kind` (missing: nothing written)."""
    if kind == "missing":
        return
    k = kind.split()
    if k[0] == "add-nm":
        damage(["add-nm", k[1], "%d" % offset, src, out], log)
    else:
        damage([k[0], src, out], log)



def main():
    ap = argparse.ArgumentParser()
    for a in ("--cases", "--kpy", "--committed", "--measured", "--out"):
        ap.add_argument(a, required=True)
    a = ap.parse_args()
    rows = read_cases(a.cases)
    os.makedirs(a.out, exist_ok=True)
    table = []
    for r in rows:
        d = os.path.join(a.out, r["name"])
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        log, notes, got, out, err, rc, cmd = [], [], "-", "", "", "-", "-"
        offset = int(r["offset_nm"]) if r["offset_nm"] != "-" else 0
        try:
            if r["stage"] == "measure":
                toml = os.path.join(d, "row.toml")
                argv = [a.kpy, "flow/klayout/measure_row.py", toml]
                inputs = list(KIT_FILES) if r["input"] == "all" else [r["input"]]
                if any(i not in KIT_FILES for i in inputs):
                    raise RuntimeError("input %s is not gds, lef, tech-lef or all" % r["input"])
                copies = {}
                for i in inputs:
                    opt, rel = KIT_FILES[i]
                    copies[i] = os.path.join(d, os.path.basename(rel))
                    make_copy(r["damage"], os.path.join(KIT, rel), copies[i], log, offset)
                    argv += [opt, copies[i]]
                cmd = " ".join(argv)
                p = subprocess.run(argv, capture_output=True, text=True)
                out, err, rc = p.stdout, p.stderr, p.returncode
                written = [f for f in (toml, toml + ".tmp") if os.path.exists(f)]
                if rc == 2:
                    got = "error"
                    for i in inputs:
                        if copies[i] not in err:
                            notes.append("measure_row's error does not name %s" % copies[i])
                    if written:
                        notes.append("measure_row failed but wrote %s" % " ".join(written))
                elif rc == 0 and os.path.exists(toml):
                    got = "measured"
                    t = open(toml).read()
                    for i in inputs:
                        key, rel = SOURCE_KEYS[i], KIT_FILES[i][1]
                        line = '%s = "%s"' % (key, copies[i])
                        if not re.search("^%s$" % re.escape(line), t, re.M):
                            notes.append("[source] does not name the copy (%s)" % line)
                        t = t.replace(line, '%s = "$PDK_ROOT/ihp-sg13g2/%s"' % (key, rel))
                    if t != open(a.committed).read():
                        notes.append("the TOML from the copies differs from %s beyond the [source] lines" % a.committed)
                else:
                    got = "exit %s" % rc
            else:
                if r["input"] != "committed":
                    raise RuntimeError("stage compare takes input committed, not %s" % r["input"])
                copy = os.path.join(d, "sg13g2_row.toml")
                make_copy(r["damage"], a.committed, copy, log, offset)
                if r["damage"] != "missing" and r["offset_nm"] not in ("-", "0"):
                    if open(copy, "rb").read() == open(a.committed, "rb").read():
                        notes.append("the damaged copy equals the committed file: the damage changed nothing")
                argv = [sys.executable, "flow/template_compare.py", copy, a.measured]
                cmd = " ".join(argv)
                p = subprocess.run(argv, capture_output=True, text=True)
                out, err, rc = p.stdout, p.stderr, p.returncode
                got = {0: "equal", 1: "differs", 2: "error"}.get(rc, "exit %s" % rc)
                if rc == 2 and copy not in err:
                    notes.append("template_compare's error does not name %s" % copy)
            ok = got == r["expect"] and not notes
        except RuntimeError as e:
            ok = False
            notes.append("could not make the case's input: %s" % e)
        rep = os.path.join(d, "report.txt")
        with open(rep, "w") as f:
            f.write("case %s (%s:%d): %s\n" % (r["name"], a.cases, r["line"], r["what"]))
            f.write("stage %s, damage %s of %s, limit %s nm, offset %s nm; expect %s, got %s: %s\n" % (
                r["stage"], r["damage"], r["input"], r["limit_nm"], r["offset_nm"], r["expect"], got,
                "as expected" if ok else "NOT as expected"))
            for n in notes:
                f.write("  " + n + "\n")
            f.write("".join(log))
            f.write("$ %s\nexit %s\n--- stdout\n%s--- stderr\n%s" % (cmd, rc, out[-20000:], err[-20000:]))
        caselib.record(r, ok, rep)
        last = err.strip().splitlines()[-1][:220] if got == "error" and err.strip() else ""
        print("%-5s %s %s: expect %s, got %s%s  %s" % ("PASS" if ok else "FAIL", r["check"], r["name"], r["expect"], got,
                                                    "".join("; " + n for n in notes), last))
        table.append([r[c] for c in COLUMNS[:-1]] + [got, "pass" if ok else "fail"])
    return 1 if caselib.write_table(a.out, COLUMNS, table, "template") else 0


if __name__ == "__main__":
    sys.exit(main())
