#!/usr/bin/env python3
"""Kit LVS on one cell: run_lvs.py --run_mode=deep against the hand-written CDL (strict port mode, the
kit's default). Match = the kit log says "Congratulations! Netlists match." AND the extracted top
subcircuit has exactly the CDL's port names. Writes build/reports/lvs/<name>.txt, a row of
build/reports/lvs.tsv and a result line.

usage: lvs.py NAME GDS TOPCELL CDL [--check lvs] [--expect-mismatch]
  --expect-mismatch : a damaged copy; pass when LVS does not match (row goes to build/reports/damage.tsv).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import checklib as cl  # noqa: E402


def subckt_ports(path, name):
    """Port names of .SUBCKT name in a SPICE/CDL file (continuation lines joined)."""
    txt = re.sub(r"\n\+", " ", open(path).read())
    for line in txt.splitlines():
        t = line.split()
        if len(t) >= 2 and t[0].upper() == ".SUBCKT" and t[1] == name:
            return [p for p in t[2:] if "=" not in p]
    return None


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("name")
    ap.add_argument("gds")
    ap.add_argument("topcell")
    ap.add_argument("cdl")
    ap.add_argument("--check", default="lvs")
    ap.add_argument("--expect-mismatch", action="store_true")
    ap.add_argument("--baseline", metavar="ROW", help="the good cell's lvs row: it must match for the damage to count")
    a = ap.parse_args()
    cl.clear_row("damage" if a.expect_mismatch else "lvs", a.name)

    run_dir = os.path.join("build/lvs", a.name)
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    rep_dir = os.path.join(cl.REPORTS, "lvs")
    os.makedirs(rep_dir, exist_ok=True)
    report = os.path.join(rep_dir, a.name + ".txt")
    out = os.path.join(run_dir, "run_lvs.out")
    env = dict(os.environ, PDK="ihp-sg13g2")
    cmd = [cl.PYTHON, cl.RUN_LVS, "--layout=" + a.gds, "--netlist=" + a.cdl, "--topcell=" + a.topcell,
           "--run_dir=" + run_dir, "--run_mode=deep"]
    t0 = time.time()
    with open(out, "w") as f:
        rc = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT, env=env)
    dt = time.time() - t0

    base = os.path.basename(a.gds).split(".")[0]
    klog = os.path.join(run_dir, base + ".log")
    ext = os.path.join(run_dir, base + "_extracted.cir")
    lvsdb = os.path.join(run_dir, base + ".lvsdb")
    logtxt = open(klog).read() if os.path.exists(klog) else ""
    said_match = "Congratulations! Netlists match." in logtxt
    said_mismatch = "Netlists don't match" in logtxt
    sch_ports = subckt_ports(a.cdl, a.topcell)
    lay_ports = subckt_ports(ext, a.topcell) if os.path.exists(ext) else None
    ports_ok = sch_ports is not None and lay_ports is not None and sorted(sch_ports) == sorted(lay_ports)

    problems = []
    if not logtxt:
        problems.append("no kit LVS log %s (run_lvs.py rc %d, see %s)" % (klog, rc, out))
    if said_match == said_mismatch:
        problems.append("kit log gives no single verdict")
    if sch_ports is None:
        problems.append("no .SUBCKT %s in %s" % (a.topcell, a.cdl))
    match = said_match and not said_mismatch and ports_ok and rc == 0 and not problems
    verdict = "match" if match else ("mismatch" if logtxt else "no-result")

    with open(report, "w") as f:
        f.write("%s: %s top %s vs %s -> %s (run_lvs.py rc %d, %.1f s)\n" % (
            a.name, a.gds, a.topcell, a.cdl, verdict, rc, dt))
        f.write("kit log: %s (%s)\nlvsdb: %s\nextracted: %s\n" % (
            klog, "match" if said_match else "mismatch" if said_mismatch else "no verdict", lvsdb, ext))
        f.write("schematic ports (%s): %s\nlayout ports (%s): %s\n" % (
            len(sch_ports or []), " ".join(sch_ports or []), len(lay_ports or []), " ".join(lay_ports or [])))
        for p in problems:
            f.write("PROBLEM: %s\n" % p)

    detail = "ports %d/%d" % (len(lay_ports or []), len(sch_ports or []))
    if a.expect_mismatch:
        ok = bool(logtxt) and verdict == "mismatch"
        if a.baseline:
            good = os.path.exists(a.baseline) and open(a.baseline).read().split("\t")[1] == "match"
            detail += " (good cell %s)" % ("matches" if good else "does not match: damage not shown")
            ok = ok and good
        cl.write_row("damage", a.name, ["caught" if ok else "missed", "lvs %s %s" % (verdict, detail)], ok)
    else:
        ok = match
        cl.write_row("lvs", a.name, [verdict, detail], ok)
    cl.result(a.check, a.name, ok, report)
    print("lvs %s: %s, %s in %.1f s" % (a.name, verdict, detail, dt))
    return 0  # result recorded; `make drc|lvs|...` (report.py) and flow/results.sh judge


if __name__ == "__main__":
    sys.exit(main())
