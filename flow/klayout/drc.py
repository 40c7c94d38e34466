#!/usr/bin/env python3
"""Kit DRC: run_drc.py --no_density (main deck and the maximal "extra" deck), count the errors from every
.lyrdb in the run directory, write build/reports/drc/<name>.tsv (rule, count), a row of
build/reports/drc.tsv and a result line per layout.

usage: drc.py NAME GDS TOPCELL [--check drc] [--expect-errors RULE --baseline TSV]
         one layout, one kit run.
         --expect-errors RULE : a damaged copy; pass when RULE rises above its count in the good layout.
       drc.py --batch BATCH NAME=GDS:TOPCELL...
         many layouts in one kit run: each is flattened into one top cell "drc_batch", side by side with a
         gap of twice the longest-reaching rule of the layers our layouts draw (latch-up LU.a/LU.b, from
         the kit's rule JSON), so no rule sees two layouts at once; every marker is given to the layout
         whose area (grown by half the gap) it touches. A marker outside every layout fails them all.
         The kit deck is loaded twice per run, not twice per layout: the batch costs about what two
         single runs cost (reports/ci-times.md).
"""
import argparse
import glob
import json
import os
import re
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import checklib as cl  # noqa: E402

# the rules that reach furthest among those for Activ, GatPoly, Cont, Metal1/2, NWell, pSD (um)
FAR_RULES = ("LU_a", "LU_b", "M1_f_w", "NW_b1")


def run_kit_drc(gds, topcell, run_dir):
    """One run_drc.py; returns (rc, seconds, lyrdb paths, problems)."""
    shutil.rmtree(run_dir, ignore_errors=True)
    os.makedirs(run_dir)
    log = os.path.join(run_dir, "run_drc.out")
    env = dict(os.environ, PDK="ihp-sg13g2")
    # Default --mp=1: the kit runs the main deck and then sg13g2_maximal (extra rules) in sequence.
    # --density_thr only sets KLayout's thread count; one thread per run, make -j runs layouts in parallel.
    cmd = [cl.PYTHON, cl.RUN_DRC, "--path=" + gds, "--topcell=" + topcell, "--run_dir=" + run_dir,
           "--no_density", "--density_thr=1"]
    t0 = time.time()
    with open(log, "w") as f:
        rc = subprocess.call(cmd, stdout=f, stderr=subprocess.STDOUT, env=env)
    dt = time.time() - t0
    dbs = sorted(glob.glob(os.path.join(run_dir, "**", "*.lyrdb"), recursive=True))
    logs = os.listdir(run_dir)
    problems = []
    if not dbs:
        problems.append("no .lyrdb produced (see %s)" % log)
    for deck in ("main", "sg13g2_maximal"):
        if not any(n.endswith("_%s.log" % deck) for n in logs):
            problems.append("deck %s did not run" % deck)
    if rc != 0 and not any(cl.lyrdb_counts(p) for p in dbs):
        problems.append("run_drc.py exit %d with no errors in the lyrdb (see %s)" % (rc, log))
    return rc, dt, dbs, problems


def write_report(name, gds, topcell, counts, rc, dt, dbs, problems):
    report = os.path.join(cl.REPORTS, "drc", name + ".tsv")
    os.makedirs(os.path.dirname(report), exist_ok=True)
    with open(report, "w") as f:
        f.write("# %s: %s top %s, %d errors, run_drc.py rc %d, %.1f s, lyrdb: %s\n" % (
            name, gds, topcell, sum(counts.values()), rc, dt, " ".join(dbs)))
        for p in problems:
            f.write("# PROBLEM: %s\n" % p)
        f.write("rule\tcount\n")
        for k in sorted(counts):
            f.write("%s\t%d\n" % (k, counts[k]))
    return report


def rules_text(counts):
    return ",".join("%s:%d" % (k, counts[k]) for k in sorted(counts)) or "-"


def record_clean(name, check, counts, report, problems, have_db):
    ok = not problems and not counts
    cl.write_row("drc", name, [sum(counts.values()) if have_db else "no-result", rules_text(counts)], ok)
    cl.result(check, name, ok, report)
    return ok


def single(a):
    cl.clear_row("damage" if a.expect_errors else "drc", a.name)
    rc, dt, dbs, problems = run_kit_drc(a.gds, a.topcell, os.path.join("build/drc", a.name))
    counts = {}
    for p in dbs:
        for k, v in cl.lyrdb_counts(p).items():
            counts[k] = counts.get(k, 0) + v
    report = write_report(a.name, a.gds, a.topcell, counts, rc, dt, dbs, problems)
    if a.expect_errors:
        base = 0
        if a.baseline:
            for line in open(a.baseline):
                t = line.rstrip("\n").split("\t")
                if len(t) == 2 and t[0] == a.expect_errors:
                    base = int(t[1])
        ok = bool(dbs) and not [p for p in problems if "did not run" in p] and counts.get(a.expect_errors, 0) > base
        detail = "drc %d errors %s (%s in the good layout: %d)" % (sum(counts.values()), rules_text(counts),
                                                                   a.expect_errors, base)
        cl.write_row("damage", a.name, ["caught" if ok else "missed", detail], ok)
        cl.result(a.check, a.name, ok, report)
    else:
        record_clean(a.name, a.check, counts, report, problems, bool(dbs))
    print("drc %s: %d errors (%s) in %.1f s" % (a.name, sum(counts.values()), rules_text(counts), dt))


def batch_gap_dbu():
    rules = json.load(open(cl.RULE_JSON))["drc_rules"]
    return int(round(2 * max(float(rules[r]) for r in FAR_RULES) * 1000))


def build_batch(items, out):
    """Flatten every (name, gds, top) into one top cell; return {name: Box of its layout} (dbu 1 nm)."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("drc_batch")
    gap = batch_gap_dbu()
    srcs = []
    for name, gds, topcell in items:
        src = db.Layout()
        src.read(gds)
        assert abs(src.dbu - 0.001) < 1e-12, "%s: dbu %g" % (gds, src.dbu)
        c = src.cell(topcell)
        assert c is not None, "%s has no cell %s" % (gds, topcell)
        c.flatten(True)
        srcs.append((name, src, c))
    # rows of about equal width, so the layout is near square
    total_w = sum(c.bbox().width() + gap for _, _, c in srcs)
    row_w = max(int((total_w * max(c.bbox().height() + gap for _, _, c in srcs)) ** 0.5),
                max(c.bbox().width() for _, _, c in srcs))
    regions, x, y, row_h = {}, 0, 0, 0
    for name, src, c in srcs:
        b = c.bbox()
        if x > 0 and x + b.width() > row_w:
            x, y, row_h = 0, y + row_h + gap, 0
        shift = db.Trans(db.Vector(x - b.left, y - b.bottom))
        for li in src.layer_indexes():
            info = src.get_info(li)
            dst = ly.layer(info)
            top.shapes(dst).insert(c.shapes(li), shift)
        regions[name] = b.transformed(shift)
        x += b.width() + gap
        row_h = max(row_h, b.height())
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ly.write(out)
    return regions, gap


NUM = re.compile(r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?")


def marker_boxes(path):
    """[(category, cell, (x0, y0, x1, y1) in um)] of one report database."""
    out = []
    items = ET.parse(path).getroot().find("items")
    for it in (items.findall("item") if items is not None else []):
        cat = (it.findtext("category") or "?").strip().strip("'")
        xs, ys = [], []
        for v in it.iter("value"):
            text = v.text or ""
            body = text.split(":", 1)[1] if ":" in text else text
            nums = [float(n) for n in NUM.findall(body)]
            xs += nums[0::2]
            ys += nums[1::2]
        box = (min(xs), min(ys), max(xs), max(ys)) if xs and ys else None
        out.append((cat, (it.findtext("cell") or "").strip(), box))
    return out


def batch(batch_name, specs, check):
    items = []
    for s in specs:
        name, rest = s.split("=", 1)
        gds, topcell = rest.rsplit(":", 1)
        cl.clear_row("drc", name)
        items.append((name, gds, topcell))
    run_dir = os.path.join("build/drc", batch_name)
    gds = os.path.join("build/drc", batch_name + ".gds")
    regions, gap = build_batch([i for i in items if os.path.exists(i[1])], gds)
    rc, dt, dbs, problems = run_kit_drc(gds, "drc_batch", run_dir)
    counts = {n: {} for n, _, _ in items}
    stray = []
    grow = gap // 2
    for p in dbs:
        for cat, cell, box in marker_boxes(p):
            hit = []
            if box is not None and cell == "drc_batch":
                x0, y0, x1, y1 = (int(round(v * 1000)) for v in box)
                hit = [n for n, r in regions.items()
                       if x1 >= r.left - grow and x0 <= r.right + grow and y1 >= r.bottom - grow and y0 <= r.top + grow]
            if not hit:
                stray.append("%s in cell %s at %s" % (cat, cell, box))
                hit = list(regions)
            for n in hit:
                counts[n][cat] = counts[n].get(cat, 0) + 1
    if stray:
        problems = problems + ["%d markers outside every layout, counted for all: %s" % (len(stray), "; ".join(stray[:5]))]
    nbad = 0
    for name, g, topcell in items:
        if name not in regions:
            report = write_report(name, g, topcell, {}, -1, 0.0, [], ["no layout %s" % g])
            record_clean(name, check, {}, report, ["no layout"], False)
            nbad += 1
            continue
        r = regions[name]
        where = "batch %s at (%d, %d) nm" % (batch_name, r.left, r.bottom)
        report = write_report(name, g + " (" + where + ")", topcell, counts[name], rc, dt, dbs, problems)
        nbad += not record_clean(name, check, counts[name], report, problems, bool(dbs))
    print("drc batch %s: %d layouts, %d failed, one kit run of %.1f s" % (batch_name, len(items), nbad, dt))


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--batch":
        ap = argparse.ArgumentParser()
        ap.add_argument("--batch", required=True)
        ap.add_argument("--check", default="drc")
        ap.add_argument("items", nargs="+", metavar="NAME=GDS:TOPCELL")
        a = ap.parse_args()
        batch(a.batch, a.items, a.check)
        return 0
    ap = argparse.ArgumentParser()
    ap.add_argument("name")
    ap.add_argument("gds")
    ap.add_argument("topcell")
    ap.add_argument("--check", default="drc")
    ap.add_argument("--expect-errors", metavar="RULE")
    ap.add_argument("--baseline", metavar="TSV", help="the good layout's report: RULE must rise above its count there")
    single(ap.parse_args())
    return 0  # result recorded; `make drc|lvs|...` (report.py) and flow/results.sh judge


if __name__ == "__main__":
    sys.exit(main())
