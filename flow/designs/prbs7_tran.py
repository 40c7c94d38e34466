#!/usr/bin/env python3
"""One ngspice transient of the Magic-extracted prbs7 block (issue 9 check 4) and its energy per bit.

usage: prbs7_tran.py EXTRACTED.spice GATE_SEQ.txt OUTDIR [--period NS] [--bits N] [--step PS] [--tmax PS]
                     [--trtol X]

EXTRACTED.spice  Magic extraction of the routed merged GDS (flow/magic/extract.sh; hierarchical: one
                 subcircuit per cell master, top `prbs7` with ports clk load prbs VDD VSS in any order)
GATE_SEQ.txt     the bits the gate-level Icarus bench (verilog/tb/tb_prbs7.v, +seq=FILE) observed on
                 `prbs`, one per line: bit i is the output after rising clk edge i (edge 0 loads the seed)
OUTDIR           deck, .spiceinit copy, dut.spice, ngspice log and raw file, report.txt and summary.tsv
--step, --tmax, --trtol  the .tran step (ngspice caps its time step at it), an explicit maximum step and
                 the truncation-error factor instead of [bench.prbs7_tran] step_ps / trtol (the step study,
                 reports/prbs7-step.md)

Bench (spec/evalflop.toml: the typical corner tt, `.lib cornerMOSlv.lib mos_tt`, 1.20 V, 25 C; the
block's period block.prbs7.period_ns; the rest [bench.prbs7_tran]; kit models; pre_layout=0 on every
extracted device as everywhere in the project, flow/magic/README.md):
- the extracted subcircuits are renamed <name>_pex so they can sit beside the kit's schematic netlist
  (whose sg13g2_inv_1 drives and loads the block, as in the cell benches of crates/charz);
- clk: ideal 40 ps ramps into a kit sg13g2_inv_1 whose output drives the clk port; rising clk edge k at
  T0 + k*T; an identical unloaded inverter on the same input (own supply) is the reference;
- load: high until T/2 after edge 0, then low (one rising edge with load = 1, as in the gate bench),
  through a kit sg13g2_inv_1;
- prbs drives a kit sg13g2_inv_1 plus 2 fF;
- `.option rshunt=1e12` (1 pA per volt from every node to ground, as the dominance benches): the fill
  cells' isolated metal pieces are nodes with capacitors only, which leave the DC matrix singular;
  `.option klu` (the sparse solver needs about 7 x the time on this 3,000-node netlist; same
  waveforms to 6 digits on a 5 ns run);
- `.tran` step step_ps with `.option trtol` (reports/prbs7-step.md), from the operating point to the
  end of the energy window; bit i is sampled T/10 before edge i+1 and is valid only within 10 % of VDD
  of a rail;
- energy per bit = [E(block VDD) + E(clk driver) - E(unloaded reference driver)] / 127 over the 127
  periods from T/8 after edge 1 to T/8 after edge 128 (the cell benches' definition: the block's own
  supply energy plus what its clk pin load costs the driver), each E the trapezoid sum of the source's
  current over the accepted time points (read from the raw file, see the deck's .save).
Pass: every sampled bit 0..N-1 equals the gate-level bit (N = 128 by default: the 127-bit period and
its first repeat).
"""
import bisect
import math
import os
import resource
import shutil
import subprocess
import sys
import time

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.dont_write_bytecode = True   # no __pycache__ left in the work tree
import spec  # noqa: E402  (spec/evalflop.toml: the corner, the block's period and this bench)
import simcount  # noqa: E402  (the gate's simulation count)
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import rawfile  # noqa: E402  (ngspice raw files)

B = spec.get("bench.prbs7_tran")
CORNER = spec.corner("tt")      # the typical corner
args = sys.argv[1:]
opts = {"--period": spec.num(spec.get("block.prbs7.period_ns")), "--bits": str(B["bits"]),
        "--step": spec.num(B["step_ps"]), "--tmax": "", "--trtol": spec.num(B["trtol"]) if "trtol" in B else ""}
pos = []
i = 0
while i < len(args):
    if args[i] in opts:
        opts[args[i]] = args[i + 1]
        i += 2
    else:
        pos.append(args[i])
        i += 1
if len(pos) != 3:
    sys.exit(__doc__)
pex, seqf, out = pos
T = float(opts["--period"]) * 1e-9
NB = int(opts["--bits"])
VDD = CORNER["vdd_v"]
T0 = spec.sec(B["start_ps"], "ps")
RAMP = spec.sec(B["ramp_ps"], "ps")
RES = B["energy_resolution_fj"]   # summary.tsv (the published figure) gives the energy/bit to its decimal place
EDIG = max(0, -math.floor(math.log10(RES)))
LOW = spec.get("threshold.low_pct") / 100      # a sampled 0 below LOW * VDD, a 1 above HIGH * VDD
HIGH = spec.get("threshold.high_pct") / 100
PDK_ROOT = os.environ.get("PDK_ROOT", "/opt/pdk")
KIT = os.path.join(PDK_ROOT, "ihp-sg13g2")
os.makedirs(out, exist_ok=True)

# ---------------------------------------------------------------- extracted netlist -> dut.spice
text = open(pex).read()
# logical lines (join '+' continuations)
lines = []
for l in text.splitlines():
    if l.startswith("+") and lines:
        lines[-1] += " " + l[1:].strip()
    else:
        lines.append(l)
subs = {l.split()[1] for l in lines if l.lower().startswith(".subckt ")}
if "prbs7" not in subs:
    sys.exit("prbs7_tran: no subcircuit prbs7 in %s" % pex)
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
dut = ["* %s, subcircuits renamed <name>_pex, pre_layout=0 on every MOSFET (flow/designs/prbs7_tran.py)" % pex]
nmos = ncap = 0
ports = None
for l in lines:
    w = l.split()
    if not w:
        continue
    if w[0].lower() == ".subckt":
        if w[1] == "prbs7":
            ports = w[2:]
        w[1] += "_pex"
    elif w[0][0] in "Xx":
        if any(t.lower() in MOS for t in w):
            w = [t for t in w if not t.lower().startswith("pre_layout=")] + ["pre_layout=0"]
            nmos += 1
        elif w[-1] in subs:
            w[-1] += "_pex"
    elif w[0][0] in "Cc":
        ncap += 1
    dut.append(" ".join(w))
open(os.path.join(out, "dut.spice"), "w").write("\n".join(dut) + "\n")
need = {"clk", "load", "prbs", "VDD", "VSS"}
if set(ports) != need:
    sys.exit("prbs7_tran: prbs7 ports %s, expected %s" % (ports, sorted(need)))

# ---------------------------------------------------------------- .spiceinit copy (one thread)
si = open(os.path.join(KIT, "libs.tech/ngspice/.spiceinit")).read()
open(os.path.join(out, ".spiceinit"), "w").write(si + "\nset num_threads=1\n" + simcount.SPICEINIT_ACCT)

# ---------------------------------------------------------------- deck
def pwl(points):
    return "PWL(" + " ".join("%.6gp %.4g" % (t * 1e12, v) for t, v in points) + ")"


# clock source = inverse of the clk pin (a kit inverter follows): pin low before T0
# edges 0 .. max(N, 128): the last sample (T/10 before edge N) and the energy window (to T/8 after edge 128)
ck = [(0, VDD)]
for k in range(max(NB, 128) + 1):
    tr = T0 + k * T
    # pin rises at tr (source falls), pin falls at tr + T/2 (source rises)
    ck += [(tr - RAMP / 2, VDD), (tr + RAMP / 2, 0), (tr + T / 2 - RAMP / 2, 0), (tr + T / 2 + RAMP / 2, VDD)]
tload = T0 + T / 2
ld = [(0, 0), (tload - RAMP / 2, 0), (tload + RAMP / 2, VDD)]   # source: pin = !source
w0, w1 = T0 + T + T / 8, T0 + 128 * T + T / 8
samples = [T0 + i * T + 0.9 * T for i in range(NB)]
tstop = max(w1, samples[-1])     # nothing is read after the energy window's end or the last sample
port_node = {"clk": "ck", "load": "ld", "prbs": "q", "VDD": "vdut", "VSS": "0"}
deck = ["* prbs7 extracted block, %s %.2f V %g C (flow/designs/prbs7_tran.py)" % (CORNER["model"], VDD, CORNER["temp_c"]),
        ".lib cornerMOSlv.lib %s" % CORNER["model"],
        ".include %s" % os.path.join(KIT, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"),
        ".include dut.spice",
        ".temp %g" % CORNER["temp_c"],
        ".option rshunt=1e12 klu" + (" trtol=%s" % opts["--trtol"] if opts["--trtol"] else ""),
        "Vdut vdut 0 %g" % VDD, "Vck vck 0 %g" % VDD, "Vckr vckr 0 %g" % VDD, "Vvdd vdd 0 %g" % VDD,
        "Vcks cks 0 " + pwl(ck),
        "Vlds lds 0 " + pwl(ld),
        "Xdck ck cks vck 0 sg13g2_inv_1",
        "Xdckr ckr cks vckr 0 sg13g2_inv_1",
        "Xdld ld lds vdd 0 sg13g2_inv_1",
        "Xdut %s prbs7_pex" % " ".join(port_node[p] for p in ports),
        "Xlq qb q vdd 0 sg13g2_inv_1",
        "Cq q 0 %sf" % spec.num(B["c_wire_ff"]),
        ".tran %sp %.6gp%s" % (opts["--step"], tstop * 1e12, " 0 %sp" % opts["--tmax"] if opts["--tmax"] else ""),
        # the supply currents and the output at every accepted time point, read from the raw file: the
        # energy is their trapezoid sum, not `.measure integ`, which takes Simpson's rule wherever
        # consecutive steps are equal (every capped step) and so weights the trapezoidal method's
        # alternating capacitor currents 1-4-1 (on 16 periods: 0.8 % high at a 10 ps step, 7 % low at 80 ps)
        ".save i(Vdut) i(Vck) i(Vckr) v(q)",
        ".end"]
open(os.path.join(out, "prbs7.sp"), "w").write("\n".join(deck) + "\n")

# ---------------------------------------------------------------- run
t0 = time.time()
ru0 = resource.getrusage(resource.RUSAGE_CHILDREN)
env = dict(os.environ, PDK_ROOT=PDK_ROOT, PDK="ihp-sg13g2")  # the kit .spiceinit reads both
raw = os.path.join(out, "prbs7.raw")
if os.path.exists(raw):
    os.remove(raw)
r = subprocess.run(["ngspice", "-b", "-r", "prbs7.raw", "prbs7.sp"], cwd=out, capture_output=True, text=True, env=env)
secs = time.time() - t0
ru1 = resource.getrusage(resource.RUSAGE_CHILDREN)
cpu = ru1.ru_utime + ru1.ru_stime - ru0.ru_utime - ru0.ru_stime
open(os.path.join(out, "ngspice.log"), "w").write(r.stdout + r.stderr)
simcount.record(os.path.join(out, "prbs7.sp"), r.stdout + r.stderr)


def at(t, y, x):
    """y linearly interpolated at x (as ngspice's `.measure find ... at=`)."""
    k = min(max(bisect.bisect_left(t, x), 1), len(t) - 1)
    return y[k - 1] + (y[k] - y[k - 1]) * (x - t[k - 1]) / (t[k] - t[k - 1])


def integ(t, y, a, b):
    """The trapezoid sum of y over [a, b], the ends interpolated: with the trapezoidal method's branch
    currents this is the charge the simulation moved (C dV exactly for every capacitor)."""
    lo, hi = bisect.bisect_right(t, a), bisect.bisect_left(t, b)
    ts = [a] + t[lo:hi] + [b]
    ys = [at(t, y, a)] + y[lo:hi] + [at(t, y, b)]
    return sum((ts[k + 1] - ts[k]) * (ys[k + 1] + ys[k]) / 2 for k in range(len(ts) - 1))


m = {}
w = rawfile.read(raw) if r.returncode == 0 and os.path.exists(raw) else {}
if {"time", "i(vdut)", "i(vck)", "i(vckr)", "v(q)"} <= set(w) and w["time"][-1] >= tstop * (1 - 1e-9):
    tt = w["time"]
    for i, x in enumerate(samples):
        m["s%d" % i] = at(tt, w["v(q)"], x)
    for k, v in (("e_dut", "i(vdut)"), ("e_ck", "i(vck)"), ("e_ckr", "i(vckr)")):
        m[k] = integ(tt, w[v], w0, w1)

gate = [l.strip() for l in open(seqf) if l.strip()]
rep = ["prbs7 extracted transient: %s" % pex,
       "devices: %d MOSFETs, %d capacitors; clock period %.3g ns; ngspice %.1f s, CPU %.1f s, %d accepted time points (exit %d)"
       % (nmos, ncap, T * 1e9, secs, cpu, simcount.accepted(r.stdout + r.stderr), r.returncode)]
bad = 0
sim = ""
for i in range(NB):
    v = m.get("s%d" % i)
    g = gate[i] if i < len(gate) else "?"
    if v is None:
        b = "?"
    elif v >= HIGH * VDD:
        b = "1"
    elif v <= LOW * VDD:
        b = "0"
    else:
        b = "x"
    sim += b
    ok = b == g and b in "01"
    bad += not ok
    rep.append("bit %3d  t=%8.3f ns  v(prbs)=%s  spice %s  gate %s  %s" % (
        i, samples[i] * 1e9, "%.3f" % v if v is not None else "-", b, g, "ok" if ok else "MISMATCH"))
e = None
if all(k in m for k in ("e_dut", "e_ck", "e_ckr")):
    e_dut = -VDD * m["e_dut"]
    e_ckpin = -VDD * (m["e_ck"] - m["e_ckr"])
    e = (e_dut + e_ckpin) / 127.0
    rep.insert(2, "energy over 127 periods: block VDD %.1f fJ, clk pin (driver minus reference) %.1f fJ -> %.2f fJ/bit"
               " (resolution %s fJ, reports/prbs7-step.md)" % (e_dut * 1e15, e_ckpin * 1e15, e * 1e15, spec.num(RES)))
status = "pass" if bad == 0 and r.returncode == 0 and len(gate) >= NB else "fail"
rep.insert(2, "%s: %d of %d bits equal the gate-level sequence (%d mismatches)" % (status.upper(), NB - bad, NB, bad))
open(os.path.join(out, "report.txt"), "w").write("\n".join(rep) + "\n")
with open(os.path.join(out, "summary.tsv"), "w") as f:
    f.write("block\tperiod_ns\tbits\tmismatches\tenergy_fJ_per_bit\tngspice_s\tresult\n")
    f.write("prbs7\t%.3f\t%d\t%d\t%s\t%.1f\t%s\n" % (T * 1e9, NB, bad, "%.*f" % (EDIG, e * 1e15) if e is not None else "-", secs, status))
print("\n".join(rep[:4]))
sys.exit(0 if status == "pass" else 1)
