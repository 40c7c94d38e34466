#!/usr/bin/env python3
"""reports/ci-times.md from the stage accounting of `make test` (flow/stagetime.sh): per stage its wall
and CPU seconds, start and end, ngspice runs and accepted transient time points against the budget of
spec/evalflop.toml ([budget]), and the wall and CPU seconds of the same stage in the run before the gate
was cut to its budget (reports/ci-stages-before.tsv, that run's stage-times.tsv, if present).

    flow/stagereport.py --times build/reports/stage-times.tsv --wall S --summary "N passed, M failed" \
        --out reports/ci-times.md [--before reports/ci-stages-before.tsv]
The out file is written under a temporary name and renamed."""
import argparse
import csv
import os
import platform
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import budget  # noqa: E402
import spec  # noqa: E402


def read_stages(path):
    """stage -> dict of the columns (a stage recorded twice: its figures summed)."""
    out = {}
    if not path or not os.path.exists(path):
        return out
    with open(path, newline="") as f:
        for r in csv.DictReader(f, delimiter="\t"):
            s = out.setdefault(r["stage"], {"seconds": 0.0, "cpu": None, "sims": 0, "points": 0,
                                            "start": float(r["start"]), "end": float(r["end"])})
            s["seconds"] += float(r["seconds"])
            if r.get("cpu") not in (None, ""):
                s["cpu"] = (s["cpu"] or 0.0) + float(r["cpu"])
            s["sims"] += int(r.get("sims") or 0)
            s["points"] += int(r.get("points") or 0)
            s["start"] = min(s["start"], float(r["start"]))
            s["end"] = max(s["end"], float(r["end"]))
    return out


def cpu_model():
    try:
        for l in open("/proc/cpuinfo"):
            if l.startswith("model name"):
                return l.split(":", 1)[1].strip()
    except OSError:
        pass
    return platform.processor() or "unknown CPU"


def cores():
    """The cores this run may use (taskset), not the machine's."""
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count()


def fmt(x, nd=1):
    return "" if x is None else f"{x:.{nd}f}"


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--times", required=True)
    ap.add_argument("--wall", type=int, required=True)
    ap.add_argument("--summary", default="")
    ap.add_argument("--out", required=True)
    ap.add_argument("--before", default="reports/ci-stages-before.tsv")
    a = ap.parse_args()
    now = read_stages(a.times)
    # the ngspice runs of make test outside every stage
    o = budget.outside(a.times)
    if o:
        now[budget.OUTSIDE] = {"seconds": 0.0, "cpu": None, "sims": o[0], "points": o[1], "start": 0.0, "end": 0.0}
    before = read_stages(a.before)
    caps = spec.load().get("budget", {}).get("stage", {})
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    tot = lambda d, k: sum((v[k] or 0) for v in d.values())  # noqa: E731
    L = ["# make test stage times", "",
         f"Last run: {time.strftime('%Y-%m-%d %H:%M', time.gmtime())} UTC at {rev or 'an uncommitted tree'} on "
         f"{cores()} cores of {os.cpu_count()} ({cpu_model()}); wall time {a.wall} s ({a.wall // 60} min); "
         f"{a.summary}.", "",
         "Stages run in parallel (make -j), so their sums exceed the wall time. Wall and CPU seconds (user + system of "
         "every process the stage ran) are reported, never gated: they differ between machines. The gate's budget "
         "is a count, the same on every machine: the ngspice runs of a stage and their accepted transient time "
         "points, against `[budget.stage]` of spec/evalflop.toml (`make test` fails a stage over either; "
         "flow/budget.py). Start and end in seconds since the run began.", ""]
    if before:
        bw = max(v["end"] for v in before.values())
        L += [f"Before: the same stages in the run of reports/ci-stages-before.tsv (last stage ended {bw:.0f} s "
              f"after the start; stage wall sum {tot(before, 'seconds'):.0f} s, CPU sum "
              f"{tot(before, 'cpu'):.0f} s, {tot(before, 'sims')} ngspice runs, {tot(before, 'points')} accepted "
              "points).", ""]
    allcpu = None
    tc = os.path.join(os.path.dirname(a.times), "test-cpu.txt")
    if os.path.exists(tc):
        ln = open(tc).read().splitlines()
        if len(ln) >= 2:
            allcpu = sum(float(m) * 60 + float(s_) for m, s_ in
                         (w.rstrip("s").split("m") for w in ln[1].split()[:2]))
    if allcpu is not None:
        L += [f"CPU seconds of all the checks (every process of make test): {allcpu:.0f} s, of which "
              f"{tot(now, 'cpu'):.0f} s in the stages below.", ""]
    L += ["| stage | wall s | CPU s | start s | end s | ngspice runs | budget | accepted points | budget "
          "| wall s before | CPU s before |",
          "|---|---:|---:|---:|---:|---:|---:|---:|---:|---:|---:|"]
    names = sorted(set(now) | set(before), key=lambda k: -(now.get(k) or before.get(k))["seconds"])
    for k in names:
        n, b, g = now.get(k), before.get(k), caps.get(k, {})
        L.append("| {} | {} | {} | {} | {} | {} | {} | {} | {} | {} | {} |".format(
            k, fmt(n and n["seconds"]), fmt(n and n["cpu"]), fmt(n and n["start"], 0), fmt(n and n["end"], 0),
            "" if not n else n["sims"], g.get("sims", ""), "" if not n else n["points"], g.get("points", ""),
            fmt(b and b["seconds"]), fmt(b and b["cpu"])))
    L += ["", f"Sum of the {len(now)} stages: wall {tot(now, 'seconds'):.0f} s, CPU {tot(now, 'cpu'):.0f} s, "
          f"{tot(now, 'sims')} ngspice runs, {tot(now, 'points')} accepted points."]
    tmp = a.out + ".tmp"
    with open(tmp, "w") as f:
        f.write("\n".join(L) + "\n")
    os.replace(tmp, a.out)
    for k in names[:15]:
        n = now.get(k)
        if n:
            print(f"{k:40s} {n['seconds']:8.1f} s wall {fmt(n['cpu']):>8s} s CPU {n['sims']:6d} runs {n['points']:10d} points")
    print(f"wall time: {a.wall} s on {cores()} cores ({a.out})")


if __name__ == "__main__":
    main()
