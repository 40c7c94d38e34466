#!/usr/bin/env python3
"""Kit DRC: run_drc.py --no_density (main deck and the maximal "extra" deck), count the errors from every
.lyrdb in the run directory, write build/reports/drc/<name>.tsv (rule, count), a row of
build/reports/drc.tsv and a result line per layout.

usage: drc.py NAME GDS TOPCELL [--check drc]
         one layout, one kit run.
       drc.py --batch BATCH [--check drc] [--case NAME=GDS:TOPCELL:EXPECT]... NAME=GDS:TOPCELL...
         many layouts in one kit run: each is flattened into one top cell "drc_batch", side by side with a
         gap of twice the longest-reaching rule of the layers our layouts draw (latch-up LU.a/LU.b, from
         the kit's rule JSON), so no rule sees two layouts at once; every marker is given to the layout
         whose area (grown by half the gap) it touches. A marker outside every layout, or a kit report that
         cannot be read, fails them all. A layout whose GDS is missing or cannot be read (a damaged stream,
         no such top cell, another database unit) fails by name ("no layout", "unreadable GDS"); the
         others are still judged. The kit deck is loaded twice per run, not twice per layout: the batch
         costs about what two single runs cost (reports/ci-times.md).
         --case: a test layout in the same run (tests/cases/drc/cases.tsv, flow/klayout/drc_cases.py),
         recorded as check drc-case (build/reports/drc-case/NAME.row, result drc-case NAME), never as drc.
         It passes when the check behaves as EXPECT says: a kit rule name (M1.b): at least one marker of
         that rule in its layout and none of any other; `clean`: no marker; `no-result`: its GDS is
         missing or unreadable and the batch recorded it failed for that.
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
    if rc != 0 and not any(n for n, _ in (read_counts(p) for p in dbs)):
        problems.append("run_drc.py exit %d with no errors in the lyrdb (see %s)" % (rc, log))
    return rc, dt, dbs, problems


def read_counts(path):
    """({category: count}, '') of one report database, or ({}, why) when it cannot be read."""
    try:
        return cl.lyrdb_counts(path), ""
    except (ET.ParseError, OSError) as e:
        return {}, "unreadable kit report %s: %s" % (path, e)


def write_report(name, gds, topcell, counts, rc, dt, dbs, problems, table="drc"):
    report = os.path.join(cl.REPORTS, table, name + ".tsv")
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
    cl.clear_row("drc", a.name)
    rc, dt, dbs, problems = run_kit_drc(a.gds, a.topcell, os.path.join("build/drc", a.name))
    counts = {}
    for p in dbs:
        got, why = read_counts(p)
        if why:
            problems.append(why)
        for k, v in got.items():
            counts[k] = counts.get(k, 0) + v
    report = write_report(a.name, a.gds, a.topcell, counts, rc, dt, dbs, problems)
    record_clean(a.name, a.check, counts, report, problems, bool(dbs))
    print("drc %s: %d errors (%s) in %.1f s" % (a.name, sum(counts.values()), rules_text(counts), dt))


def batch_gap_dbu():
    rules = json.load(open(cl.RULE_JSON))["drc_rules"]
    return int(round(2 * max(float(rules[r]) for r in FAR_RULES) * 1000))


def read_layout(gds, topcell):
    """(source layout, flattened top cell, '') or (None, None, why) for a layout the batch cannot use."""
    import klayout.db as db
    if not os.path.exists(gds):
        return None, None, "no layout: %s does not exist" % gds
    src = db.Layout()
    try:
        src.read(gds)
    except Exception as e:  # KLayout raises RuntimeError on a damaged stream; any failure is this item's
        return None, None, "unreadable GDS: %s: %s" % (gds, str(e).splitlines()[0] if str(e) else type(e).__name__)
    if abs(src.dbu - 0.001) > 1e-12:
        return None, None, "unreadable GDS: %s: database unit %g um, want 0.001" % (gds, src.dbu)
    c = src.cell(topcell)
    if c is None:
        return None, None, "unreadable GDS: %s has no cell %s" % (gds, topcell)
    c.flatten(True)
    return src, c, ""


def build_batch(items, out):
    """Flatten every (name, gds, top) into one top cell. Returns ({name: Box of its layout} (dbu 1 nm), gap,
    {name: why} of the layouts that could not be read: a missing or unreadable GDS fails its own item only)."""
    import klayout.db as db
    ly = db.Layout()
    ly.dbu = 0.001
    top = ly.create_cell("drc_batch")
    gap = batch_gap_dbu()
    srcs, bad = [], {}
    for name, gds, topcell in items:
        src, c, why = read_layout(gds, topcell)
        if why:
            bad[name] = why
        else:
            srcs.append((name, src, c))
    if not srcs:
        return {}, gap, bad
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
    opts = db.SaveLayoutOptions()
    opts.format = "GDS2"
    ly.write(out + ".tmp", opts)
    os.replace(out + ".tmp", out)
    return regions, gap, bad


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


CASE_CHECK = "drc-case"
RULE_NAME = re.compile(r"^[A-Za-z][A-Za-z0-9_.]*$")


def parse_items(specs, cases):
    """[(name, gds, topcell, expect)]: expect None for a layout of the library, else the case's expectation
    (a kit rule name, `clean` or `no-result`). A malformed item stops the batch before anything is run."""
    items, seen = [], set()
    for s, is_case in [(s, False) for s in specs] + [(s, True) for s in cases]:
        name, eq, rest = s.partition("=")
        parts = rest.rsplit(":", 2 if is_case else 1)
        form = "NAME=GDS:TOPCELL:EXPECT" if is_case else "NAME=GDS:TOPCELL"
        if not eq or not name or len(parts) != (3 if is_case else 2) or not all(parts):
            raise SystemExit("drc.py --batch: item %r is not %s" % (s, form))
        expect = parts[2] if is_case else None
        if is_case and expect not in ("clean", "no-result") and not RULE_NAME.match(expect):
            raise SystemExit("drc.py --batch: case %s: EXPECT %r is not a rule name, clean or no-result" % (name, expect))
        if name in seen:
            raise SystemExit("drc.py --batch: item %s given twice" % name)
        seen.add(name)
        items.append((name, parts[0], parts[1], expect))
    return items


def attribute(dbs, regions, gap):
    """({name: {rule: markers}}, problems): every marker given to the layout whose area (grown by half the
    gap) it touches; a marker outside every layout, or one whose position cannot be read, is counted for
    all of them; a report that cannot be read is a problem for all of them (never a clean result)."""
    counts = {n: {} for n in regions}
    problems, stray = [], []
    grow = gap // 2
    for p in dbs:
        try:
            marks = marker_boxes(p)
        except (ET.ParseError, OSError) as e:
            problems.append("unreadable kit report %s: %s" % (p, e))
            continue
        for cat, cell, box in marks:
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
        problems.append("%d markers outside every layout, counted for all: %s" % (len(stray), "; ".join(stray[:5])))
    return counts, problems


def case_verdict(expect, counts, problems, have_db, why_input):
    """(ok, got) of one case item: the check behaved as the case expects."""
    if why_input:
        return expect == "no-result", why_input.split(":")[0]
    if problems or not have_db:
        return False, "no verdict: " + ("; ".join(problems) or "no kit report")
    got = rules_text(counts)
    if expect == "no-result":
        return False, "judged (%s)" % got
    if expect == "clean":
        return not counts, got
    return counts.get(expect, 0) >= 1 and set(counts) == {expect}, got


def judge(batch_name, items, regions, gap, bad, rc, dt, dbs, problems, check):
    """Record every item of one kit run: a layout of the library as clean or not (CHECK), a case as behaving
    as it expects or not (drc-case); returns (layouts failed, cases not as expected)."""
    counts, more = attribute(dbs, regions, gap)
    problems = problems + more
    nbad = ncase_bad = 0
    for name, g, topcell, expect in items:
        table = "drc" if expect is None else CASE_CHECK
        why = bad.get(name, "" if name in regions else "no layout: %s" % g)
        if why:
            report = write_report(name, g, topcell, {}, -1, 0.0, [], [why], table)
            got = {}
        else:
            r = regions[name]
            where = "batch %s at (%d, %d) nm" % (batch_name, r.left, r.bottom)
            got = counts[name]
            report = write_report(name, g + " (" + where + ")", topcell, got, rc, dt, dbs, problems, table)
        if expect is None:
            if why:
                cl.write_row("drc", name, ["no-result", why.split(":")[0]], False)
                cl.result(check, name, False, report)
                nbad += 1
            else:
                nbad += not record_clean(name, check, got, report, problems, bool(dbs))
            continue
        ok, text = case_verdict(expect, got, problems, bool(dbs), why)
        detail = why or "%d markers in its layout" % sum(got.values())
        cl.write_row(CASE_CHECK, name, [expect, text, detail], ok)
        cl.result(CASE_CHECK, name, ok, report)
        ncase_bad += not ok
    return nbad, ncase_bad


def batch(batch_name, specs, cases, check):
    items = parse_items(specs, cases)
    for name, _, _, expect in items:
        cl.clear_row("drc" if expect is None else CASE_CHECK, name)
    run_dir = os.path.join("build/drc", batch_name)
    gds = os.path.join("build/drc", batch_name + ".gds")
    regions, gap, bad = build_batch([(n, g, t) for n, g, t, _ in items], gds)
    if regions:
        rc, dt, dbs, problems = run_kit_drc(gds, "drc_batch", run_dir)
    else:
        rc, dt, dbs, problems = -1, 0.0, [], ["no layout of the batch could be read"]
    nbad, ncase_bad = judge(batch_name, items, regions, gap, bad, rc, dt, dbs, problems, check)
    ncase = sum(1 for i in items if i[3] is not None)
    print("drc batch %s: %d layouts, %d failed; %d cases, %d not as expected; one kit run of %.1f s" % (
        batch_name, len(items) - ncase, nbad, ncase, ncase_bad, dt))


def main():
    if len(sys.argv) > 1 and sys.argv[1] == "--batch":
        ap = argparse.ArgumentParser()
        ap.add_argument("--batch", required=True)
        ap.add_argument("--check", default="drc")
        ap.add_argument("--case", action="append", default=[], metavar="NAME=GDS:TOPCELL:EXPECT")
        ap.add_argument("items", nargs="*", metavar="NAME=GDS:TOPCELL")
        a = ap.parse_args()
        if not a.items and not a.case:
            ap.error("no items")
        batch(a.batch, a.items, a.case, a.check)
        return 0
    ap = argparse.ArgumentParser()
    ap.add_argument("name")
    ap.add_argument("gds")
    ap.add_argument("topcell")
    ap.add_argument("--check", default="drc")
    single(ap.parse_args())
    return 0  # result recorded; `make drc|lvs|...` (report.py) and flow/results.sh judge


if __name__ == "__main__":
    sys.exit(main())
