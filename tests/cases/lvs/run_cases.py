#!/usr/bin/env python3
"""The LVS gate's cases (tests/cases/lvs/cases.tsv): make each damaged copy, run the cell LVS on it, and the
check that runs before LVS where the case names one.

usage (repository root, $PYTHON_EXE):
  run_cases.py make NAME OUTDIR       the copy of case NAME under OUTDIR (nothing for a 'missing' case)
  run_cases.py run OUTDIR [--jobs N]  every case: lvs.py with --expect (result `lvs-case NAME`), and for a
                                      case whose `before` is rules, `evalflop rules` on its CDL copy (result
                                      `lvs-case NAME-rules`, pass when the checker passes the copy)
  run_cases.py items                  the expected result items, one per line
The cell, its files, the W/L tolerance and the grid come from the specification ([layout_gate]).
"""
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.abspath(os.path.join(HERE, "../../.."))
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.path.insert(0, os.path.dirname(HERE))
import caselib  # noqa: E402
import spec  # noqa: E402

CASES = os.path.join(HERE, "cases.tsv")
PY = os.environ.get("PYTHON_EXE", sys.executable)


COLUMNS = ["name", "input", "transform", "args", "expect", "before", "what"]


def cases():
    return caselib.read_cases(CASES, COLUMNS, lambda r: None if r["expect"] in ("match", "mismatch", "no-result")
                              else "expect %r is not match, mismatch or no-result" % r["expect"])


def setup():
    S = spec.load()
    g = S["layout_gate"]
    return dict(cell=g["lvs_case_cell"], grid=int(g["grid_nm"]), tol_w=int(g["lvs_mos_w_tolerance_nm"]),
                tol_l=int(g["lvs_mos_l_tolerance_nm"]), supplies=" ".join(g["lvs_supply_ports"]))


def paths(c, out, st):
    cell = st["cell"]
    gds, cdl, ver = "build/gds/%s.gds" % cell, "cdl/%s.cdl" % cell, "verilog/evalflop.v"
    mine = os.path.join(out, c["name"] + {"gds": ".gds", "cdl": ".cdl", "verilog": ".v"}[c["input"]])
    if c["input"] == "gds":
        gds = mine
    elif c["input"] == "cdl":
        cdl = mine
    else:
        ver = mine
    return gds, cdl, ver, mine


def offset(c, st, param):
    tol = st["tol_w"] if param == "w" else st["tol_l"]
    return {"past": tol + st["grid"], "at": tol}[c["args"].split()[-1]]


def make(name, out):
    st = setup()
    c = [x for x in cases() if x["name"] == name]
    if not c:
        sys.exit("run_cases.py: no case %s in %s" % (name, CASES))
    c = c[0]
    gds, cdl, ver, mine = paths(c, out, st)
    good = {"gds": "build/gds/%s.gds" % st["cell"], "cdl": "cdl/%s.cdl" % st["cell"], "verilog": "verilog/evalflop.v"}[c["input"]]
    tool = [PY, os.path.join(HERE, "lvs_cases.py")]
    tr, args = c["transform"], c["args"]
    os.makedirs(out, exist_ok=True)
    if tr == "missing":
        if os.path.exists(mine):
            os.remove(mine)
        print("%s: no file %s (a deliberate test bug: missing input)" % (name, mine))
        return 0
    if tr == "truncate":
        data = open(good, "rb").read()[:int(args)]
        open(mine + ".tmp", "wb").write(data)
        os.replace(mine + ".tmp", mine)
        print("%s: %s cut after %d bytes (a deliberate test bug: truncated input)" % (name, good, int(args)))
        return 0
    if tr == "truncate-lines":
        lines = open(good).read().split("\n")[:int(args)]
        open(mine + ".tmp", "w").write("\n".join(lines) + "\n")
        os.replace(mine + ".tmp", mine)
        print("%s: %s cut after %d lines (a deliberate test bug: truncated input)" % (name, good, int(args)))
        return 0
    if tr == "cdl-param":
        dev, param, _ = args.split()
        cmd = tool + [tr, good, st["cell"], dev, param, str(offset(c, st, param)), mine]
    elif tr == "cdl-ports":
        cmd = tool + [tr, good, st["cell"], args, mine]
    elif tr in ("gds-gate-w", "gds-gate-l"):
        cmd = tool + [tr, good, st["cell"], str(offset(c, st, tr[-1])), mine]
    elif tr in ("gds-short", "gds-extra"):
        cmd = tool + [tr, good, st["cell"], args, mine]
    else:
        caselib.stop("%s:%d: unknown transform %s" % (CASES, c["line"], tr))
    return subprocess.call(cmd)


def run_one(c, out, st):
    gds, cdl, ver, mine = paths(c, out, st)
    name = "lvs_case_" + c["name"]
    subprocess.call([PY, "flow/klayout/lvs.py", name, gds, st["cell"], cdl, "--expect", c["expect"],
                     "--check", "lvs-case", "--port-order", ver, "--supplies", st["supplies"]])
    if c["before"] == "rules":
        rep = os.path.join(out, c["name"] + ".rules.txt")
        with open(rep, "w") as f:
            rc = subprocess.call([os.environ.get("EVALFLOP", "target/release/evalflop"), "rules", cdl,
                                  "--top", st["cell"]], stdout=f, stderr=subprocess.STDOUT)
        subprocess.call(["bash", "flow/result.sh", "lvs-case", name + "-rules", "pass" if rc == 0 else "fail", rep])
        print("%s: the rule checker %s the copy (rc %d)" % (name, "passes" if rc == 0 else "rejects", rc))


def items():
    for c in cases():
        print("lvs-case/lvs_case_" + c["name"])
        if c["before"] == "rules":
            print("lvs-case/lvs_case_%s-rules" % c["name"])


def main():
    a = sys.argv[1:]
    if a[:1] == ["make"] and len(a) == 3:
        return make(a[1], a[2])
    if a[:1] == ["items"]:
        items()
        return 0
    if a[:1] == ["run"] and len(a) in (2, 4):
        jobs = int(a[3]) if len(a) == 4 and a[2] == "--jobs" else 1
        st = setup()
        with ThreadPoolExecutor(max_workers=jobs) as ex:
            list(ex.map(lambda c: run_one(c, a[1], st), cases()))
        return 0
    sys.exit(__doc__)


if __name__ == "__main__":
    sys.exit(main())
