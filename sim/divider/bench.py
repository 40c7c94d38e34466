#!/usr/bin/env python3
"""bench.py -- an independent bench of the divide-by-4/5 cell's figures: its highest input frequency in each
modulus, its CK -> Q delay against the Liberty tables, its MC setup/hold against the Liberty constraints.

Usage:
  sim/divider/bench.py fmax      --pex DIR --corners tt,ss --out DIR [--jobs N] [CELL]
  sim/divider/bench.py ckq       --pex DIR --lib FILE --corner K --out DIR [--jobs N] [CELL]
  sim/divider/bench.py setuphold --pex DIR --lib FILE --corner K --out DIR [--jobs N] [CELL]
  sim/divider/bench.py compare-fmax --figures TSV --measured TSV [--corners tt,ss] [CELL]
  sim/divider/bench.py compare-ckq  --lib FILE --measured TSV [CELL]
  sim/divider/bench.py compare-setuphold --lib FILE --measured TSV [CELL]
CELL: the divider (default: bench.divider_indep.cell of the specification). The measuring commands write
OUT/<what>.tsv (under a temporary name, renamed when complete: a crash leaves none); the compare commands
print one line per item, "<item> pass|fail: why", and exit 0 when every item passes, 1 when one fails, 2 on
bad input (a missing or garbled file, named with its line).

Independent of crates/charz (the characteriser, whose crates/charz/src/divider.rs measures the figures and
writes the Liberty): this file writes its own ngspice decks on the extracted netlist, runs ngspice, reads
the waveforms ngspice writes (wrdata), judges them itself, and reads the Liberty with its own parser. It
shares no deck, measurement or parser with the characteriser; what it shares is the specification
(spec/evalflop.toml: corners, thresholds, limits, its own constants in [bench.divider_indep]), the kit and
the extracted netlist.

The cell (cdl/evf_tspcdiv45_1.cdl; pins CK MC Q VDD VSS): three rising-edge flops Q1 <= !(Q2 | Q3),
Q2 <= Q1, Q3 <= Q2 & MC, Q = Q2. MC = 0 divides CK by 4 (Q high 2 input periods of 4), MC = 1 by 5 (2 of 5).

Deck (every command): the Magic extraction build/pex/<cell>.spice with pre_layout=0 added to every kit
MOSFET call (the extraction holds the wiring and overlap capacitance that pre_layout=1 would estimate a
second time), the kit models `.lib cornerMOSlv.lib <model>` of the corner, its supply and temperature, the
kit .spiceinit copied beside the deck with `set num_threads=1`. CK and MC are IDEAL piecewise-linear ramps
straight on the pins (no driver cell: the cell buffers CK itself, two inverters behind the pin), whose
0-100 % duration is the 20-80 % transition / 0.6; Q loads a capacitor only. Waveforms: `wrdata` of v(ck),
v(mc), v(q) at every accepted time point; a level is crossed where the linear interpolation between two
points reaches it.

Highest input frequency (fmax), per corner and modulus (MC a DC level):
  - fmax_warmup_cycles + fmax_cycles rising CK edges at frequency f (50 % duty, the fmax CK transition of
    the specification), Q on fmax_q_load_ff, at most fmax_max_step_ps per time step;
  - Q's waveform is read as a Schmitt trigger reads it (transitions()): Q is low once at or below 10 % of
    the supply, high once at or above 90 %; a transition is the change between the two, timed at Q's 50 %
    crossing before it. A droop or bump that stays on its side of 50 % is no transition (the cell's Q
    droops after each falling CK edge: to 92 % of the supply at tt, 1 GHz, below 90 % near its highest
    frequency in divide by 5); a pulse that crosses 50 % and
    turns back before the other level (a runt) fails the run, as does Q stopping between the levels;
  - pass = over the fmax_cycles input periods after the warm-up Q rises (transitions timed at 50 %)
    exactly fmax_cycles / modulus times, consecutive rises modulus input periods apart and each high
    (50 % rise to 50 % fall) for 2 input periods (each within half an input period);
  - the search: bisection of [fmax_lo_ghz, fmax_hi_ghz] on a continuous geometric scale; its low end must
    pass and its high end fail (both simulated first), then the geometric middle of the bracket is run
    until hi / lo <= 1 + fmax_resolution_pct / 100. The figure is the bracket: lo the highest frequency
    that passed, hi the lowest that failed above it.
  Comparison with the figures file of the characteriser (divider.tsv: value = the highest frequency that
  passed on its geometric grid of 2^fmax_rounds steps over its range, bound = the grid's next frequency,
  which failed; one grid step is (16 / 0.5)^(1/64) = 1.0557, 5.6 %): the characteriser's boundary lies in
  [value, bound), this bench's in [lo, hi). Both are known only to those intervals, so the comparison
  takes the farthest pair: the largest |x - y| over x in [lo, hi], y in [value, bound], i.e.
  max(hi - value, bound - lo), must be at most limit.char_tolerance x value (the published figure). The
  grid step thus narrows the room the tolerance leaves (the two boundaries may differ by at most 10 % of
  the figure wherever they lie in their intervals): it is never added to the tolerance.

CK -> Q delay (ckq), at one corner: at the point (ckq_slew_ns, ckq_load_pf) of the specification, strictly
inside the Liberty grid and on no grid index, and at the four corners of the grid (smallest and largest CK
transition x smallest and largest Q load; there the table value is the entry itself):
  - CK period = 2 x (the CK ramp's 0-100 % duration + ckq_settle_ps); MC = 0 for ckq_warmup_cycles + 4
    edges, then MC = 1 (its ramp centred half a period after the last MC = 0 edge) for 10 edges; Q on the
    point's load as a capacitor;
  - every Q transition after the warm-up (read as above) is measured from the CK rising edge
    before it (CK 50 % to Q 50 %), its transition 20 %-80 %; it is labelled with the MC level at that
    edge; one deck per point (the MC = 0 and MC = 1 transitions of both edges);
  - comparison: every measured Q rise against cell_rise, every Q fall against cell_fall of the Liberty's
    rising_edge arc CK -> Q of the cell, interpolated bilinearly on the grid cell that holds the point:
    |measured - Liberty| <= limit.arc_tolerance x Liberty, for each transition on its own (no average,
    no minimum: a table that holds the least of the MC states, half the delay, or the other edge's values
    fails where the difference exceeds the tolerance).

MC setup/hold (setuphold), at one corner, at the smallest transitions of the constraint tables (MC and CK,
their first index): MC is sampled at the CK edge at which Q falls (the edge from a state with Q1 = 0,
Q2 = 1: Q3 <= MC there, and Q3 = 1 adds the fifth input period); the other edges where MC matters do not
change the output's periods. So: a reference run with MC steady finds the edges at which Q falls (the
phase the cell starts in after the operating point); the cases then change MC around the first such edge e
after the warm-up and read which value was taken from the next Q rise (two edges after e: 0 taken; three:
1 taken):
  setup rise: MC 0 -> 1, its 50 % point (L_setup_rise +/- margin) before e's 50 % point (1 must be taken);
  setup fall: MC 1 -> 0, ... L_setup_fall +/- margin before e (0 must be taken);
  hold rise:  MC 0 -> 1 at L_hold_rise +/- margin after e (0, the old value, must be taken);
  hold fall:  MC 1 -> 0 at L_hold_fall +/- margin after e (1 must be taken).
The pass side (setup_margin_ps / hold_margin_ps on the safe side of the Liberty value) must take the
right value with Q clean and the output periods after it right; the fail side (the same margin on the
other side) must not (the other value taken, or the function broken). Every case must keep the
reference's phase up to e (else it was not placed where meant: fail).

Parallel: --jobs decks at a time (default 1); the results do not depend on it (the bisection of each search
is sequential; the searches, points and cases run side by side). Every ngspice run is counted for the
gate's budget (flow/simcount.py).
"""
import argparse
import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(HERE))
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.dont_write_bytecode = True   # no __pycache__ left in the work tree
import spec  # noqa: E402  (spec/evalflop.toml)
import simcount  # noqa: E402  (the gate's simulation count)

_B = spec.get("bench.divider_indep")
_ps = lambda k: spec.sec(_B[k], "ps")
CELL = _B["cell"]
PINS = ("CK", "MC", "Q", "VDD", "VSS")
MODULI = (4, 5)            # MC = 0, MC = 1 (the cell's function)
HIGH = 2                   # input periods Q is high in every output period
LOW = spec.get("threshold.low_pct") / 100
MID = spec.get("threshold.delay_pct") / 100
UPPER = spec.get("threshold.high_pct") / 100
SLEW_LO = spec.get("threshold.slew_lower_pct") / 100
SLEW_HI = spec.get("threshold.slew_upper_pct") / 100
ARC_TOL = spec.get("limit.arc_tolerance")
CHAR_TOL = spec.get("limit.char_tolerance")
KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")


class UserError(Exception):
    """Bad input: a missing or garbled file (named with its line), an unknown corner or cell."""


def corner(name):
    try:
        c = spec.corner(name)
    except spec.SpecError as e:
        raise UserError(str(e))
    return {"name": name, "model": c["model"], "vdd": float(c["vdd_v"]), "temp": float(c["temp_c"])}


def ramp(slew):
    """0-100 % duration of an ideal linear ramp whose 20-80 % time is `slew`."""
    return slew / (SLEW_HI - SLEW_LO)


# ------------------------------------------------------------------------------------------ netlist
def logical_lines(text):
    """SPICE lines with their continuations (+) joined: [(first line number, text)]."""
    out = []
    for n, raw in enumerate(text.splitlines(), 1):
        s = raw.rstrip()
        if s.lstrip().startswith("+") and out:
            out[-1] = (out[-1][0], out[-1][1] + " " + s.lstrip()[1:].strip())
        else:
            out.append((n, s))
    return out


def read_dut(path, cell):
    """(ports of .subckt cell, the netlist with pre_layout=0 on every kit MOSFET call). The ports must be
    the divider's (any order)."""
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise UserError(f"{path}: cannot read the extracted netlist of {cell} ({e.strerror})")
    ports, lines, mos, where = None, [], 0, 0
    for n, s in logical_lines(text):
        w = s.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == cell.lower():
            ports, where = [x for x in w[2:] if "=" not in x], n
        if w and w[0][:1] in "Xx" and any(x.lower() in MOS for x in w[1:]):
            w = [x for x in w if not x.lower().startswith("pre_layout=")] + ["pre_layout=0"]
            s = " ".join(w)
            mos += 1
        lines.append(s)
    if ports is None:
        raise UserError(f"{path}: no .subckt {cell}")
    if sorted(p.upper() for p in ports) != sorted(PINS):
        raise UserError(f"{path}:{where}: ports {' '.join(ports)} of {cell}; the divider's are {' '.join(PINS)}")
    if mos == 0:
        raise UserError(f"{path}: .subckt {cell} has no kit MOSFET call")
    return ports, "\n".join(lines) + "\n"


# --------------------------------------------------------------------------------------------- decks
def pwl(points):
    return "PWL(" + " ".join(f"{t:.9e} {v:.6g}" for t, v in points) + ")"


def clock_points(edges, period, slew, vdd):
    """CK: low from 0, rising ramp centred on each edge time (50 %), falling half a period later."""
    r = ramp(slew)
    pts = [(0.0, 0.0)]
    for e in edges:
        pts += [(e - r / 2, 0.0), (e + r / 2, vdd), (e + period / 2 - r / 2, vdd), (e + period / 2 + r / 2, 0.0)]
    return pts


def level_points(first, changes, slew, vdd):
    """A pin at level `first` (0/1) from 0, ramping to each new level centred on its change time (50 %)."""
    r = ramp(slew)
    pts = [(0.0, first * vdd)]
    cur = first
    for t, lv in changes:
        pts += [(t - r / 2, cur * vdd), (t + r / 2, lv * vdd)]
        cur = lv
    return pts


def deck_text(what, cell, ports, c, sources, loads, tstop, step):
    """One deck: DUT instances `loads` {suffix: (ck node, mc node, load F)}, sources {node: pwl points}."""
    s = [f"* evalflop independent divider bench ({what}): {cell}, {c['name']} ({c['model']}, {c['vdd']} V, "
         f"{c['temp']:g} C), extracted netlist pre_layout=0; ideal sources on the pins",
         "* written by sim/divider/bench.py",
         f".lib cornerMOSlv.lib {c['model']}", ".include dut.spice", f".temp {c['temp']:g}",
         f"Vvdd vdd 0 {c['vdd']}", "Vvss vss 0 0"]
    for node, pts in sources.items():
        s.append(f"V{node} {node} 0 {pwl(pts)}")
    saves = []
    for sfx, (ck, mc, cl) in loads.items():
        conn = {"CK": ck, "MC": mc, "Q": f"q{sfx}", "VDD": "vdd", "VSS": "vss"}
        s.append(f"Xdut{sfx} {' '.join(conn[p.upper()] for p in ports)} {cell}")
        s.append(f"Cq{sfx} q{sfx} 0 {cl:.6e}")
        saves.append(f"v(q{sfx})")
    vecs = " ".join([f"v({n})" for n in sources] + saves)
    s += [".control", "set wr_singlescale", "set wr_vecnames", f"tran {step:.6e} {tstop:.9e} 0 {step:.6e}",
          f"wrdata wave.txt {vecs}", simcount.ACCEPT_CMD.strip(), ".endc", ".end"]
    return "\n".join(s) + "\n"


def spiceinit():
    p = os.path.join(KIT, "libs.tech/ngspice/.spiceinit")
    try:
        with open(p) as f:
            return f.read() + "\n* decks run in parallel, one thread each\nset num_threads=1\n" + simcount.SPICEINIT_ACCT
    except OSError as e:
        raise UserError(f"{p}: kit file missing ({e.strerror})")


def run_deck(rundir, deck, dut, init):
    """Writes deck.cir, dut.spice and .spiceinit in rundir, runs ngspice there, returns the waveforms
    {vector: [values]} with "time"; an ngspice failure raises RuntimeError (the log named). No limit in
    seconds: each transient is bounded by its stop time and step."""
    if os.path.isdir(rundir):
        shutil.rmtree(rundir)
    os.makedirs(rundir)
    for n, t in (("deck.cir", deck), ("dut.spice", dut), (".spiceinit", init)):
        with open(os.path.join(rundir, n), "w") as f:
            f.write(t)
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.path.dirname(KIT), OMP_NUM_THREADS="1")
    r = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=rundir, capture_output=True, text=True, env=env,
                       stdin=subprocess.DEVNULL)
    log = os.path.join(rundir, "deck.log")
    with open(log, "w") as f:
        f.write(r.stdout + r.stderr)
    simcount.record(os.path.join(rundir, "deck.cir"), r.stdout + r.stderr)
    wave = os.path.join(rundir, "wave.txt")
    if r.returncode != 0 or "Accepted timepoints" not in r.stdout + r.stderr or not os.path.isfile(wave):
        raise RuntimeError(f"ngspice failed (exit {r.returncode}) in {rundir}; see {log}")
    w = read_wave(wave)
    os.remove(wave)   # no raw waveforms kept (they are large); the deck and log stay
    return w


def read_wave(path):
    """wrdata with wr_singlescale and wr_vecnames: a header "time v(a) v(b) ..." and one row of numbers per
    time point. A garbled file is an error naming it and the line."""
    with open(path) as f:
        head = f.readline().split()
        if not head or head[0] != "time":
            raise RuntimeError(f"{path}:1: not a wrdata header (time ...)")
        cols = {h: [] for h in head}
        names = list(cols)
        for n, ln in enumerate(f, 2):
            x = ln.split()
            if not x:
                continue
            if len(x) != len(names):
                raise RuntimeError(f"{path}:{n}: {len(x)} columns, the header has {len(names)}")
            try:
                for h, v in zip(names, x):
                    cols[h].append(float(v))
            except ValueError:
                raise RuntimeError(f"{path}:{n}: not a number")
    if len(cols["time"]) < 2:
        raise RuntimeError(f"{path}: fewer than two time points")
    return cols


# ------------------------------------------------------------------------------------------ waveforms
def crossings(t, v, level):
    """[(time, +1 up / -1 down)] of every crossing of `level`, the time interpolated linearly between the
    last point on one side and the first on the other (points exactly on the level are passed over: a
    touch of the level and back is no crossing)."""
    out = []
    side = None
    for i in range(len(t)):
        if v[i] > level:
            s = 1
        elif v[i] < level:
            s = -1
        else:
            continue
        if side is not None and s != side:
            j = i - 1
            while v[j] == level:
                j -= 1
            a, b = (t[j], v[j]), (t[i], v[i])
            out.append((a[0] + (level - a[1]) * (b[0] - a[0]) / (b[1] - a[1]), s))
        side = s
    return out


def transitions(t, v, vdd, t_from, t_tail):
    """Q's transitions from t_from on, read as a Schmitt trigger reads them: Q is low once at or below 10 %
    of the supply, high once at or above 90 %, and a transition is the change between the two: its time is
    Q's 50 % crossing before it. Between two transitions (a droop or a bump that stays on its side of 50 %
    is no transition) Q must cross 50 % exactly once, in the transition's direction: a pulse that crosses
    50 % and turns back before the other level (a runt) is not a transition but a failure. Returns
    ([(50 % time, +1 rise / -1 fall)], "") or (None, why). Crossings of 50 % after the last transition are
    a failure unless they begin at or after t_tail (a transition cut by the end of the run)."""
    lo, mid, hi = LOW * vdd, MID * vdd, UPPER * vdd
    i = next((k for k in range(len(t)) if t[k] >= t_from), len(t))
    # the level Q is at first (a transition in progress at t_from is left out)
    while i < len(t) and lo < v[i] < hi:
        i += 1
    if i >= len(t):
        return None, f"Q reaches neither 10 % nor 90 % of the supply after {t_from * 1e9:.4f} ns"
    state, since = (1 if v[i] >= hi else -1), t[i]
    mids = [x for x in crossings(t, v, mid) if x[0] > since]
    out, k = [], i + 1
    while k < len(t):
        if (state < 0 and v[k] >= hi) or (state > 0 and v[k] <= lo):
            at = t[k]
            m = [x for x in mids if since < x[0] <= at]
            d = -state
            if len(m) != 1 or m[0][1] != d:
                what = "rise" if d > 0 else "fall"
                return None, (f"Q crosses 50 % {len(m)} times in its {what} ending at {at * 1e9:.4f} ns "
                              f"(a runt pulse or a glitch through 50 %)")
            out.append((m[0][0], d))
            state, since = d, at
        k += 1
    rest = [x for x in mids if x[0] > since]
    if rest and rest[0][0] < t_tail:
        return None, f"Q crosses 50 % at {rest[0][0] * 1e9:.4f} ns and does not reach the other level"
    return out, ""


def edge_times(t, v, vdd, level):
    """Times a source (CK) crosses `level` x the supply upward."""
    return [x for x, d in crossings(t, v, level * vdd) if d > 0]


def level_at(t, v, x):
    """v at time x (linear interpolation)."""
    lo, hi = 0, len(t) - 1
    if x <= t[0]:
        return v[0]
    if x >= t[-1]:
        return v[-1]
    while hi - lo > 1:
        m = (lo + hi) // 2
        if t[m] <= x:
            lo = m
        else:
            hi = m
    return v[lo] + (v[hi] - v[lo]) * (x - t[lo]) / (t[hi] - t[lo])


# ------------------------------------------------------------------------------------------- Liberty
class Group:
    """A Liberty group: name (args) { attributes; groups }."""

    def __init__(self, name, args, line):
        self.name, self.args, self.line = name, args, line
        self.attrs = {}      # simple and complex attributes: name -> (value(s), line)
        self.groups = []

    def sub(self, name, arg=None):
        return [g for g in self.groups if g.name == name and (arg is None or (g.args and g.args[0] == arg))]


_TOK = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def tokens(text, path):
    """[(token, line)]: strings keep their quotes; comments, blanks and line continuations dropped."""
    out, line, pos = [], 1, 0
    while pos < len(text):
        m = _TOK.match(text, pos)
        if not m:
            raise UserError(f"{path}:{line}: cannot read {text[pos:pos + 20]!r}")
        tok = m.group(0)
        if not (tok[0].isspace() or tok.startswith("/*") or tok.startswith("//") or tok == "\\\n"):
            out.append((tok, line))
        line += tok.count("\n")
        pos = m.end()
    return out


def unquote(x):
    return x[1:-1] if len(x) >= 2 and x[0] == x[-1] == '"' else x


def parse_liberty(path):
    """The library group of a Liberty file; a syntax error names the file and line."""
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise UserError(f"{path}: cannot read the Liberty file ({e.strerror})")
    toks = tokens(text, path)
    k = 0

    def want(t):
        nonlocal k
        if k >= len(toks):
            raise UserError(f"{path}: ends where '{t}' is expected (unclosed group)")
        if toks[k][0] != t:
            raise UserError(f"{path}:{toks[k][1]}: '{toks[k][0]}' where '{t}' is expected")
        k += 1

    def args():
        nonlocal k
        want("(")
        v = []
        while k < len(toks) and toks[k][0] != ")":
            if toks[k][0] != ",":
                v.append(unquote(toks[k][0]))
            k += 1
        want(")")
        return v

    def body(g):
        nonlocal k
        while True:
            if k >= len(toks):
                raise UserError(f"{path}: group {g.name} of line {g.line} is not closed")
            t, ln = toks[k]
            if t == "}":
                k += 1
                return
            if t in "(){}:;,":
                raise UserError(f"{path}:{ln}: '{t}' where an attribute or group name is expected")
            k += 1
            if k < len(toks) and toks[k][0] == ":":
                k += 1
                if k >= len(toks) or toks[k][0] in "(){};,:":
                    raise UserError(f"{path}:{ln}: attribute {t} has no value")
                g.attrs[t] = (unquote(toks[k][0]), ln)
                k += 1
                want(";")
            elif k < len(toks) and toks[k][0] == "(":
                a = args()
                if k < len(toks) and toks[k][0] == "{":
                    k += 1
                    sub = Group(t, a, ln)
                    body(sub)
                    g.groups.append(sub)
                else:
                    g.attrs[t] = (a, ln)
                    want(";")
            else:
                raise UserError(f"{path}:{ln}: {t} is neither an attribute (name : value ;) nor a group (name (...) {{ }})")

    if not toks or toks[0][0] != "library":
        raise UserError(f"{path}:{toks[0][1] if toks else 1}: not a Liberty library (no library group)")
    k = 1
    lib = Group("library", args(), toks[0][1])
    want("{")
    body(lib)
    if k != len(toks):
        raise UserError(f"{path}:{toks[k][1]}: text after the library group")
    lib.path = path
    return lib


def lib_number(lib, text, line, what):
    try:
        return float(text)
    except ValueError:
        raise UserError(f"{lib.path}:{line}: {what} {text!r} is not a number")


def lib_units(lib):
    """(seconds per time unit, farads per capacitance unit) of the library."""
    tu = lib.attrs.get("time_unit")
    cu = lib.attrs.get("capacitive_load_unit")
    if not tu or not cu:
        raise UserError(f"{lib.path}: the library states no time_unit or capacitive_load_unit")
    m = re.fullmatch(r"(\d+(?:\.\d*)?)(ps|ns|us)", tu[0])
    if not m:
        raise UserError(f"{lib.path}:{tu[1]}: time_unit {tu[0]!r} not read (1ps, 1ns, ...)")
    t = float(m.group(1)) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[m.group(2)]
    if not (isinstance(cu[0], list) and len(cu[0]) == 2 and cu[0][1].lower() in ("ff", "pf")):
        raise UserError(f"{lib.path}:{cu[1]}: capacitive_load_unit {cu[0]!r} not read ((1,pf), (1,ff))")
    return t, lib_number(lib, cu[0][0], cu[1], "capacitive_load_unit") * {"ff": 1e-15, "pf": 1e-12}[cu[0][1].lower()]


def lib_corner_check(lib, c):
    """The library's nominal supply and temperature must be the corner's (a file of another corner is an error)."""
    for key, want in (("nom_voltage", c["vdd"]), ("nom_temperature", c["temp"])):
        at = lib.attrs.get(key)
        if not at:
            raise UserError(f"{lib.path}: no {key} (the corner of the file)")
        got = lib_number(lib, at[0], at[1], key)
        if abs(got - want) > 1e-9 * max(1.0, abs(want)):
            raise UserError(f"{lib.path}:{at[1]}: {key} {got:g}, the corner {c['name']} has {want:g}: the Liberty of "
                            f"another corner")


def lib_cell(lib, cell):
    g = lib.sub("cell", cell)
    if len(g) != 1:
        raise UserError(f"{lib.path}: {len(g)} cell groups {cell}, want one")
    return g[0]


def index(lib, g, key, tmpl):
    at = g.attrs.get(key) or (tmpl.attrs.get(key) if tmpl else None)
    if not at:
        raise UserError(f"{lib.path}:{g.line}: table {g.name} has no {key} (nor its template)")
    vals = [lib_number(lib, x, at[1], key) for x in ",".join(at[0]).split(",") if x.strip()]
    if len(vals) < 2 or any(b <= a for a, b in zip(vals, vals[1:])):
        raise UserError(f"{lib.path}:{at[1]}: {key} {vals}: not at least two increasing numbers")
    return vals


def table(lib, cell, pin, related, ttype, name, variables):
    """(index_1, index_2, values[i][j]) of table `name` of the one timing group of `pin` of `cell` with this
    related pin and timing_type; its template must name `variables` (variable_1, variable_2)."""
    c = lib_cell(lib, cell)
    ps = c.sub("pin", pin)
    if len(ps) != 1:
        raise UserError(f"{lib.path}:{c.line}: cell {cell}: {len(ps)} pin groups {pin}, want one")
    ts = [t for t in ps[0].sub("timing") if unquote(t.attrs.get("related_pin", ("",))[0]) == related
          and t.attrs.get("timing_type", ("",))[0] == ttype]
    if len(ts) != 1:
        raise UserError(f"{lib.path}:{ps[0].line}: cell {cell} pin {pin}: {len(ts)} timing groups related to {related} "
                        f"of type {ttype}, want one")
    tb = ts[0].sub(name)
    if len(tb) != 1:
        raise UserError(f"{lib.path}:{ts[0].line}: cell {cell} pin {pin} {ttype}: {len(tb)} {name} tables, want one")
    tb = tb[0]
    tmpl = None
    if tb.args and tb.args[0] != "scalar":
        tl = lib.sub("lu_table_template", tb.args[0])
        if len(tl) != 1:
            raise UserError(f"{lib.path}:{tb.line}: {name} uses the template {tb.args[0]}, which the library does not hold")
        tmpl = tl[0]
    got = tuple((tmpl.attrs.get(v, ("",))[0] if tmpl else "") for v in ("variable_1", "variable_2"))
    if got != variables:
        raise UserError(f"{lib.path}:{tb.line}: {name} of {cell} {pin} {ttype}: template variables {got}, this bench "
                        f"reads {variables}")
    i1, i2 = index(lib, tb, "index_1", tmpl), index(lib, tb, "index_2", tmpl)
    at = tb.attrs.get("values")
    if not at:
        raise UserError(f"{lib.path}:{tb.line}: {name} has no values")
    rows = [[lib_number(lib, x, at[1], "value") for x in r.split(",") if x.strip()] for r in at[0]]
    if len(rows) != len(i1) or any(len(r) != len(i2) for r in rows):
        raise UserError(f"{lib.path}:{at[1]}: {name} values {len(rows)} x {[len(r) for r in rows]}, its indices "
                        f"{len(i1)} x {len(i2)}")
    return i1, i2, rows


def bilinear(i1, i2, v, x1, x2):
    """The table at (x1, x2), bilinear on the grid cell that holds it; outside the grid is an error."""
    def cell(ix, x):
        if not ix[0] <= x <= ix[-1]:
            raise UserError(f"{x:g} outside the table's index {ix[0]:g} .. {ix[-1]:g}")
        k = max(i for i in range(len(ix) - 1) if ix[i] <= x)
        return k, (x - ix[k]) / (ix[k + 1] - ix[k])
    a, u = cell(i1, x1)
    b, w = cell(i2, x2)
    return ((1 - u) * (1 - w) * v[a][b] + u * (1 - w) * v[a + 1][b] + (1 - u) * w * v[a][b + 1]
            + u * w * v[a + 1][b + 1])


DELAY_VARS = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARS = ("constrained_pin_transition", "related_pin_transition")


# ------------------------------------------------------------------------------------------- runner
class Runner:
    """Runs decks on --jobs workers; keeps the ngspice run count."""

    def __init__(self, jobs, pex, cell):
        self.jobs = max(1, jobs)
        self.cell = cell
        self.ports, self.dut = read_dut(os.path.join(pex, f"{cell}.spice"), cell)
        self.init = spiceinit()
        self.runs = 0

    def run_all(self, work):
        """work: [(rundir, deck)] -> [waveforms] in the same order (the first failure raised)."""
        self.runs += len(work)
        with concurrent.futures.ThreadPoolExecutor(max_workers=self.jobs) as pool:
            futs = [pool.submit(run_deck, d, deck, self.dut, self.init) for d, deck in work]
            return [f.result() for f in futs]


def write_tsv(path, header, rows):
    """header + rows, written under a temporary name and renamed."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    tmp = path + ".tmp"
    with open(tmp, "w") as f:
        f.write("\t".join(header) + "\n")
        for r in rows:
            f.write("\t".join(str(x) for x in r) + "\n")
    os.replace(tmp, path)


def read_tsv(path, header, what):
    """The rows of a TSV file with this header, as dicts; a missing file, another header or a row with
    another number of fields is an error naming the file and line."""
    try:
        with open(path) as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise UserError(f"{path}: cannot read the {what} ({e.strerror})")
    if not lines or lines[0].split("\t") != list(header):
        raise UserError(f"{path}:1: header is not \"{' '.join(header)}\" (the {what})")
    rows = []
    for n, ln in enumerate(lines[1:], 2):
        if not ln.strip():
            continue
        f = ln.split("\t")
        if len(f) != len(header):
            raise UserError(f"{path}:{n}: {len(f)} fields, want {len(header)} ({' '.join(header)})")
        d = dict(zip(header, f))
        d["_line"] = n
        rows.append(d)
    return rows


def number(path, row, key, finite=True):
    """A number of a TSV row; garbled (or not finite when it must be): an error naming file and line."""
    try:
        x = float(row[key])
    except ValueError:
        raise UserError(f"{path}:{row['_line']}: {key} {row[key]!r} is not a number")
    if finite and not math.isfinite(x):
        raise UserError(f"{path}:{row['_line']}: {key} {row[key]!r} is not a finite number")
    return x


# ------------------------------------------------------------------------------- highest frequency
FMAX_HEADER = ("cell", "corner", "modulus", "lo_hz", "hi_hz", "runs", "note")


def fmax_plan(f):
    """(edge times, window start, window end, stop time) of a frequency deck."""
    T = 1.0 / f
    w, n = _B["fmax_warmup_cycles"], _B["fmax_cycles"]
    edges = [T * (k + 1) for k in range(w + n + 4)]
    return edges, edges[w], edges[w] + n * T, edges[-1] + T / 2


def fmax_deck(r, c, f, modulus):
    edges, _, _, tstop = fmax_plan(f)
    T = 1.0 / f
    mc = MODULI.index(modulus)
    src = {"ck": clock_points(edges, T, _ps("fmax_ck_slew_ps"), c["vdd"]), "mc": [(0.0, mc * c["vdd"])]}
    return deck_text(f"highest input frequency, divide by {modulus}, {f * 1e-9:.6f} GHz", r.cell, r.ports, c, src,
                     {"": ("ck", "mc", spec.sec(_B["fmax_q_load_ff"], "ff"))}, tstop, _ps("fmax_max_step_ps"))


def count_pass(tr, why, f, modulus, t_a, t_b):
    """The count at one frequency from Q's clean transitions (transitions()): (pass, why not)."""
    n = _B["fmax_cycles"]
    if tr is None:
        return False, why
    T = 1.0 / f
    if n % modulus:
        raise UserError(f"{spec.REL}: bench.divider_indep.fmax_cycles = {n} is not a multiple of {modulus}")
    rises = [x for x in tr if x[1] > 0 and t_a <= x[0] < t_b]
    if len(rises) != n // modulus:
        return False, f"{len(rises)} rises of Q in {n} input periods, want {n // modulus}"
    for a, b in zip(rises, rises[1:]):
        p = (b[0] - a[0]) / T
        if abs(p - modulus) >= 0.5:
            return False, f"an output period of {p:.2f} input periods from {a[0] * 1e9:.4f} ns"
    for a in rises:
        fall = next((x for x in tr if x[1] < 0 and x[0] > a[0]), None)
        if fall is None:
            return False, f"Q does not fall after its rise at {a[0] * 1e9:.4f} ns"
        h = (fall[0] - a[0]) / T
        if abs(h - HIGH) >= 0.5:
            return False, f"Q high {h:.2f} input periods from {a[0] * 1e9:.4f} ns"
    return True, f"{len(rises)} output periods of {modulus}"


def fmax_judge(w, c, f, modulus):
    edges, t_a, t_b, tstop = fmax_plan(f)
    T = 1.0 / f
    q = w["v(q)"]
    # the transitions from the edge before the window on (one cut by the stop time in the last period left out)
    tr, why = transitions(w["time"], q, c["vdd"], edges[_B["fmax_warmup_cycles"] - 1], tstop - T)
    return count_pass(tr, why, f, modulus, t_a, t_b)


def fmax(a):
    corners = [corner(k) for k in a.corners.split(",")]
    r = Runner(a.jobs, a.pex, a.cell)
    lo0, hi0 = _B["fmax_lo_ghz"] * 1e9, _B["fmax_hi_ghz"] * 1e9
    res = 1 + _B["fmax_resolution_pct"] / 100
    if not (0 < lo0 < hi0):
        raise UserError(f"{spec.REL}: bench.divider_indep fmax_lo_ghz < fmax_hi_ghz, both positive")
    rounds = math.ceil(math.log2(math.log(hi0 / lo0) / math.log(res)))
    searches = [{"c": c, "m": m, "lo": None, "hi": None, "runs": 0, "note": "", "log": []}
                for c in corners for m in MODULI]

    def deck(s, f, tag):
        d = os.path.join(a.out, f"{s['c']['name']}-div{s['m']}", tag)
        return d, fmax_deck(r, s["c"], f, s["m"])

    # round 0: both ends of every search
    work, who = [], []
    for s in searches:
        for f, tag in ((lo0, "lo"), (hi0, "hi")):
            work.append(deck(s, f, tag))
            who.append((s, f))
    for (s, f), w in zip(who, r.run_all(work)):
        ok, why = fmax_judge(w, s["c"], f, s["m"])
        s["runs"] += 1
        s["log"].append((f, ok, why))
        if f == lo0 and ok:
            s["lo"] = f
        if f == hi0 and not ok:
            s["hi"] = f
    for s in searches:
        if s["lo"] is None:
            s["note"] = f"the low end {lo0 * 1e-9:g} GHz fails ({s['log'][0][2]})"
        elif s["hi"] is None:
            s["note"] = f"the high end {hi0 * 1e-9:g} GHz passes"
    for k in range(1, rounds + 1):
        act = [s for s in searches if not s["note"] and s["hi"] / s["lo"] > res]
        if not act:
            break
        work, who = [], []
        for s in act:
            f = math.sqrt(s["lo"] * s["hi"])
            work.append(deck(s, f, f"r{k}"))
            who.append((s, f))
        for (s, f), w in zip(who, r.run_all(work)):
            ok, why = fmax_judge(w, s["c"], f, s["m"])
            s["runs"] += 1
            s["log"].append((f, ok, why))
            if ok:
                s["lo"] = f
            else:
                s["hi"] = f
    rows = []
    for s in searches:
        lo = s["lo"] if not s["note"] else float("nan")
        hi = s["hi"] if not s["note"] else float("nan")
        rows.append((a.cell, s["c"]["name"], s["m"], f"{lo:.6e}", f"{hi:.6e}", s["runs"], s["note"] or "-"))
        for f, ok, why in s["log"]:
            print(f"fmax {a.cell} {s['c']['name']} div{s['m']} {f * 1e-9:.5f} GHz: {'pass' if ok else 'fail'} ({why})")
        print(f"fmax {a.cell} {s['c']['name']} div{s['m']}: [{lo * 1e-9:.5f}, {hi * 1e-9:.5f}) GHz in {s['runs']} runs"
              + (f" ({s['note']})" if s["note"] else ""), flush=True)
    write_tsv(os.path.join(a.out, "fmax.tsv"), FMAX_HEADER, rows)
    print(f"fmax: {r.runs} ngspice runs; {os.path.join(a.out, 'fmax.tsv')}")
    return 0


# ----------------------------------------------------------------------------------------- CK -> Q
CKQ_HEADER = ("cell", "corner", "point", "slew_ns", "load_pf", "mc", "edge", "ck_edge_ns", "delay_ns", "transition_ns")


def ckq_points(lib, cell):
    """[(name, CK slew s, Q load F)]: the specification's point between the grid points, then the grid's four
    corners (smallest/largest slew x smallest/largest load), from the cell's cell_rise table."""
    tu, cu = lib_units(lib)
    i1, i2, _ = table(lib, cell, "Q", "CK", "rising_edge", "cell_rise", DELAY_VARS)
    x1, x2 = _B["ckq_slew_ns"] * 1e-9 / tu, _B["ckq_load_pf"] * 1e-12 / cu
    for x, ix, what in ((x1, i1, "ckq_slew_ns"), (x2, i2, "ckq_load_pf")):
        if not ix[0] < x < ix[-1] or any(abs(x - g) <= 1e-9 * g for g in ix):
            raise UserError(f"{spec.REL}: bench.divider_indep.{what} is not strictly inside the Liberty grid "
                            f"{ix} of {cell} ({lib.path}) or lies on one of its indices")
    pts = [("inside", x1 * tu, x2 * cu)]
    for a, b in ((0, 0), (0, -1), (-1, 0), (-1, -1)):
        pts.append((f"{'min' if a == 0 else 'max'}slew-{'min' if b == 0 else 'max'}load", i1[a] * tu, i2[b] * cu))
    return pts


def ckq_plan(slew):
    """(period, edge times, the last MC = 0 edge's index) of a CK -> Q deck."""
    period = 2 * (ramp(slew) + _ps("ckq_settle_ps"))
    w = _B["ckq_warmup_cycles"]
    edges = [period / 2 + k * period for k in range(w + 4 + 10)]
    return period, edges, w + 3


def ckq_deck(r, c, slew, load):
    period, edges, k0 = ckq_plan(slew)
    src = {"ck": clock_points(edges, period, slew, c["vdd"]),
           "mc": level_points(0, [(edges[k0] + period / 2, 1)], slew, c["vdd"])}
    return deck_text(f"CK -> Q at CK transition {slew * 1e12:.2f} ps, Q load {load * 1e15:.3f} fF", r.cell, r.ports, c,
                     src, {"": ("ck", "mc", load)}, edges[-1] + period / 2, _ps("ckq_max_step_ps"))


def ckq_measure(w, c, slew):
    """[(mc, edge, CK 50 % time, delay, 20-80 % transition)] of every Q transition caused by an edge after the
    warm-up; a transition not clean, not within half a period of an edge, or both edges not measured in
    each MC level: RuntimeError with why."""
    period, edges, _ = ckq_plan(slew)
    t, q, vdd = w["time"], w["v(q)"], c["vdd"]
    warm = _B["ckq_warmup_cycles"]
    tr, why = transitions(t, q, vdd, edges[warm] - period / 2, edges[-1] + period / 2)
    if tr is None:
        raise RuntimeError(why)
    cks = edge_times(t, w["v(ck)"], vdd, MID)
    lo = [(x, d) for x, d in crossings(t, q, SLEW_LO * vdd)]
    hi = [(x, d) for x, d in crossings(t, q, SLEW_HI * vdd)]
    out = []
    for t50, d in tr:
        e = max((x for x in cks if x < t50), default=None)
        if e is None or e < edges[warm] - period / 4:
            continue
        if t50 - e >= period / 2:
            raise RuntimeError(f"Q {'rises' if d > 0 else 'falls'} at {t50 * 1e9:.4f} ns, half a period or more after "
                               f"the CK edge at {e * 1e9:.4f} ns")
        # the transition: the last crossing of the first level before the 50 % point, the first of the other after
        first, second = (lo, hi) if d > 0 else (hi, lo)
        a = max(x for x, dd in first if dd == d and x <= t50)
        b = min(x for x, dd in second if dd == d and x >= t50)
        mc = 1 if level_at(t, w["v(mc)"], e) > MID * vdd else 0
        out.append((mc, "rise" if d > 0 else "fall", e, t50 - e, b - a))
    for mc in (0, 1):
        for edge in ("rise", "fall"):
            if not any(x[0] == mc and x[1] == edge for x in out):
                raise RuntimeError(f"no Q {edge} measured with MC = {mc}")
    return out


def ckq(a):
    c = corner(a.corner)
    lib = parse_liberty(a.lib)
    lib_corner_check(lib, c)
    pts = ckq_points(lib, a.cell)
    r = Runner(a.jobs, a.pex, a.cell)
    work = [(os.path.join(a.out, name), ckq_deck(r, c, slew, load)) for name, slew, load in pts]
    rows = []
    for (name, slew, load), w in zip(pts, r.run_all(work)):
        try:
            m = ckq_measure(w, c, slew)
        except RuntimeError as e:
            raise RuntimeError(f"{c['name']} {name}: {e}")
        for mc, edge, e, dl, tr in m:
            rows.append((a.cell, c["name"], name, f"{slew * 1e9:.6g}", f"{load * 1e12:.6g}", mc, edge, f"{e * 1e9:.6f}",
                         f"{dl * 1e9:.6f}", f"{tr * 1e9:.6f}"))
    write_tsv(os.path.join(a.out, "ckq.tsv"), CKQ_HEADER, rows)
    print(f"ckq {a.cell} {c['name']}: {len(rows)} Q transitions at {len(pts)} points in {r.runs} ngspice runs; "
          f"{os.path.join(a.out, 'ckq.tsv')}")
    return 0


def compare_ckq(a):
    """Every measured transition against the Liberty's cell_rise / cell_fall at its point."""
    meas = read_tsv(a.measured, CKQ_HEADER, "CK -> Q delays of this bench")
    lib = parse_liberty(a.lib)
    tu, cu = lib_units(lib)
    rows = [r for r in meas if r["cell"] == a.cell]
    if not rows:
        raise UserError(f"{a.measured}: no row of {a.cell}")
    tabs = {e: table(lib, a.cell, "Q", "CK", "rising_edge", f"cell_{e}", DELAY_VARS) for e in ("rise", "fall")}
    lines, ok_all = [], True
    for k in dict.fromkeys(r["corner"] for r in rows):
        lib_corner_check(lib, corner(k))
        ok, worst, bad = True, None, []
        for r in (x for x in rows if x["corner"] == k):
            if r["edge"] not in tabs or r["mc"] not in ("0", "1"):
                raise UserError(f"{a.measured}:{r['_line']}: edge {r['edge']!r} / mc {r['mc']!r}: rise or fall, 0 or 1")
            slew, load, got = (number(a.measured, r, x) for x in ("slew_ns", "load_pf", "delay_ns"))
            try:
                want = bilinear(*tabs[r["edge"]], slew * 1e-9 / tu, load * 1e-12 / cu) * tu * 1e9
            except UserError as e:
                raise UserError(f"{a.measured}:{r['_line']}: {e} ({lib.path}, cell_{r['edge']} of {a.cell})")
            rel = (got - want) / want
            good = abs(got - want) <= ARC_TOL * abs(want)
            ok &= good
            txt = (f"{r['point']} MC={r['mc']} Q {r['edge']} {got * 1e3:.2f} ps, Liberty {want * 1e3:.2f} ps "
                   f"({100 * rel:+.2f} %)")
            if not good:
                bad.append(txt)
            if worst is None or abs(rel) > abs(worst[0]):
                worst = (rel, txt)
        ok_all &= ok
        n = sum(1 for x in rows if x["corner"] == k)
        shown = "; ".join(bad[:6]) + (f"; and {len(bad) - 6} more" if len(bad) > 6 else "")
        lines.append(f"{a.cell}-ckq-{k} {'pass' if ok else 'fail'}: {n} transitions against {lib.path} within "
                     f"{100 * ARC_TOL:g} %: " + (f"{len(bad)} outside: {shown}" if bad else f"farthest {worst[1]}"))
    print("\n".join(lines))
    return 0 if ok_all else 1


# ----------------------------------------------------------------------------------------- setup/hold
SH_HEADER = ("cell", "corner", "check", "edge", "side", "mc_slew_ns", "ck_slew_ns", "liberty_ns", "target_ns",
             "placed_ns", "taken", "expect", "ok", "note")
# (check, edge of MC, MC before the change, the value the edge must take)
SH_CASES = (("setup", "rise", 0, 1), ("setup", "fall", 1, 0), ("hold", "rise", 0, 0), ("hold", "fall", 1, 1))


def sh_liberty(lib, cell):
    """{(check, edge): L (s)} at the smallest transitions, and (MC slew, CK slew) there (s)."""
    tu, _ = lib_units(lib)
    out, slews = {}, set()
    for check, edge, _, _ in SH_CASES:
        i1, i2, v = table(lib, cell, "MC", "CK", f"{check}_rising", f"{edge}_constraint", CONSTRAINT_VARS)
        out[(check, edge)] = v[0][0] * tu
        slews.add((i1[0] * tu, i2[0] * tu))
    if len(slews) != 1:
        raise UserError(f"{lib.path}: the MC constraint tables of {cell} start at different transitions {sorted(slews)}")
    return out, slews.pop()


def sh_plan(mc_slew, ck_slew):
    """(period, edge times) of a setup/hold deck."""
    period = 2 * (ramp(max(mc_slew, ck_slew)) + _ps("ckq_settle_ps"))
    # the decisive edge within 5 edges after the warm-up, the next Q rise 3 edges after it at most, one
    # output period of 5 after that, and the fall 2 edges after its rise
    return period, [period / 2 + k * period for k in range(_B["sh_warmup_cycles"] + 15)]


def q_edges(w, c, edges, period, sfx):
    """[(edge index, +1/-1)] of Q's transitions by the CK edge that causes each; why not clean as text."""
    t, vdd = w["time"], c["vdd"]
    tr, why = transitions(t, w[f"v(q{sfx})"], vdd, edges[_B["sh_warmup_cycles"]] - period / 2, edges[-1] + period / 2)
    if tr is None:
        return None, why
    out = []
    for t50, d in tr:
        k = max((i for i, e in enumerate(edges) if e < t50), default=None)
        if k is None or t50 - edges[k] >= period / 2:
            return None, f"Q {'rises' if d > 0 else 'falls'} at {t50 * 1e9:.4f} ns, not within half a period of a CK edge"
        out.append((k, d))
    return out, ""


def sh_outcome(qe, ref, e, expect, after_mc):
    """The value edge e took, and whether the function around it is right: Q's transitions up to e as the
    reference's, Q falling at e, then rising at e + 2 (0 taken) or e + 3 (1 taken), then the output
    period after it 4 (MC = 0 after) or 5 (MC = 1) edges, Q high 2 of them. -> (taken or None, ok, note)."""
    if qe is None:
        return None, False, "not clean"
    before = [x for x in qe if x[0] <= e]
    if before != [x for x in ref if x[0] <= e] or (e, -1) not in before:
        return None, False, "the phase up to the decisive edge is not the reference's (not placed)"
    later = [x for x in qe if x[0] > e]
    if not later or later[0][1] != 1 or later[0][0] - e not in (2, 3):
        return None, False, f"Q's next transition after edge {e}: {later[:1]} (neither a rise 2 nor 3 edges later)"
    taken = later[0][0] - e - 2
    m = MODULI[after_mc]
    rises = [k for k, d in later if d > 0]
    falls = [k for k, d in later if d < 0]
    for r0, r1 in zip(rises, rises[1:]):
        if r1 - r0 != m:
            return taken, False, f"an output period of {r1 - r0} edges after the change (MC = {after_mc}: {m})"
    for r0 in rises:
        f = next((k for k in falls if k > r0), None)
        if f is not None and f - r0 != HIGH:
            return taken, False, f"Q high {f - r0} edges from edge {r0}"
    if len(rises) < 2:
        return taken, False, f"{len(rises)} rises after the change, want 2"
    return taken, taken == expect, ""


def setuphold(a):
    c = corner(a.corner)
    lib = parse_liberty(a.lib)
    lib_corner_check(lib, c)
    L, (mc_slew, ck_slew) = sh_liberty(lib, a.cell)
    period, edges = sh_plan(mc_slew, ck_slew)
    margin = {"setup": _ps("setup_margin_ps"), "hold": _ps("hold_margin_ps")}
    r = Runner(a.jobs, a.pex, a.cell)
    vdd = c["vdd"]
    ck = clock_points(edges, period, ck_slew, vdd)
    stop = edges[-1] + period / 2
    # round 1: the references, MC steady at 0 and at 1 (two instances)
    deck = deck_text("setup/hold references, MC steady", r.cell, r.ports, c,
                     {"ck": ck, "mc0": [(0.0, 0.0)], "mc1": [(0.0, vdd)]},
                     {"r0": ("ck", "mc0", spec.sec(_B["sh_q_load_ff"], "ff")),
                      "r1": ("ck", "mc1", spec.sec(_B["sh_q_load_ff"], "ff"))}, stop, _ps("ckq_max_step_ps"))
    w = r.run_all([(os.path.join(a.out, "ref"), deck)])[0]
    ref, dec = {}, {}
    for base in (0, 1):
        qe, why = q_edges(w, c, edges, period, f"r{base}")
        if qe is None:
            raise RuntimeError(f"the reference with MC = {base}: {why}")
        ref[base] = qe
        dec[base] = next((k for k, d in qe if d < 0 and k >= _B["sh_warmup_cycles"]), None)
        if dec[base] is None or dec[base] + 3 + MODULI[1] + HIGH >= len(edges):
            raise RuntimeError(f"the reference with MC = {base}: no Q fall early enough after the warm-up")
    # round 2: every case, both sides, one instance each
    src, inst, cases = {"ck": ck}, {}, []
    for check, edge, base, expect in SH_CASES:
        e = edges[dec[base]]
        for side, sgn in (("pass", 1), ("fail", -1)):
            off = L[(check, edge)] + sgn * margin[check]
            t50 = e - off if check == "setup" else e + off
            if abs(t50 - e) + ramp(mc_slew) / 2 >= period / 2 - ramp(ck_slew) / 2:
                raise UserError(f"{lib.path}: {check} {edge} {L[(check, edge)] * 1e12:.1f} ps +/- margin: MC would change "
                                f"beyond half a period of the edge")
            sfx = f"{check[0]}{edge[0]}{side[0]}"
            src[f"mc{sfx}"] = level_points(base, [(t50, 1 - base)], mc_slew, vdd)
            inst[sfx] = ("ck", f"mc{sfx}", spec.sec(_B["sh_q_load_ff"], "ff"))
            cases.append((sfx, check, edge, side, base, expect, off))
    deck = deck_text("MC setup/hold cases", r.cell, r.ports, c, src, inst, stop, _ps("ckq_max_step_ps"))
    w = r.run_all([(os.path.join(a.out, "cases"), deck)])[0]
    cks = edge_times(w["time"], w["v(ck)"], vdd, MID)
    rows = []
    for sfx, check, edge, side, base, expect, off in cases:
        e = dec[base]
        qe, why = q_edges(w, c, edges, period, sfx)
        taken, good, note = sh_outcome(qe, ref[base], e, expect, 1 - base)
        # placed: MC's 50 % crossing against CK's at the decisive edge, in the check's sense
        mcx = [x for x, d in crossings(w["time"], w[f"v(mc{sfx})"], MID * vdd)]
        ce = min(cks, key=lambda x: abs(x - edges[e]))
        placed = (ce - mcx[0]) if check == "setup" else (mcx[0] - ce)
        rows.append((a.cell, c["name"], check, edge, side, f"{mc_slew * 1e9:.6g}", f"{ck_slew * 1e9:.6g}",
                     f"{L[(check, edge)] * 1e9:.6f}", f"{off * 1e9:.6f}", f"{placed * 1e9:.6f}",
                     "-" if taken is None else taken, expect, int(good), note or why or "-"))
    write_tsv(os.path.join(a.out, "setuphold.tsv"), SH_HEADER, rows)
    print(f"setuphold {a.cell} {c['name']}: {len(cases)} cases in {r.runs} ngspice runs; {os.path.join(a.out, 'setuphold.tsv')}")
    return 0


def compare_setuphold(a):
    """Each check's pass side must take the right value (ok 1), its fail side must not (ok 0), both placed
    within a picosecond of the Liberty value -/+ the margin of the specification (the Liberty read again)."""
    meas = read_tsv(a.measured, SH_HEADER, "MC setup/hold cases of this bench")
    lib = parse_liberty(a.lib)
    L, _ = sh_liberty(lib, a.cell)
    margin = {"setup": _ps("setup_margin_ps"), "hold": _ps("hold_margin_ps")}
    rows = [r for r in meas if r["cell"] == a.cell]
    if not rows:
        raise UserError(f"{a.measured}: no row of {a.cell}")
    lines, ok_all = [], True
    for k in dict.fromkeys(r["corner"] for r in rows):
        lib_corner_check(lib, corner(k))
        ok, parts = True, []
        for check, edge, _, expect in SH_CASES:
            for side, sgn in (("pass", 1), ("fail", -1)):
                r = one_row(rows, a.measured, "one case", corner=k, check=check, edge=edge, side=side)
                placed = number(a.measured, r, "placed_ns") * 1e-9
                want = L[(check, edge)] + sgn * margin[check]
                if r["ok"] not in ("0", "1"):
                    raise UserError(f"{a.measured}:{r['_line']}: ok {r['ok']!r} is not 0 or 1")
                if abs(placed - want) > 1e-12:
                    ok = False
                    parts.append(f"{check} {edge} {side} side placed {placed * 1e12:.2f} ps, the Liberty -/+ margin is "
                                 f"{want * 1e12:.2f} ps (not placed)")
                    continue
                good = (r["ok"] == "1") == (side == "pass")
                ok &= good
                if not good:
                    parts.append(f"{check} {edge} at {placed * 1e12:.2f} ps ({side} side, Liberty "
                                 f"{L[(check, edge)] * 1e12:.2f} ps): took {r['taken']} (right: {expect})"
                                 + (f", {r['note']}" if r["note"] != "-" else ""))
        ok_all &= ok
        lines.append(f"{a.cell}-setuphold-{k} {'pass' if ok else 'fail'}: " +
                     ("; ".join(parts) if parts else f"{len(SH_CASES)} checks, each right at the Liberty value + margin "
                      f"and wrong at - margin"))
    print("\n".join(lines))
    return 0 if ok_all else 1


FIGURES_HEADER = ("cell", "corner", "figure", "value", "bound", "note")


def one_row(rows, path, what, **keys):
    """The one row of `rows` whose fields equal `keys`; none or several: an error naming the file."""
    got = [r for r in rows if all(r[k] == v for k, v in keys.items())]
    if len(got) != 1:
        sel = ", ".join(f"{k} {v}" for k, v in keys.items())
        raise UserError(f"{path}: {len(got)} rows of {sel}, want one ({what})" +
                        (f" (lines {', '.join(str(r['_line']) for r in got)})" if got else ""))
    return got[0]


def fmax_verdict(value, bound, lo, hi, tol):
    """The comparison of the figure [value, bound) with this bench's [lo, hi): (pass, the largest relative
    distance). Both boundaries are known to their intervals only: the largest |x - y| over both,
    max(hi - value, bound - lo), must be at most tol x value."""
    d = max(hi - value, bound - lo)
    return d <= tol * value, d / value


def compare_fmax(a):
    figs = read_tsv(a.figures, FIGURES_HEADER, "divider figures of the characteriser")
    meas = read_tsv(a.measured, FMAX_HEADER, "highest input frequencies of this bench")
    corners = a.corners.split(",") if a.corners else sorted({r["corner"] for r in meas if r["cell"] == a.cell})
    if not corners:
        raise UserError(f"{a.measured}: no row of {a.cell}")
    lines, ok_all = [], True
    for k in corners:
        ok, parts = True, []
        for m in MODULI:
            f = one_row(figs, a.figures, "the characteriser's figure", cell=a.cell, corner=k, figure=f"fmax{m}")
            v, b = number(a.figures, f, "value"), number(a.figures, f, "bound")
            if not 0 < v < b:
                raise UserError(f"{a.figures}:{f['_line']}: value {f['value']} and bound {f['bound']}: not 0 < value < bound")
            r = one_row(meas, a.measured, "this bench's search", cell=a.cell, corner=k, modulus=str(m))
            if r["note"] != "-":
                ok = False
                parts.append(f"div{m}: no figure ({r['note']})")
                continue
            lo, hi = number(a.measured, r, "lo_hz"), number(a.measured, r, "hi_hz")
            if not 0 < lo < hi:
                raise UserError(f"{a.measured}:{r['_line']}: lo_hz {r['lo_hz']} and hi_hz {r['hi_hz']}: not 0 < lo < hi")
            good, rel = fmax_verdict(v, b, lo, hi, CHAR_TOL)
            ok &= good
            parts.append(f"div{m} [{lo * 1e-9:.4f}, {hi * 1e-9:.4f}) GHz against the figure [{v * 1e-9:.4f}, {b * 1e-9:.4f}) "
                         f"GHz: farthest {100 * rel:.2f} % of it (limit {100 * CHAR_TOL:g} %)")
        ok_all &= ok
        lines.append(f"{a.cell}-fmax-{k} {'pass' if ok else 'fail'}: " + "; ".join(parts))
    print("\n".join(lines))
    return 0 if ok_all else 1


# ---------------------------------------------------------------------------------------------- main
def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0], formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    for name in ("fmax", "ckq", "setuphold"):
        p = sub.add_parser(name)
        p.add_argument("--pex", default=os.path.join(ROOT, "build/pex"))
        p.add_argument("--out", required=True)
        p.add_argument("--jobs", type=int, default=1)
        if name == "fmax":
            p.add_argument("--corners", required=True)
        else:
            p.add_argument("--lib", required=True)
            p.add_argument("--corner", required=True)
        p.add_argument("cell", nargs="?", default=CELL)
    p = sub.add_parser("compare-fmax")
    p.add_argument("--figures", required=True)
    p.add_argument("--measured", required=True)
    p.add_argument("--corners", default=None)
    p.add_argument("cell", nargs="?", default=CELL)
    for name in ("compare-ckq", "compare-setuphold"):
        p = sub.add_parser(name)
        p.add_argument("--lib", required=True)
        p.add_argument("--measured", required=True)
        p.add_argument("cell", nargs="?", default=CELL)
    a = ap.parse_args(argv)
    cmds = {"fmax": fmax}
    cmds.update({k: globals().get(k.replace("-", "_")) for k in ("ckq", "setuphold", "compare-fmax", "compare-ckq",
                                                                   "compare-setuphold")})
    try:
        return cmds[a.cmd](a)
    except UserError as e:
        print(f"bench.py {a.cmd}: error: {e}", file=sys.stderr)
        return 2
    except RuntimeError as e:
        print(f"bench.py {a.cmd}: error: {e}; nothing written", file=sys.stderr)
        return 3


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
