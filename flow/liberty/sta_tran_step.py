#!/usr/bin/env python3
"""sta_tran_step.py -- the .tran maximum-step study of flow/liberty/sta_tran.py.

Usage: flow/liberty/sta_tran_step.py --lib FILE --corner CORNER --out DIR [--jobs N] [--steps 10,5,2,1] CELL...

The cases are placed at the finest step (the last of --steps); then the same decks (same source times)
are run at every step and the pin offsets, clock-to-Q and references are compared with the finest
step's: the largest difference per step and cell (clock-to-Q also
within 1.0..1.2 x the reference, near the push-out limit), and the pass/fail verdicts that change.
Writes DIR/step.tsv and prints the table."""
import argparse
import concurrent.futures
import math
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True   # no __pycache__ left in the work tree
import sta_tran as st  # noqa: E402


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0])
    ap.add_argument("--lib", required=True)
    ap.add_argument("--corner", required=True, help="a corner of sta_tran.py (spec/evalflop.toml, with a Liberty name)")
    ap.add_argument("--pex", default="build/pex")
    ap.add_argument("--out", required=True)
    ap.add_argument("--jobs", type=int, default=None)
    ap.add_argument("--steps", default="10,5,2,1", help="max steps in ps, the finest last")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    try:
        if a.corner not in st.CORNERS:
            raise st.UserError(f"--corner '{a.corner}': unknown corner ({' or '.join(st.CORNERS)})")
        steps = [float(x) for x in a.steps.split(",")]
        _, cells = st.read_cells(a.lib, a.corner, a.cells)
    except (st.UserError, ValueError) as e:
        print(f"sta_tran_step: error: {e}", file=sys.stderr)
        return 2
    jobs = a.jobs or int(os.environ.get("JOBS", "0") or 0) or os.cpu_count() or 1
    rows = [["cell", "step_ps", "copies", "max_d_placed_ps", "max_d_tcq_ps", "max_d_tcq_near_ps", "max_d_tcq_ref_ps", "verdicts_changed", "cpu_s"]]
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool:
        for cell in cells:
            fine = st.CellRun(cell, a.corner, a.pex, os.path.join(a.out, f"step{steps[-1]:g}"), steps[-1] * 1e-12, pool)
            fine.run()
            base = {c.cid: c for c in fine.refs + fine.cases}
            for stp in steps:
                if stp == steps[-1]:
                    cr = fine
                else:
                    cr = st.CellRun(cell, a.corner, a.pex, os.path.join(a.out, f"step{stp:g}"), stp * 1e-12, pool)
                    os.makedirs(cr.dir, exist_ok=True)
                    for c in cr.cases:
                        c.t_src = base[c.cid].t_src
                    cr.run_decks("r0", cr.refs)
                    cr.run_decks("r1", cr.cases)
                    for c in cr.cases:
                        cr.measure(c)
                dp = dt = dn = dr = 0.0
                flips = 0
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
                    if math.isfinite(tref) and math.isfinite(btref):
                        dr = max(dr, abs(tref - btref))
                    flips += ok != bok
                rows.append([cell.name, f"{stp:g}", str(len(cr.cases)), f"{dp * 1e12:.3f}", f"{dt * 1e12:.3f}", f"{dn * 1e12:.3f}",
                             f"{dr * 1e12:.3f}", str(flips), f"{cr.cpu:.1f}"])
                print("\t".join(rows[-1]), flush=True)
    with open(os.path.join(a.out, "step.tsv"), "w") as f:
        f.write("\n".join("\t".join(r) for r in rows) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
