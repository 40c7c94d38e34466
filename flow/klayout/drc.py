#!/usr/bin/env python3
"""Kit DRC on one layout: run_drc.py --no_density (main deck and the maximal "extra" deck), count the
errors from every .lyrdb in the run directory, write build/reports/drc/<name>.tsv (rule, count), a row of
build/reports/drc.tsv and a result line.

usage: drc.py NAME GDS TOPCELL [--check drc] [--expect-errors RULE]
  --expect-errors RULE : a damaged copy; pass when DRC reports errors and RULE is among them.
"""
import argparse
import glob
import os
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import checklib as cl  # noqa: E402


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("name")
    ap.add_argument("gds")
    ap.add_argument("topcell")
    ap.add_argument("--check", default="drc")
    ap.add_argument("--expect-errors", metavar="RULE")
    ap.add_argument("--baseline", metavar="TSV", help="the good layout's report: RULE must rise above its count there")
    a = ap.parse_args()
    cl.clear_row("damage" if a.expect_errors else "drc", a.name)

    run_dir = os.path.join("build/drc", a.name)
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    rep_dir = os.path.join(cl.REPORTS, "drc")
    os.makedirs(rep_dir, exist_ok=True)
    report = os.path.join(rep_dir, a.name + ".tsv")
    log = os.path.join(run_dir, "run_drc.out")
    env = dict(os.environ, PDK="ihp-sg13g2")
    # Default --mp=1: the kit runs the main deck and then sg13g2_maximal (extra rules) in sequence.
    # --density_thr only sets KLayout's thread count; one thread per run, make -j runs layouts in parallel.
    cmd = [cl.PYTHON, cl.RUN_DRC, "--path=" + a.gds, "--topcell=" + a.topcell, "--run_dir=" + run_dir,
           "--no_density", "--density_thr=1"]
    t0 = time.time()
    with open(log, "w") as f:
        rc = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT, env=env)
    dt = time.time() - t0

    dbs = sorted(glob.glob(os.path.join(run_dir, "**", "*.lyrdb"), recursive=True))
    logs = os.listdir(run_dir)
    decks_ran = {"main": any(n.endswith("_main.log") for n in logs),
                 "sg13g2_maximal": any(n.endswith("_sg13g2_maximal.log") for n in logs)}
    counts = {}
    for p in dbs:
        for k, v in cl.lyrdb_counts(p).items():
            counts[k] = counts.get(k, 0) + v
    errors = sum(counts.values())
    problems = []
    if not dbs:
        problems.append("no .lyrdb produced (see %s)" % log)
    for deck, ran in decks_ran.items():
        if not ran:
            problems.append("deck %s did not run" % deck)
    if errors == 0 and rc != 0:
        problems.append("run_drc.py exit %d with no errors in the lyrdb (see %s)" % (rc, log))

    with open(report, "w") as f:
        f.write("# %s: %s top %s, %d errors, run_drc.py rc %d, %.1f s, lyrdb: %s\n" % (
            a.name, a.gds, a.topcell, errors, rc, dt, " ".join(dbs)))
        for p in problems:
            f.write("# PROBLEM: %s\n" % p)
        f.write("rule\tcount\n")
        for k in sorted(counts):
            f.write("%s\t%d\n" % (k, counts[k]))

    rules = ",".join("%s:%d" % (k, counts[k]) for k in sorted(counts)) or "-"
    if a.expect_errors:
        base = 0
        if a.baseline:
            for line in open(a.baseline):
                t = line.rstrip("\n").split("\t")
                if len(t) == 2 and t[0] == a.expect_errors:
                    base = int(t[1])
        ok = bool(dbs) and all(decks_ran.values()) and counts.get(a.expect_errors, 0) > base
        rules += " (%s in the good layout: %d)" % (a.expect_errors, base)
        cl.write_row("damage", a.name, ["caught" if ok else "missed", "drc %d errors %s" % (errors, rules)], ok)
    else:
        ok = not problems and errors == 0
        cl.write_row("drc", a.name, [errors if dbs else "no-result", rules], ok)
    cl.result(a.check, a.name, ok, report)
    print("drc %s: %d errors (%s) in %.1f s" % (a.name, errors, rules, dt))
    return 0  # result recorded; `make drc|lvs|...` (report.py) and flow/results.sh judge


if __name__ == "__main__":
    sys.exit(main())
