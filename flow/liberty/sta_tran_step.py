#!/usr/bin/env python3
"""sta_tran_step.py -- the time-step study of flow/liberty/sta_tran.py.

Usage: flow/liberty/sta_tran_step.py --lib FILE --corner CORNER --out DIR [--jobs N] [--reuse DIR2]
           [--schedules u1,u3,w,w:slow=0,w:settle=100+quiet=100] CELL...

A schedule is uN (a maximum step of N ps over the whole transient) or w (the check's, as spec/evalflop.toml
[bench.statran] gives it: sta_tran.Steps) with any of its parts changed, joined by +: fine=, coarse=,
quiet=, settle=, pre=, post=, ipost=, dpost=, qpost= (ps; quiet=none: the coarse step everywhere outside
the windows), e1=, early=, inactive=, free= (1 or 0: a fine window at the first edge, at the early D
change, at the inactive clock edge; no cap before the first ramp), slow= (the cap within a ramp's window
at least this times the ramp's length), trtol= (ngspice's). The first schedule is the reference (the
finest). Every schedule runs the whole check on the cells (the pins are ideal sources: the cases sit
where they are placed under every schedule), and the clock-to-Q of the cases and references is compared
with the reference's: the largest difference per schedule, cell and table corner (clock-to-Q also
within 1.0..1.2 x the reference, near the push-out limit), the pass/fail verdicts that change, the
accepted time points and the ngspice CPU seconds (of the decks run, not those read from DIR2, the --out
of an earlier study, whose decks with the same inputs are read). Writes DIR/step.tsv and prints the table."""
import argparse
import concurrent.futures
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True   # no __pycache__ left in the work tree
import sta_tran as st  # noqa: E402

schedule = st.Steps.parse


def points(d):
    """Accepted time points of every deck run under folder d (each branch's own: points.tsv)."""
    n = 0
    for root, _, files in os.walk(d):
        if "points.tsv" in files:
            with open(os.path.join(root, "points.tsv")) as f:
                n += sum(int(ln.split("\t")[1]) for ln in f if ln.strip())
    return n


def compare(cr, fine, copies, base):
    """Largest differences of cr's copies from the reference run's (ps), verdicts changed."""
    dp = dt = dn = dr = 0.0
    flips = 0
    margin = math.inf
    for c in copies:
        b = base[c.cid]
        _, tcq, tref, ok = cr.evaluate(c)
        _, btcq, btref, bok = fine.evaluate(b)
        if c.kind == "case":
            if math.isfinite(c.placed) and math.isfinite(b.placed):
                dp = max(dp, abs(c.placed - b.placed))
            if math.isfinite(tcq) and math.isfinite(btcq):
                dt = max(dt, abs(tcq - btcq))
                # near the push-out limit, where a difference could change the verdict
                if math.isfinite(btref) and abs(btcq / btref - st.PUSH) < 0.1:
                    dn = max(dn, abs(tcq - btcq))
                if math.isfinite(tref):
                    margin = min(margin, abs(tcq / tref - st.PUSH))
            flips += ok != bok
        if math.isfinite(tref) and math.isfinite(btref):
            dr = max(dr, abs(tref - btref))
    return dp, dt, dn, dr, flips, margin


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--corner", required=True, help="a corner of sta_tran.py (spec/evalflop.toml, with a Liberty name)")
    ap.add_argument("--pex", default="build/pex")
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--schedules", default="u1,u3,w", help="the reference (finest) first")
    ap.add_argument("--reuse", default=None, help="the --out of an earlier study: a schedule's decks with the "
                    "same inputs there are read (sta_tran.py --reuse)")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    try:
        if a.corner not in st.CORNERS:
            raise st.UserError(f"--corner '{a.corner}': unknown corner ({' or '.join(st.CORNERS)})")
        names = a.schedules.split(",")
        scheds = [schedule(x) for x in names]
        _, cells = st.read_cells(a.lib, a.corner, a.cells)
    except (st.UserError, ValueError) as e:
        print(f"sta_tran_step: error: {e}", file=sys.stderr)
        return 2
    jobs = a.jobs or int(os.environ.get("JOBS", "0") or 0) or os.cpu_count() or 1
    rows = [["cell", "schedule", "table_corner", "copies", "max_d_placed_ps", "max_d_tcq_ps", "max_d_tcq_near_ps",
             "max_d_tcq_ref_ps", "verdicts_changed", "min_margin_pct", "points", "cpu_s"]]
    print("\t".join(rows[0]), flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for cell in cells:
            runs = {}
            for nm, sc in zip(names, scheds):
                old = os.path.join(a.reuse, nm) if a.reuse else None
                cr = st.CellRun(cell, a.corner, a.pex, os.path.join(a.out, nm), sc, pool,
                                reuse=old if old and os.path.isdir(old) else None)
                cr.run()
                runs[nm] = cr
            fine = runs[names[0]]
            base = {c.cid: c for c in fine.refs + fine.cases}
            for nm in names:
                cr = runs[nm]
                groups = {"all": cr.refs + cr.cases}
                for c in cr.cases:
                    groups.setdefault(st.slew_name(c.ds, c.cs), []).append(c)
                for g, copies in groups.items():
                    dp, dt, dn, dr, flips, margin = compare(cr, fine, copies, base)
                    pts = cpu = ""
                    if g == "all":
                        pts, cpu = str(points(cr.dir)), f"{cr.cpu:.1f}"
                    rows.append([cell.name, nm, g, str(len(copies)), f"{dp * 1e12:.3f}", f"{dt * 1e12:.3f}",
                                 f"{dn * 1e12:.3f}", f"{dr * 1e12:.3f}", str(flips), f"{margin * 100:.3f}", pts, cpu])
                    print("\t".join(rows[-1]), flush=True)
    with open(os.path.join(a.out, "step.tsv"), "w") as f:
        f.write("\n".join("\t".join(r) for r in rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
