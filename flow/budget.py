#!/usr/bin/env python3
"""The gate's simulation budget: every stage of `make test` that runs ngspice against [budget.stage] of
spec/evalflop.toml, in counts (ngspice runs, accepted transient time points), which are the same on every
machine; wall and CPU seconds are reported beside them (reports/ci-times.md), never gated.

    flow/budget.py --times build/reports/stage-times.tsv [--spec FILE]
prints one verdict line per budgeted stage, "item<TAB>pass|fail<TAB>why", then the line for item
`unbudgeted` (a stage that ran ngspice without a budget, ngspice runs outside every stage included);
exit 0 when all pass, 1 otherwise, 2 on bad input. A budgeted stage with no row did not run: it fails.
A budget key holding `*` is a pattern over stage names (the per-cell stages of one bench, summed); its item
names `*` "all" (spec.budget_item)."""
import argparse
import csv
import fnmatch
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec  # noqa: E402

OUTSIDE = "(outside any stage)"


def die(msg):
    print(msg, file=sys.stderr)
    sys.exit(2)


item = spec.budget_item


def read(times):
    """stage -> [runs, points], a stage recorded twice summed; the runs outside every stage (the file
    beside the table that the top Makefile names UNSTAGED_SIMS) as stage OUTSIDE."""
    got = {}
    with open(times, newline="") as f:
        rd = csv.DictReader(f, delimiter="\t")
        if not rd.fieldnames or not {"stage", "sims", "points"} <= set(rd.fieldnames):
            die(f"{times}:1: no stage, sims and points columns (flow/stagetime.sh writes them)")
        for n, r in enumerate(rd, start=2):
            try:
                s, p = int(r["sims"]), int(r["points"])
            except (TypeError, ValueError):
                die(f"{times}:{n}: sims and points must be counts: {r}")
            g = got.setdefault(r["stage"], [0, 0])
            g[0] += s
            g[1] += p
    o = outside(times)
    if o:
        got[OUTSIDE] = o
    return got


def outside(times):
    """[runs, points] of the ngspice runs outside every stage (the file beside the stage table that the
    top Makefile names UNSTAGED_SIMS), None if there were none."""
    un = os.path.join(os.path.dirname(times), "sims", "outside-any-stage.tsv")
    rows = [l.rstrip("\n").split("\t") for l in open(un) if l.strip()] if os.path.exists(un) else []
    return [len(rows), sum(int(r[1]) for r in rows)] if rows else None


def verdicts(budget, got):
    """One verdict per budget (a key with `*` is a pattern: the stages it matches, summed), then the
    verdict of item `unbudgeted`."""
    out, ok, covered = [], True, set()
    for stage, b in sorted(budget.items()):
        match = [k for k in got if fnmatch.fnmatchcase(k, stage)] if "*" in stage else [k for k in got if k == stage]
        covered.update(match)
        if not match:
            out.append((item(stage), "fail", f"{stage}: no row, the stage did not run"))
            ok = False
            continue
        s, p = sum(got[k][0] for k in match), sum(got[k][1] for k in match)
        why = []
        if s > b["sims"]:
            why.append(f"{s} ngspice runs > budget {b['sims']}")
        if p > b["points"]:
            why.append(f"{p} accepted points > budget {b['points']}")
        st = "fail" if why else "pass"
        ok &= not why
        out.append((item(stage), st, f"{stage}: " + ("; ".join(why) or
                    f"{s} of {b['sims']} ngspice runs, {p} of {b['points']} accepted points")))
    extra = [f"{k} ({v[0]} ngspice runs)" for k, v in sorted(got.items()) if v[0] > 0 and k not in covered]
    out.append(("unbudgeted", "fail" if extra else "pass",
                "stages that ran ngspice without a budget: " + (", ".join(extra) or "none")))
    return out, ok and not extra


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--times", required=True)
    ap.add_argument("--spec")
    a = ap.parse_args()
    S = spec.load(a.spec)
    budget = S.get("budget", {}).get("stage", {})
    for k, b in budget.items():
        if set(b) != {"sims", "points"} or not all(isinstance(v, int) and v >= 0 for v in b.values()):
            die(f"{a.spec or spec.REL}: budget.stage.\"{k}\" must hold sims and points, counts >= 0")
    if not os.path.exists(a.times):
        die(f"{a.times}: missing (flow/stagetime.sh start writes it)")
    out, ok = verdicts(budget, read(a.times))
    for r in out:
        print("\t".join(r))
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
