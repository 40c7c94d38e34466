#!/usr/bin/env python3
"""Kit LVS on one cell: run_lvs.py --run_mode=deep against the hand-written CDL (strict port mode, the
kit's default). Match = the kit log says "Congratulations! Netlists match." AND the extracted top
subcircuit has exactly the CDL's port names AND, with --port-order, the CDL's .subckt line lists the
ports in the library's order. Writes build/reports/lvs/<name>.txt, a row of build/reports/lvs.tsv and a
result line.

The kit compares the two netlists as graphs: ports are matched by name, so their order on the .subckt line
is not compared. A netlist that instantiates the cell by position (a SPICE netlist written from the
gate-level Verilog) relies on that order, so the cell LVS compares it with the library's: the Verilog
model's module ports in order, then the supply ports (--port-order VERILOG --supplies "VDD VSS").

A missing or unreadable GDS, CDL or Verilog model is a result of its own ("no-result", the input named),
never a match.

usage: lvs.py NAME GDS TOPCELL CDL [--check lvs] [--port-order VERILOG --supplies "VDD VSS"]
              [--expect-mismatch [--baseline ROW] | --expect match|mismatch|no-result]
  --expect-mismatch : a damaged copy; pass when LVS does not match (row goes to build/reports/damage.tsv).
  --expect V        : a gate case (tests/cases/lvs); pass when the verdict is V (row goes to
                      build/reports/lvs-case.tsv, result under --check, default lvs-case).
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


def subckt_unended(path):
    """Line number of a .SUBCKT that has no .ENDS before the next .SUBCKT or the end of the file, else 0."""
    open_at = 0
    for i, line in enumerate(open(path).read().split("\n"), 1):
        w = line.split()[:1]
        if not w:
            continue
        k = w[0].upper()
        if k == ".SUBCKT":
            if open_at:
                return open_at
            open_at = i
        elif k == ".ENDS":
            open_at = 0
    return open_at


def module_ports(path, name):
    """Port names of Verilog module NAME in the order of its header (non-ANSI or ANSI style)."""
    txt = re.sub(r"//[^\n]*|/\*.*?\*/", " ", open(path).read(), flags=re.S)
    m = re.search(r"\bmodule\s+%s\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;" % re.escape(name), txt, re.S)
    if not m:
        return None
    out = []
    for item in m.group(1).split(","):
        w = re.findall(r"[A-Za-z_][A-Za-z0-9_$]*", re.sub(r"\[[^\]]*\]", " ", item))
        if w:
            out.append(w[-1])
    return out


def readable_gds(path):
    """None when KLayout reads the file, else the reason."""
    import klayout.db as db
    if not os.path.isfile(path):
        return "no file"
    try:
        db.Layout().read(path)
    except Exception as e:  # noqa: BLE001 - any read error makes the input unusable
        return "unreadable GDS (%s)" % str(e).splitlines()[0][:120]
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
    ap.add_argument("--expect", choices=("match", "mismatch", "no-result"))
    ap.add_argument("--port-order", metavar="VERILOG")
    ap.add_argument("--supplies", default="", help="supply ports that follow the module's ports, in order")
    a = ap.parse_args()
    table = "damage" if a.expect_mismatch else "lvs-case" if a.expect else "lvs"
    if a.expect and a.check == "lvs":
        a.check = "lvs-case"
    cl.clear_row(table, a.name)

    # inputs first: a missing or unreadable one is named and the kit is not run
    bad_inputs = []
    why = readable_gds(a.gds)
    if why:
        bad_inputs.append("layout %s: %s" % (a.gds, why))
    sch_ports = None
    if not os.path.isfile(a.cdl):
        bad_inputs.append("netlist %s: no file" % a.cdl)
    else:
        try:
            sch_ports = subckt_ports(a.cdl, a.topcell)
        except (OSError, UnicodeDecodeError) as e:
            bad_inputs.append("netlist %s: unreadable (%s)" % (a.cdl, e))
        if sch_ports is None and not bad_inputs:
            bad_inputs.append("netlist %s: no .SUBCKT %s" % (a.cdl, a.topcell))
        elif sch_ports is not None:
            unended = subckt_unended(a.cdl)
            if unended:
                bad_inputs.append("netlist %s:%d: .SUBCKT without .ENDS" % (a.cdl, unended))
    want_order = None
    if a.port_order:
        if not os.path.isfile(a.port_order):
            bad_inputs.append("port order %s: no file" % a.port_order)
        else:
            mp = module_ports(a.port_order, a.topcell)
            if mp is None:
                bad_inputs.append("port order %s: no module %s" % (a.port_order, a.topcell))
            else:
                want_order = mp + a.supplies.split()
    if bad_inputs:
        return finish(a, table, "no-result", "input: " + "; ".join(bad_inputs), bad_inputs, None)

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
    lay_ports = subckt_ports(ext, a.topcell) if os.path.exists(ext) else None
    ports_ok = sch_ports is not None and lay_ports is not None and sorted(sch_ports) == sorted(lay_ports)
    order_ok = want_order is None or sch_ports == want_order

    problems = []
    if not logtxt:
        problems.append("no kit LVS log %s (run_lvs.py rc %d, see %s)" % (klog, rc, out))
    if said_match == said_mismatch:
        problems.append("kit log gives no single verdict")
    if not order_ok:
        problems.append("the .subckt ports %s are not in the library's order %s (%s)" % (
            " ".join(sch_ports), " ".join(want_order), a.port_order))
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

    detail = "ports %d/%d%s" % (len(lay_ports or []), len(sch_ports or []),
                                "" if want_order is None else ", order %s" % ("as the library" if order_ok else "differs"))
    return finish(a, table, verdict, detail, problems, report, dt)


def finish(a, table, verdict, detail, problems, report, dt=0.0):
    if report is None:
        rep_dir = os.path.join(cl.REPORTS, "lvs")
        os.makedirs(rep_dir, exist_ok=True)
        report = os.path.join(rep_dir, a.name + ".txt")
        with open(report, "w") as f:
            f.write("%s: %s top %s vs %s -> %s (kit LVS not run)\n" % (a.name, a.gds, a.topcell, a.cdl, verdict))
            for p in problems:
                f.write("PROBLEM: %s\n" % p)
    if a.expect:
        ok = verdict == a.expect
        cl.write_row(table, a.name, ["%s (expected %s)" % (verdict, a.expect), detail], ok)
    elif a.expect_mismatch:
        ok = verdict == "mismatch"
        if a.baseline:
            good = os.path.exists(a.baseline) and open(a.baseline).read().split("\t")[1] == "match"
            detail += " (good cell %s)" % ("matches" if good else "does not match: damage not shown")
            ok = ok and good
        cl.write_row("damage", a.name, ["caught" if ok else "missed", "lvs %s %s" % (verdict, detail)], ok)
    else:
        ok = verdict == "match"
        cl.write_row("lvs", a.name, [verdict, detail], ok)
    cl.result(a.check, a.name, ok, report)
    print("lvs %s: %s, %s in %.1f s" % (a.name, verdict, detail, dt))
    return 0  # result recorded; `make drc|lvs|...` (report.py) and flow/results.sh judge


if __name__ == "__main__":
    sys.exit(main())
