#!/usr/bin/env python3
"""The extracted divider on the routed ser8div's first clock stage: one ngspice transient at tt, its output
period counted cycle by cycle.

usage: ser8div_tran.py BLOCK.spice DIVIDER.spice OUTDIR

BLOCK.spice    Magic extraction of the routed ser8div (flow/magic/extract.sh on its merged GDS; hierarchical:
               one subcircuit per cell master, top `ser8div`)
DIVIDER.spice  the divider cell's own extraction (build/pex/evf_tspcdiv45_1.spice, ports CK MC Q VDD VSS)
OUTDIR         dut.spice, the deck, .spiceinit copy, ngspice log and raw file, report.txt and summary.tsv

The deck (spec/evalflop.toml: corner tt; the block's input period, block.ser8div; [bench.ser8div_tran];
bench.divider's driver and ramps; kit models; pre_layout=0 on every extracted device, as everywhere):
- the divider is DIVIDER.spice (its subcircuit renamed <name>_pex); in BLOCK.spice, the one instance of that
  cell gives the nets it sits on: its CK net (the block's clk) and its Q net (the bit clock, to the first
  clock buffers or flops);
- the first stage: every other instance of the block's top with a pin on one of those two nets, as its
  subcircuit in BLOCK.spice (renamed <name>_blk); on each, that pin on the net, VDD and VSS on the supply,
  its outputs (X, Y, Q, QN) and the extraction's inner nodes on nodes of their own (loaded only by what the
  subcircuit holds: the second stage is not in the deck), any other input on VSS;
- every capacitor of the block's top on those two nets: to the other of them, to the supply, to a pin node
  of the first stage's cells or to the divider's MC net as it is; to any other net (signals the deck does
  not hold: a quiet neighbour) or to a node inside the divider's layout in the block (not a port of its own
  extraction) to ground; report.txt gives the capacitance of each kind;
- clk: ideal ramps into bench.divider's driver (a kit sg13g2_inv_1), whose output is the CK net; rising
  clk edge k at T0 + k T (T0 = T); mc through an identical driver: 0 from the start, 1 from the falling
  clk edge after edge W + 4 (N0 + 1) (W = bench.divider.warmup_cycles, N0 = mc0_periods), so that at
  least N0 whole output periods of mc = 0 lie between the warm-up and the change; the run ends 5 (N1 + 1)
  + 1 input periods after the change (N1 = mc1_periods);
- `.option rshunt=1e12` (the floating inner nodes of the first stage's outputs), `.tran step_ps`, method.
The check (judge(), unit-tested by flow/designs/ser8div_tran_test.py): Q's rising and falling crossings of
threshold.delay_pct of the supply after the warm-up; each output period (rising crossing to the next)
counted in rising clk edges: 4 when it ends before the change, 5 when it starts after it, 4 or 5 for the
one in progress at the change (bench.divider.mc_latency_periods = 1); Q high for 2 clk edges of each;
Q below threshold.low_pct and above threshold.high_pct of the supply within each; at least N0 periods of
mc = 0 and N1 of mc = 1 judged. Pass: all of it, and ngspice ran to the end.
"""
import bisect
import os
import re
import resource
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.path.insert(0, HERE)
sys.dont_write_bytecode = True   # no __pycache__ left in the work tree
import spec  # noqa: E402  (spec/evalflop.toml: the corner, the block's period and this bench)
import simcount  # noqa: E402  (the gate's simulation count)
import rawfile  # noqa: E402  (ngspice raw files)

OUTPUTS = {"X", "Y", "Q", "QN"}     # output pins of the kit's and our cells


class DeckError(Exception):
    pass


# ------------------------------------------------------------------------------------- the check
def crossings(t, v, level):
    """(rising, falling): the times v crosses level upward and downward, linearly interpolated."""
    up, down = [], []
    for k in range(1, len(t)):
        a, b = v[k - 1] - level, v[k] - level
        if a < 0 <= b or a >= 0 > b:
            x = t[k - 1] + (t[k] - t[k - 1]) * (0 - a) / (b - a) if b != a else t[k]
            (up if a < 0 else down).append(x)
    return up, down


def judge(t, v, edges, t_warm, t_change, vdd, n0, n1, mid=0.5, low=0.1, high=0.9, latency=1):
    """The output periods of Q (samples t, v) against the rising clk edges `edges` (times), mc = 0 before
    t_change and 1 after it. A period runs from a rising crossing of mid * vdd after t_warm to the next one;
    its length and high time are the clk edges after its start up to its end and up to its falling crossing.
    It must be 4 long if it ends before the change, 5 if it starts later than `latency` periods after the
    change began (the one in progress at the change, and latency - 1 after it, may be either), high for 2,
    and Q must reach low * vdd and high * vdd within it. Returns (ok, rows, counts): rows one dict per
    period, counts the periods judged whole of each modulus (0, 1); ok also needs n0 and n1 of them."""
    up, down = crossings(t, v, mid * vdd)
    up = [x for x in up if x >= t_warm]
    rows, ok = [], True
    n = {0: 0, 1: 0}
    first_after = None    # the index of the period in progress at the change (the first that ends after it)
    for i in range(len(up) - 1):
        s, e = up[i], up[i + 1]
        f = next((x for x in down if s < x <= e), None)
        length = bisect.bisect_right(edges, e) - bisect.bisect_right(edges, s)
        hi = bisect.bisect_right(edges, f) - bisect.bisect_right(edges, s) if f is not None else None
        lo_k, hi_k = bisect.bisect_left(t, s), bisect.bisect_right(t, e)
        seg = v[lo_k:hi_k]
        vmin, vmax = (min(seg), max(seg)) if seg else (float("nan"), float("nan"))
        if e <= t_change:
            want, mode = [4], 0
        else:
            if first_after is None:
                first_after = i
            want, mode = ([4, 5], None) if i - first_after < latency else ([5], 1)
        good = length in want and hi == 2 and vmin <= low * vdd and vmax >= high * vdd
        if mode is not None and good:
            n[mode] += 1
        ok &= good
        rows.append({"start": s, "end": e, "length": length, "high": hi, "want": want, "vmin": vmin, "vmax": vmax,
                     "ok": good})
    ok = ok and n[0] >= n0 and n[1] >= n1
    return ok, rows, n


# ------------------------------------------------------------------------------------- the deck
def logical_lines(text):
    lines = []
    for l in text.splitlines():
        if l.startswith("+") and lines:
            lines[-1] += " " + l[1:].strip()
        else:
            lines.append(l)
    return lines


def subckts(lines):
    """{name: (ports, body lines)} of every subcircuit."""
    out, cur = {}, None
    for l in lines:
        w = l.split()
        if not w:
            continue
        if w[0].lower() == ".subckt":
            cur = w[1]
            out[cur] = (w[2:], [])
        elif w[0].lower() == ".ends":
            cur = None
        elif cur is not None:
            out[cur][1].append(l)
    return out


def mos_line(w):
    return [x for x in w if not x.lower().startswith("pre_layout=")] + ["pre_layout=0"]


def is_mos(w):
    return any(x.lower() in ("sg13_lv_nmos", "sg13_lv_pmos") for x in w)


def build_dut(block_text, div_text, div_cell="evf_tspcdiv45_1", top="ser8div"):
    """(dut lines, the instance lines and the capacitor lines of the deck, a summary dict)."""
    B = subckts(logical_lines(block_text))
    D = subckts(logical_lines(div_text))
    if top not in B:
        raise DeckError(f"no subcircuit {top} in the block's extraction")
    if div_cell not in D:
        raise DeckError(f"no subcircuit {div_cell} in the divider's extraction")
    dports = D[div_cell][0]
    if sorted(dports) != sorted(["CK", "MC", "Q", "VDD", "VSS"]):
        raise DeckError(f"{div_cell} ports {dports}, expected CK MC Q VDD VSS")
    tports, tbody = B[top]
    insts = []
    for l in tbody:
        w = l.split()
        if w and w[0][0] in "Xx" and not is_mos(w) and w[-1] in B:
            insts.append((w[0], w[1:-1], w[-1]))
    divs = [x for x in insts if x[2] == div_cell]
    if len(divs) != 1:
        raise DeckError(f"{len(divs)} instances of {div_cell} in {top}, expected 1")
    dname, dnodes, _ = divs[0]
    bports = B[div_cell][0]
    if len(bports) != len(dnodes):
        raise DeckError(f"{dname}: {len(dnodes)} nodes for {len(bports)} ports")
    pin = dict(zip(bports, dnodes))
    ck, mc, q = pin["CK"], pin["MC"], pin["Q"]
    vdd_nets, vss_nets = {pin["VDD"], "VDD"}, {pin["VSS"], "VSS", "0"}
    deck_node = {q: "q", ck: "ck", mc: "mc"}
    for x in vdd_nets:
        deck_node[x] = "vdut"
    for x in vss_nets:
        deck_node[x] = "0"
    # the first stage: the other instances with a pin on ck or q
    dut_subs, inst_lines, loads = {}, [], []
    for k, (name, nodes, master) in enumerate(insts):
        if name == dname or not ({ck, q} & set(nodes)):
            continue
        ports = B[master][0]
        if len(ports) != len(nodes):
            raise DeckError(f"{name}: {len(nodes)} nodes for {len(ports)} ports of {master}")
        conn = []
        for p, n in zip(ports, nodes):
            if n in (ck, q):
                conn.append(deck_node[n])
            elif p == "VDD" or n in vdd_nets:
                conn.append("vdut")
            elif p == "VSS" or n in vss_nets:
                conn.append("0")
            elif p in OUTPUTS or p.startswith("a_"):
                own = f"l{k}_{re.sub(r'[^A-Za-z0-9_]', '_', p)}"
                deck_node.setdefault(n, own)
                conn.append(deck_node[n] if deck_node[n] not in ("q", "ck", "mc") else own)
            else:
                conn.append("0")
        dut_subs[master] = B[master]
        loads.append(f"{name} ({master}, on {'q' if q in nodes else 'ck'})")
        inst_lines.append(f"X{name}_1st {' '.join(conn)} {master}_blk")
    # the capacitors of the top on ck and q
    caps, cap_f = [], {"between ck and q": 0.0, "to the supply": 0.0, "to a first-stage pin or mc": 0.0,
                       "to another net (grounded)": 0.0, "inside the divider (grounded)": 0.0}
    for l in tbody:
        w = l.split()
        if not w or w[0][0] not in "Cc" or len(w) < 4:
            continue
        a, b, val = w[1], w[2], w[3]
        if not ({a, b} & {ck, q}):
            continue
        other = b if a in (ck, q) else a
        if {a, b} == {ck, q}:
            kind = "between ck and q"
        elif other in vdd_nets or other in vss_nets:
            kind = "to the supply"
        elif other in deck_node:
            kind = "to a first-stage pin or mc"
        elif other.startswith(dname.removeprefix("X") + "/"):
            kind = "inside the divider (grounded)"
        else:
            kind = "to another net (grounded)"
        na, nb = deck_node.get(a, "0"), deck_node.get(b, "0")
        caps.append(f"Cpar{len(caps)} {na} {nb} {val}")
        cap_f[kind] += _farads(val)
    if not caps:
        raise DeckError(f"no capacitor of {top} on the nets of {dname}'s CK ({ck}) and Q ({q})")
    dut = [f"* the divider's extraction ({div_cell}_pex) and the first stage's cells from the block's extraction "
           "(<name>_blk), pre_layout=0 on every MOSFET (flow/designs/ser8div_tran.py)"]
    dut.append(f".subckt {div_cell}_pex {' '.join(dports)}")
    for l in D[div_cell][1]:
        w = l.split()
        dut.append(" ".join(mos_line(w) if w and w[0][0] in "Xx" and is_mos(w) else w))
    dut.append(".ends")
    nested = set()
    for master, (ports, body) in sorted(dut_subs.items()):
        dut.append(f".subckt {master}_blk {' '.join(ports)}")
        for l in body:
            w = l.split()
            if w and w[0][0] in "Xx" and is_mos(w):
                w = mos_line(w)
            elif w and w[0][0] in "Xx" and w[-1] in B:
                nested.add(w[-1])
                w = w[:-1] + [w[-1] + "_blk"]
            dut.append(" ".join(w))
        dut.append(".ends")
    if nested - set(dut_subs):
        raise DeckError(f"first-stage cells hold subcircuits {sorted(nested - set(dut_subs))} (not flat)")
    info = {"divider": dname, "ck": ck, "mc": mc, "q": q, "loads": loads, "caps": len(caps), "cap_f": cap_f,
            "dports": dports}
    return dut, inst_lines, caps, info


def _farads(s):
    m = re.fullmatch(r"([-+0-9.eE]+)([a-zA-Z]*)", s)
    if not m:
        raise DeckError(f"capacitor value {s!r}")
    unit = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}.get(m.group(2).lower()[:1])
    if unit is None:
        raise DeckError(f"capacitor value {s!r}")
    return float(m.group(1)) * unit


def main(argv):
    if len(argv) != 3:
        sys.exit(__doc__)
    block, div, out = argv
    S = spec.load()
    B = spec.get("bench.ser8div_tran")
    BD = spec.get("bench.divider")
    C = spec.corner("tt")
    VDD = C["vdd_v"]
    T = spec.sec(spec.block_period_ns("ser8div", S), "ns")
    RAMP = spec.sec(BD["ramp_ps"], "ps")
    W, N0, N1 = BD["warmup_cycles"], B["mc0_periods"], B["mc1_periods"]
    LAT = BD["mc_latency_periods"]
    MID = spec.get("threshold.delay_pct") / 100
    LOW, HIGH = spec.get("threshold.low_pct") / 100, spec.get("threshold.high_pct") / 100
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    os.makedirs(out, exist_ok=True)
    for f in ("report.txt", "summary.tsv", "ser8div_tran.raw"):
        if os.path.exists(os.path.join(out, f)):
            os.remove(os.path.join(out, f))
    rep = [f"ser8div first clock stage, extracted divider: {div} on {block}"]

    def finish(status, extra):
        with open(os.path.join(out, "report.txt"), "w") as f:
            f.write("\n".join(rep + extra) + "\n")
        with open(os.path.join(out, "summary.tsv"), "w") as f:
            f.write("block\tperiod_ns\tmc0_periods\tmc1_periods\tbad_periods\tresult\n")
            f.write(f"ser8div\t{T * 1e9:.3f}\t{n.get(0, 0)}\t{n.get(1, 0)}\t{bad}\t{status}\n")
        print("\n".join((rep + extra)[:6]))
        return 0 if status == "pass" else 1

    n, bad = {}, 0
    try:
        dut, insts, caps, info = build_dut(open(block).read(), open(div).read())
    except (OSError, DeckError) as e:
        rep.append(f"FAIL: {e}")
        return finish("fail", [])
    with open(os.path.join(out, "dut.spice"), "w") as f:
        f.write("\n".join(dut) + "\n")
    si = open(os.path.join(kit, "libs.tech/ngspice/.spiceinit")).read()
    with open(os.path.join(out, ".spiceinit"), "w") as f:
        f.write(si + "\nset num_threads=1\n" + simcount.SPICEINIT_ACCT)

    T0 = T
    k_change = W + 4 * (N0 + 1)
    t_change = T0 + k_change * T + T / 2
    tstop = t_change + (5 * (N1 + 1) + 1) * T
    nedge = int(round((tstop - T0) / T)) + 1
    edges = [T0 + k * T for k in range(nedge)]

    def pwl(points):
        return "PWL(" + " ".join("%.6gp %.4g" % (t * 1e12, v) for t, v in points) + ")"
    ck = [(0, VDD)]
    for tr in edges:   # the source is the pin inverted (bench.divider.driver follows)
        ck += [(tr - RAMP / 2, VDD), (tr + RAMP / 2, 0), (tr + T / 2 - RAMP / 2, 0), (tr + T / 2 + RAMP / 2, VDD)]
    mcs = [(0, VDD), (t_change - RAMP / 2, VDD), (t_change + RAMP / 2, 0)]
    drv = BD["driver"]
    deck = [f"* ser8div: the extracted divider on the block's first clock stage, {C['model']} {VDD:.2f} V "
            f"{C['temp_c']:g} C (flow/designs/ser8div_tran.py)",
            f".lib cornerMOSlv.lib {C['model']}",
            f".include {os.path.join(kit, 'libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice')}",
            ".include dut.spice",
            f".temp {C['temp_c']:g}",
            f".option rshunt=1e12 method={B['method']}",
            f"Vdut vdut 0 {VDD:g}", f"Vdrv vdrv 0 {VDD:g}",
            "Vcks cks 0 " + pwl(ck), "Vmcs mcs 0 " + pwl(mcs),
            f"Xdck ck cks vdrv 0 {drv}", f"Xdmc mc mcs vdrv 0 {drv}",
            "Xdiv " + " ".join({"CK": "ck", "MC": "mc", "Q": "q", "VDD": "vdut", "VSS": "0"}[p] for p in info["dports"])
            + " evf_tspcdiv45_1_pex"]
    deck += insts + caps
    deck += [f".tran {spec.num(B['step_ps'])}p {tstop * 1e12:.6g}p", ".save v(q) v(ck) v(mc)", ".end"]
    with open(os.path.join(out, "ser8div_tran.sp"), "w") as f:
        f.write("\n".join(deck) + "\n")
    t0 = time.time()
    ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    env = dict(os.environ, PDK="ihp-sg13g2")
    r = subprocess.run(["ngspice", "-b", "-r", "ser8div_tran.raw", "ser8div_tran.sp"], cwd=out, capture_output=True,
                       text=True, env=env)
    secs = time.time() - t0
    ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = ru1.ru_utime + ru1.ru_stime - ru0.ru_utime - ru0.ru_stime
    with open(os.path.join(out, "ngspice.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    simcount.record(os.path.join(out, "ser8div_tran.sp"), r.stdout + r.stderr)
    rep.append(f"divider {info['divider']}: CK on {info['ck']}, MC on {info['mc']}, Q on {info['q']}; first stage: "
               + (", ".join(info["loads"]) or "none"))
    rep.append(f"{info['caps']} capacitors of the block's top on the two nets: "
               + "; ".join(f"{k} {v * 1e15:.2f} fF" for k, v in info["cap_f"].items()))
    rep.append(f"input period {T * 1e9:g} ns, mc = 1 from {t_change * 1e9:.3f} ns (after clk edge {k_change}), "
               f"end {tstop * 1e9:.3f} ns; ngspice {secs:.1f} s, CPU {cpu:.1f} s, "
               f"{simcount.accepted(r.stdout + r.stderr)} accepted time points (exit {r.returncode})")
    raw = os.path.join(out, "ser8div_tran.raw")
    try:
        w = rawfile.read(raw) if r.returncode == 0 and os.path.exists(raw) else {}
    except (ValueError, IndexError, UnicodeDecodeError) as e:
        rep.insert(1, f"FAIL: the raw file cannot be read ({e})")
        return finish("fail", [])
    if not {"time", "v(q)"} <= set(w) or w["time"][-1] < tstop * (1 - 1e-9):
        rep.insert(1, "FAIL: ngspice did not run to the end (see ngspice.log)")
        return finish("fail", [])
    ok, rows, n = judge(w["time"], w["v(q)"], edges, T0 + W * T, t_change, VDD, N0, N1, MID, LOW, HIGH, LAT)
    bad = sum(not x["ok"] for x in rows)
    rep.insert(1, "%s: %d output periods of mc = 0 (4 input periods each) and %d of mc = 1 (5 each) judged, at least "
               "%d and %d wanted; %d not as expected" % ("PASS" if ok else "FAIL", n[0], n[1], N0, N1, bad))
    extra = ["period  start_ns  end_ns  clk_edges  high_edges  expected  q_min_V  q_max_V"]
    for i, x in enumerate(rows):
        extra.append("%6d  %8.3f  %6.3f  %9d  %10s  %8s  %7.3f  %7.3f  %s" % (
            i, x["start"] * 1e9, x["end"] * 1e9, x["length"], x["high"], "/".join(map(str, x["want"])),
            x["vmin"], x["vmax"], "ok" if x["ok"] else "WRONG"))
    return finish("pass" if ok else "fail", extra)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
