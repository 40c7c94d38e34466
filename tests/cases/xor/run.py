#!/usr/bin/env python3
"""Run the XOR check's self-test cases of tests/cases/xor/cases.tsv through the real check, flow/klayout/xor.py.

Each case makes its input under OUT/<name>/ with make_copy.py (copies of a kit cell under the name
xorcase_<name>, or of a GDS file: deliberate test bugs on copies), runs xor.py on it and compares what xor.py
reports (build/reports/xor/xorcase_<name>.row: the list of kit cells and orientations it found equal, or
"differs") with the row's expect, exactly; expect "error" wants exit 2 and a message naming the case's bad
file. xor.py's own result goes to OUT/results (not the gate's); this writes one result per row with
flow/result.sh (check, name), the report OUT/<name>/report.txt and the table OUT/cases.tsv.

usage: run.py --cases tests/cases/xor/cases.tsv --kpy $PYTHON_EXE --out build/xor-cases
Exit 0 when every case came out as expected, 1 otherwise, 2 on a bad cases file.
"""
import argparse
import os
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
import caselib  # noqa: E402
COLUMNS = ["name", "check", "damage", "kit_cell", "limit_nm", "offset_nm", "expect", "what"]
XOR = "flow/klayout/xor.py"
KIT_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds")


def read_cases(path):
    return caselib.read_cases(path, COLUMNS, lambda r: None if r["expect"] in ("differs", "error") or r["expect"].startswith("equal:")
                              else "expect %r is not equal:..., differs or error" % r["expect"])


def main():
    ap = argparse.ArgumentParser()
    for a in ("--cases", "--kpy", "--out"):
        ap.add_argument(a, required=True)
    a = ap.parse_args()
    rows = read_cases(a.cases)
    os.makedirs(a.out, exist_ok=True)
    env = dict(os.environ, EVF_RESULTS=os.path.join(a.out, "results"))
    table = []
    for r in rows:
        d = os.path.join(a.out, r["name"])
        shutil.rmtree(d, ignore_errors=True)
        os.makedirs(d)
        name = "xorcase_" + r["name"].replace("-", "_")
        gds, top, kit, k = os.path.join(d, name + ".gds"), name, KIT_GDS, r["damage"]
        copy = os.path.join(HERE, "make_copy.py")
        log, notes, got, out, err, rc, cmd = [], [], "-", "", "", "-", "-"
        try:
            base = os.path.join(d, "base.gds")

            def mk(*args):
                p = subprocess.run([a.kpy, copy] + list(args), capture_output=True, text=True)
                log.append("$ make_copy.py %s\n%s%s" % (" ".join(args), p.stdout, p.stderr))
                if p.returncode != 0:
                    raise RuntimeError("make_copy.py %s: %s" % (args[0], p.stderr.strip()))
            bad_file = None
            if k in ("shift", "move-activ"):
                mk(k, r["kit_cell"], name, gds, r["offset_nm"])
            elif k.startswith("mirror-"):
                mk(k, r["kit_cell"], name, gds)
            elif k == "missing":
                bad_file = gds
            elif k in ("cut-bytes", "garble-record"):
                mk("shift", r["kit_cell"], name, base, "0")
                mk(k, base, gds)
                bad_file = gds
            elif k == "no-topcell":
                mk("shift", r["kit_cell"], name, gds, "0")
                top = name + "_absent"
                bad_file = gds
            elif k in ("kit-missing", "kit-cut-bytes", "kit-copy"):
                mk("shift", r["kit_cell"], name, gds, "0")
                kit = os.path.join(d, "kit_stdcell.gds")
                if k == "kit-cut-bytes":
                    mk("cut-bytes", KIT_GDS, kit)
                elif k == "kit-copy":
                    mk("copy", KIT_GDS, kit)
                if k != "kit-copy":
                    bad_file = kit
            else:
                raise RuntimeError("unknown damage %s" % k)
            argv = [a.kpy, XOR, name, gds, top, "--check", "xor-case-raw"] + (["--kit-gds", kit] if kit != KIT_GDS else [])
            cmd = " ".join(argv)
            row = os.path.join("build/reports/xor", name + ".row")
            p = subprocess.run(argv, capture_output=True, text=True, env=env)
            out, err, rc = p.stdout, p.stderr, p.returncode
            if rc == 2:
                got = "error"
                if bad_file and bad_file not in err:
                    notes.append("xor.py's error does not name %s" % bad_file)
            elif rc == 0 and os.path.exists(row):
                got = open(row).read().rstrip("\n").split("\t")[1]
            else:
                got = "exit %s%s" % (rc, "" if os.path.exists(row) else ", no row")
            ok = got == r["expect"] and not notes
        except RuntimeError as e:
            ok = False
            notes.append("could not make the case's input: %s" % e)
        rep = os.path.join(d, "report.txt")
        with open(rep, "w") as f:
            f.write("case %s (%s:%d): %s\n" % (r["name"], a.cases, r["line"], r["what"]))
            f.write("damage %s of %s, limit %s nm, offset %s nm; expect %s, got %s: %s\n" % (
                k, r["kit_cell"], r["limit_nm"], r["offset_nm"], r["expect"], got, "as expected" if ok else "NOT as expected"))
            for n in notes:
                f.write("  " + n + "\n")
            f.write("".join(log))
            f.write("$ %s\nexit %s\n--- stdout\n%s--- stderr\n%s" % (cmd, rc, out, err))
        caselib.record(r, ok, rep)
        print("%-5s %s %s: expect %s, got %s%s%s" % ("PASS" if ok else "FAIL", r["check"], r["name"], r["expect"], got,
                                                  "".join("; " + n for n in notes),
                                                  ("  " + err.strip().splitlines()[-1][:200]) if got == "error" and err.strip() else ""))
        table.append([r[c] for c in COLUMNS[:-1]] + [got, "pass" if ok else "fail"])
    return 1 if caselib.write_table(a.out, COLUMNS, table, "xor") else 0


if __name__ == "__main__":
    sys.exit(main())
