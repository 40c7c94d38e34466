#!/usr/bin/env python3
"""sta_tran_step.py -- the time-step study of flow/liberty/sta_tran.py.

Usage: flow/liberty/sta_tran_step.py --lib FILE --corner CORNER --out DIR [--jobs N]
           [--schedules u1,u3,w,w:coarse=20,w:post=120+coarse=20,w:fine=4] CELL...

A schedule is uN (a maximum step of N ps over the whole transient) or w (the check's: a fine step within
the fine windows of sta_tran.fine_windows, a coarse one elsewhere, as spec/evalflop.toml [bench.statran]
gives them) with any of fine=, coarse=, post= (ps) changed, or e1=1 (a fine window at the first
edge too), joined by +. The cases are placed at the first schedule
(the reference: the finest); then the same decks (same source times) run under every schedule, and the pin
offsets, clock-to-Q and references are compared with the reference's: the largest difference per schedule
and cell (clock-to-Q also within 1.0..1.2 x the reference, near the push-out limit), the pass/fail
verdicts that change, the accepted time points and the ngspice CPU seconds. Writes DIR/step.tsv and
prints the table."""
import argparse
import concurrent.futures
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True   # no __pycache__ left in the work tree
import sta_tran as st  # noqa: E402
import simcount  # noqa: E402


def schedule(text):
    """A schedule's Steps from its name (see the usage)."""
    if text.startswith("u"):
        f = float(text[1:]) * 1e-12
        return st.Steps(fine=f, coarse=f, uniform=True)
    name, _, opts = text.partition(":")
    if name != "w":
        raise ValueError(f"schedule '{text}': uN or w[:fine=..+coarse=..+post=..+e1=1]")
    kw = {}
    for o in filter(None, opts.split("+")):
        k, _, v = o.partition("=")
        if k == "e1":
            kw["first_edge"] = v == "1"
            continue
        if k not in ("fine", "coarse", "post"):
            raise ValueError(f"schedule '{text}': {k} is not fine, coarse, post or e1")
        kw[k] = float(v) * 1e-12
    return st.Steps(**kw)


def points(d):
    """Accepted time points of every deck run under folder d."""
    n = 0
    for root, _, files in os.walk(d):
        if "deck.cir.log" in files:
            with open(os.path.join(root, "deck.cir.log"), errors="replace") as f:
                n += simcount.accepted(f.read())
    return n


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--corner", required=True, help="a corner of sta_tran.py (spec/evalflop.toml, with a Liberty name)")
    ap.add_argument("--pex", default="build/pex")
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--schedules", default="u1,u3,w", help="the reference (finest) first")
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
    rows = [["cell", "schedule", "copies", "max_d_placed_ps", "max_d_tcq_ps", "max_d_tcq_near_ps", "max_d_tcq_ref_ps",
             "verdicts_changed", "min_margin_pct", "points", "cpu_s"]]
    print("\t".join(rows[0]), flush=True)
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for cell in cells:
            fine = st.CellRun(cell, a.corner, a.pex, os.path.join(a.out, names[0]), scheds[0], pool)
            fine.run()
            base = {c.cid: c for c in fine.refs + fine.cases}
            for nm, sc in zip(names, scheds):
                if sc is scheds[0]:
                    cr = fine
                else:
                    cr = st.CellRun(cell, a.corner, a.pex, os.path.join(a.out, nm), sc, pool)
                    os.makedirs(cr.dir, exist_ok=True)
                    for c in cr.cases:
                        c.t_src = base[c.cid].t_src
                    cr.run_decks("r0", cr.refs)
                    cr.run_decks("r1", [c for c in cr.cases if math.isfinite(c.t_src)])
                    for c in cr.cases:
                        cr.measure(c)
                dp = dt = dn = dr = 0.0
                flips = 0
                margin = math.inf
                for c in cr.cases:
                    b = base[c.cid]
                    _, tcq, tref, ok = cr.evaluate(c)
                    _, btcq, btref, bok = fine.evaluate(b)
                    if math.isfinite(c.placed) and math.isfinite(b.placed):
                        dp = max(dp, abs(c.placed - b.placed))
                    if math.isfinite(tcq) and math.isfinite(btcq):
                        dt = max(dt, abs(tcq - btcq))
                        # near the push-out limit, where a difference could change the verdict
                        if math.isfinite(btref) and abs(btcq / btref - st.PUSH) < 0.1:
                            dn = max(dn, abs(tcq - btcq))
                        if math.isfinite(tref):
                            margin = min(margin, abs(tcq / tref - st.PUSH))
                    if math.isfinite(tref) and math.isfinite(btref):
                        dr = max(dr, abs(tref - btref))
                    flips += ok != bok
                rows.append([cell.name, nm, str(len(cr.cases)), f"{dp * 1e12:.3f}", f"{dt * 1e12:.3f}", f"{dn * 1e12:.3f}",
                             f"{dr * 1e12:.3f}", str(flips), f"{margin * 100:.3f}", str(points(cr.dir)), f"{cr.cpu:.1f}"])
                print("\t".join(rows[-1]), flush=True)
    with open(os.path.join(a.out, "step.tsv"), "w") as f:
        f.write("\n".join("\t".join(r) for r in rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
