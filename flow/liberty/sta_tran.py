#!/usr/bin/env python3
"""sta_tran.py -- the Liberty setup/hold constraints checked by OpenSTA against transient simulation.

Usage:
  flow/liberty/sta_tran.py --lib FILE --corner CORNER [--pex build/pex] --out DIR [--jobs N] [--reuse DIR2] [CELL...]
  (CORNER: a corner of spec/evalflop.toml with a Liberty name, e.g. tt or ss; DIR2: the --out of an
  earlier run at the same corner, whose decks with byte-identical inputs are read instead of run again:
  the damaged copies of mk/statran.mk differ from the committed file in one constraint)

Independent of the characteriser (crates/charz): this file parses the Liberty under check, writes its
own ngspice decks from the physical definition the Liberty header states, and asks OpenSTA
(flow/liberty/sta_tran.tcl) for the slack of each placed case.

For every flop cell (a cell with an `ff` group; all of them when no cell is named) and every data pin
(`nextstate_type : "data"`), check (setup, hold) and edge of the data pin (rise, fall; the Liberty
names a constraint by the edge of the data pin at the check), the Liberty value L is tested at L + 5 ps
(met side), L + 15 ps (far side: met too) and L - 5 ps (violated side) in every state of the other data
pins that passes the pin to Q (from `next_state`). The far side catches a push-out that crosses the limit
again above L (evf_etspcmux_1 tt D0 setup rise, when the Liberty had -16.3 ps: passes at -11, fails from
-3 to +7 ps). The transient decides pass/fail per state; OpenSTA decides met/violated on the
offset measured at the pins. A case agrees when STA met and all states pass, or STA violated and at
least one state fails (a scalar constraint must hold in every state: it is the worst over them).

Bench (per cell, corner and copy): every driven pin through a kit sg13g2_inv_1 whose input is an
ideal 40 ps (0-100 %) ramp; Q loads a kit sg13g2_inv_1 and 2 fF; the other data pins tied to the rails
for the state; the extracted netlist with pre_layout=0 on every MOSFET; clock period 2 ns, 50 % duty,
the circuit starts from its DC point with the clock inactive, first active edge e1 at 0.1 ns, measured
edge e2 = e1 + 2 ns. Pin-referenced offsets: D pin 50 % minus CK pin 50 % (setup: reported as CK - D,
so both checks read as "the constraint's sense": larger = safer).
  setup, D edge rise (fall): D is 0 (1) from the start, changes a before e2;
  hold,  D edge rise (fall): D starts 1 (0), goes to 0 (1) 1.2 ns before e2 and back h after e2;
  reference: same state and captured value, D changed 1.2 ns before e2 and held;
  pass: Q before e2 holds the e1 value and Q at e2 + 0.9 ns holds the new one (beyond 10 %/90 % VDD),
        and the clock-to-Q at e2 (CK pin 50 % -> Q 50 %) is at most 1.10 x the reference's.
Time step (flow/liberty/sta_tran_spice.py): at most 3 ps from 5 ps before each source edge after e1 (clock
or D) to 200 ps after it, and after e2 until Q has crossed; at most 10 ps elsewhere.

Placement rounds: the references first (they calibrate the drivers), then the met- and far-side copies,
then the violated-side copies from their met sibling's error, then the reruns of copies outside their window.

Outputs: DIR/cases.tsv, DIR/summary.tsv (written under temporary names and renamed at the end; the
old ones are removed first, so a crash leaves no summary). Exit 0 when every case agrees, 1 when some
disagree, 2 on bad input (nothing written), 3 when ngspice or OpenSTA failed (no summary).
"""
import argparse
import concurrent.futures
import ctypes
import hashlib
import itertools
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.dirname(HERE))
sys.dont_write_bytecode = True   # no __pycache__ left in the work tree
import spec  # noqa: E402  (spec/evalflop.toml: corners, the bench below and its limits)
import simcount  # noqa: E402  (the gate's simulation count)
import sta_tran_spice  # noqa: E402  (the runner of each deck)

_S = spec.load()
_B = spec.get("bench.statran")
_ps = lambda k: spec.sec(_B[k], "ps")

# Corners as the Liberty files and the project define them (nom_voltage, nom_temperature): every corner
# of the specification that has a Liberty name.
CORNERS = {n: {"mos": c["model"], "vdd": c["vdd_v"], "temp": float(c["temp_c"])}
           for n, c in ((n, spec.corner(n)) for n in _S["corner"]) if c.get("liberty")}

# Bench timing (seconds). The period and observation time are the Liberty header's situation.
T = _ps("period_ps")            # active edge to active edge
E1 = _ps("first_edge_ps")       # first active edge (ideal source start); the DC start has the clock inactive
E2 = E1 + T                     # measured edge
RAMP = _ps("ramp_ps")           # ideal source ramps, 0-100 %
# hold/reference: D takes the value to capture EARLY before e2 (source time). Longer than every setup the
# library states (the largest, 0.8 ns, is the bracket end of the withdrawn evf_tspcs_* at ss), and long
# enough for the reference to be the settled clock-to-Q: evf_c2mosmux_1 ss, S setup fall (D0=1 D1=0),
# clock-to-Q 312.9 ps with D 0.8 ns before e2, 309.6 ps at 1.0 ns, 309.12 ps from 1.1 ns on (D before
# the clock's inactive edge at e2 - 1 ns enters at that edge); 0.4 ns after the hold window of e1 (at
# most 0.27 ns in the library)
EARLY = _ps("d_early_ps")
OBS = _ps("observe_ps")         # Q is read this long after e2
PUSH = spec.get("limit.setup_hold_pushout")     # clock-to-Q push-out limit (the Liberty's criterion)
C_WIRE = spec.sec(_B["c_wire_ff"], "ff")        # Q wire load beside the kit inverter
TSTOP = E2 + OBS + _ps("stop_after_ps")
# Logic levels and measurement thresholds (fractions of VDD), as the kit's Liberty
LOW = spec.get("threshold.low_pct") / 100       # a 0 below this
HIGH = spec.get("threshold.high_pct") / 100     # a 1 above this
DELAY = spec.get("threshold.delay_pct") / 100   # delay and offset crossings
SLEW_LO = spec.get("threshold.slew_lower_pct") / 100
SLEW_HI = spec.get("threshold.slew_upper_pct") / 100

# Placement: cases sit MARGIN from L (the far side FAR above it); a measured offset must land WIN_LO..WIN_HI
# on its side of L (the far side within FAR_TOL of its target), else the copy is re-timed from its own
# measurement and rerun, at most FIX_ROUNDS times.
MARGIN = _ps("margin_ps")
WIN_LO, WIN_HI = _ps("window_lo_ps"), _ps("window_hi_ps")
FAR, FAR_TOL = _ps("far_ps"), _ps("far_tol_ps")
FIX_ROUNDS = 3
# the D source of a case starts at least D_GUARD after the D measurement opens (e1 + T/4) or, for hold,
# after the early change's ramp, and at most D_LATEST after e2
D_GUARD, D_LATEST = _ps("d_guard_ps"), _ps("d_latest_ps")
# Time step (flow/liberty/sta_tran_spice.py runs each deck): at most FINE within the fine windows, where an
# edge of the bench is at work (fine_windows: from FINE_PRE before each source edge after e1, clock or D,
# to FINE_POST after it, and after the measured edge until Q has crossed), at most COARSE elsewhere (the
# circuit settled, its state kept). Step study (flow/liberty/sta_tran_step.py, reports/sta-tran.md):
# see there; the pin offsets, clock-to-Q and the verdicts are those of FINE over the whole transient.
FINE = _ps("max_step_ps")
COARSE = _ps("coarse_step_ps")
FINE_PRE, FINE_POST = _ps("fine_pre_ps"), _ps("fine_post_ps")
# Copies per deck: a deck's fixed cost is shared, while every copy's edges add time points to all the
# others (and the DC start of a cell's floating nodes depends on its deck: see reports/sta-tran.md)
DECK_COPIES = 4
SPICE_RUNNER = os.path.join(HERE, "sta_tran_spice.py")


class Steps:
    """The time-step schedule of a run: fine steps within the fine windows, coarse ones elsewhere
    (uniform: fine over the whole transient, the reference of the step study)."""

    def __init__(self, fine=FINE, coarse=COARSE, pre=FINE_PRE, post=FINE_POST, uniform=False, first_edge=False):
        self.fine, self.coarse, self.pre, self.post, self.uniform = fine, coarse, pre, post, uniform
        self.first_edge = first_edge    # a fine window at e1 too (the step study's e1=1)

    def describe(self):
        if self.uniform:
            return f"max step {self.fine * 1e12:g} ps"
        return (f"max step {self.fine * 1e12:g} ps from {self.pre * 1e12:g} ps before to {self.post * 1e12:g} ps "
                f"after each edge, {self.coarse * 1e12:g} ps elsewhere")


CHECKS = ("setup", "hold")
EDGES = ("rise", "fall")
SIDES = ("met", "far", "viol")
# what STA must say on each side (the far side is a second met case)
EXPECT = {"met": "met", "far": "met", "viol": "violated"}
TARGET = {"met": MARGIN, "far": FAR, "viol": -MARGIN}


class UserError(Exception):
    """Bad input: reported as a clear message (file and line), exit 2, nothing written."""


# ---------------------------------------------------------------------------------------------
# Liberty: a small parser (groups, simple and complex attributes, with line numbers).
# ---------------------------------------------------------------------------------------------
class Group:
    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attrs = {}      # simple attributes: name -> (value, line)
        self.complex = []    # complex attributes: (name, [args], line)
        self.groups = []

    def attr(self, name, default=None):
        v = self.attrs.get(name)
        return v[0] if v else default

    def sub(self, kind):
        return [g for g in self.groups if g.kind == kind]


_TOKEN = re.compile(r'\s+|/\*.*?\*/|//[^\n]*|\\\n|"(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+', re.S)


def _tokens(text, path):
    pos, line = 0, 1
    while pos < len(text):
        m = _TOKEN.match(text, pos)
        if not m:
            raise UserError(f"{path}:{line}: cannot read the Liberty text here")
        tok = m.group(0)
        if not (tok[0].isspace() or tok.startswith("/*") or tok.startswith("//") or tok == "\\\n"):
            yield tok, line
        line += tok.count("\n")
        pos = m.end()


def parse_liberty(path):
    """Returns the library group (args, attributes, sub-groups, line numbers)."""
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise UserError(f"{path}: cannot read the Liberty file ({e.strerror})")
    toks = list(_tokens(text, path))
    i = 0

    def val(t):
        return t[1:-1] if t.startswith('"') else t

    def expect(t, what):
        nonlocal i
        if i >= len(toks) or toks[i][0] != t:
            ln = toks[i][1] if i < len(toks) else toks[-1][1]
            raise UserError(f"{path}:{ln}: expected '{t}' {what}")
        i += 1

    def statements(group):
        nonlocal i
        while i < len(toks) and toks[i][0] != "}":
            name, ln = toks[i]
            i += 1
            if i >= len(toks):
                raise UserError(f"{path}:{ln}: unexpected end of file after '{name}'")
            t = toks[i][0]
            if t == ":":
                i += 1
                if i >= len(toks):
                    raise UserError(f"{path}:{ln}: unexpected end of file in attribute '{name}'")
                group.attrs[name] = (val(toks[i][0]), ln)
                i += 1
                if i < len(toks) and toks[i][0] == ";":
                    i += 1
            elif t == "(":
                i += 1
                args = []
                while i < len(toks) and toks[i][0] != ")":
                    if toks[i][0] != ",":
                        args.append(val(toks[i][0]))
                    i += 1
                expect(")", f"closing the arguments of '{name}' (line {ln})")
                if i < len(toks) and toks[i][0] == "{":
                    i += 1
                    g = Group(name, args, ln)
                    statements(g)
                    expect("}", f"closing group '{name}' opened on line {ln}")
                    group.groups.append(g)
                else:
                    group.complex.append((name, args, ln))
                    if i < len(toks) and toks[i][0] == ";":
                        i += 1
            else:
                raise UserError(f"{path}:{ln}: unexpected '{t}' after '{name}'")

    top = Group("file", [], 1)
    statements(top)
    if i != len(toks):
        raise UserError(f"{path}:{toks[i][1]}: unbalanced '}}'")
    libs = top.sub("library")
    if len(libs) != 1:
        raise UserError(f"{path}: expected one library group, found {len(libs)}")
    return libs[0]


def time_scale(lib, path):
    tu = lib.attrs.get("time_unit")
    if not tu:
        raise UserError(f"{path}:{lib.line}: library has no time_unit")
    m = re.fullmatch(r"\s*(1|10|100)\s*(ps|ns|us)\s*", tu[0])
    if not m:
        raise UserError(f"{path}:{tu[1]}: time_unit '{tu[0]}' not understood")
    return int(m.group(1)) * {"ps": 1e-12, "ns": 1e-9, "us": 1e-6}[m.group(2)]


def check_corner(lib, corner, path):
    """The Liberty's nominal voltage and temperature must be the corner's."""
    want = CORNERS[corner]
    for name, key in (("nom_voltage", "vdd"), ("nom_temperature", "temp")):
        a = lib.attrs.get(name)
        if not a:
            raise UserError(f"{path}:{lib.line}: library has no {name} (corner {corner} needs {want[key]:g})")
        try:
            v = float(a[0])
        except ValueError:
            raise UserError(f"{path}:{a[1]}: {name} '{a[0]}' is not a number")
        if abs(v - want[key]) > 1e-6:
            raise UserError(f"{path}:{a[1]}: {name} is {v:g} but corner {corner} ({want['mos']}, "
                            f"{want['vdd']:g} V, {want['temp']:g} C) needs {want[key]:g}")


# Boolean functions of next_state: operators ! & | ^ and parentheses (precedence ! > ^ > & > |,
# as in the Liberty reference).
def parse_function(s, where):
    toks = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[!&|^()]|\S", s)
    pos = 0

    def peek():
        return toks[pos] if pos < len(toks) else None

    def take():
        nonlocal pos
        pos += 1
        return toks[pos - 1]

    def prim():
        t = peek()
        if t == "!":
            take()
            a = prim()
            return lambda e: not a(e)
        if t == "(":
            take()
            a = orx()
            if peek() != ")":
                raise UserError(f"{where}: unbalanced parenthesis in '{s}'")
            take()
            return a
        if t is not None and re.fullmatch(r"[A-Za-z_][A-Za-z0-9_\[\]]*", t):
            take()
            if t not in names:
                names.append(t)
            return lambda e: e[t]
        raise UserError(f"{where}: cannot read '{s}' (operators ! & | ^ ( ) only)")

    def binop(sub, op, f):
        def p():
            a = sub()
            while peek() == op:
                take()
                b = sub()
                a = (lambda x, y: lambda e: f(x(e), y(e)))(a, b)
            return a
        return p

    names = []
    xorx = binop(prim, "^", lambda x, y: x != y)
    andx = binop(xorx, "&", lambda x, y: x and y)
    orx = binop(andx, "|", lambda x, y: x or y)
    fn = orx()
    if pos != len(toks):
        raise UserError(f"{where}: cannot read '{s}' at '{toks[pos]}' (operators ! & | ^ ( ) only)")
    return fn, names


class Constraint:
    def __init__(self, pin, check, edge, value, line):
        self.pin, self.check, self.edge, self.value, self.line = pin, check, edge, value, line


class FlopCell:
    """What the check takes from the Liberty for one flop cell."""

    def __init__(self, name, group, path, scale):
        self.name = name
        self.line = group.line
        ffs = group.sub("ff")
        if len(ffs) != 1:
            raise UserError(f"{path}:{group.line}: cell {name} has {len(ffs)} ff groups (one expected)")
        ff = ffs[0]
        co = ff.attrs.get("clocked_on")
        ns = ff.attrs.get("next_state")
        if not co or not ns:
            raise UserError(f"{path}:{ff.line}: cell {name}: ff needs clocked_on and next_state")
        m = re.fullmatch(r"\s*(!?)\s*([A-Za-z_][A-Za-z0-9_]*)\s*", co[0])
        if not m:
            raise UserError(f"{path}:{co[1]}: cell {name}: clocked_on '{co[0]}' is not a pin or its complement")
        self.clock = m.group(2)
        self.clock_edge = "fall" if m.group(1) else "rise"
        self.next_state = ns[0]
        self.fn, names = parse_function(ns[0], f"{path}:{ns[1]}")
        self.pins = [p.args[0] for p in group.sub("pin")]
        self.inputs = [p.args[0] for p in group.sub("pin") if p.attr("direction") == "input"]
        self.outputs = [p.args[0] for p in group.sub("pin") if p.attr("direction") == "output"]
        self.data = [p.args[0] for p in group.sub("pin") if p.attr("nextstate_type") == "data"]
        if self.clock not in self.inputs:
            raise UserError(f"{path}:{co[1]}: cell {name}: clock pin {self.clock} is not an input pin")
        for n in names:
            if n not in self.data:
                raise UserError(f"{path}:{ns[1]}: cell {name}: next_state uses {n}, which is not a pin "
                                f"with nextstate_type data ({', '.join(self.data) or 'none'})")
        if not self.data:
            raise UserError(f"{path}:{group.line}: cell {name}: no pin with nextstate_type data")
        qs = [p for p in group.sub("pin") if p.attr("direction") == "output"
              and p.attr("function", "").strip() == ff.args[0]]
        if len(qs) != 1:
            raise UserError(f"{path}:{group.line}: cell {name}: one output with function \"{ff.args[0]}\" expected")
        self.q = qs[0].args[0]
        self.qn = [p.args[0] for p in group.sub("pin") if p.attr("direction") == "output"
                   and len(ff.args) > 1 and p.attr("function", "").strip() == ff.args[1]]
        # constraints of each data pin
        self.cons = {}
        ing = "rising" if self.clock_edge == "rise" else "falling"
        want = {"setup": f"setup_{ing}", "hold": f"hold_{ing}"}
        for p in group.sub("pin"):
            pn = p.args[0]
            if pn not in self.data:
                continue
            for tg in p.sub("timing"):
                tt = tg.attr("timing_type", "")
                rp = tg.attr("related_pin", "")
                mm = re.fullmatch(r"(setup|hold)_(rising|falling)", tt)
                if not mm:
                    continue
                if rp != self.clock:
                    raise UserError(f"{path}:{tg.line}: cell {name} pin {pn}: {tt} related to {rp}, not the clock {self.clock}")
                chk = mm.group(1)
                if tt != want[chk]:
                    raise UserError(f"{path}:{tg.attrs['timing_type'][1]}: cell {name} pin {pn}: {tt} but the ff "
                                    f"is clocked_on \"{co[0]}\" ({want[chk]} expected)")
                for edge in EDGES:
                    gs = tg.sub(f"{edge}_constraint")
                    if len(gs) != 1:
                        raise UserError(f"{path}:{tg.line}: cell {name} pin {pn} {tt}: {len(gs)} {edge}_constraint groups")
                    g = gs[0]
                    vals = [c for c in g.complex if c[0] == "values"]
                    if g.args[:1] != ["scalar"] or len(vals) != 1 or len(vals[0][1]) != 1:
                        raise UserError(f"{path}:{g.line}: cell {name} pin {pn} {tt} {edge}_constraint: a scalar value expected")
                    try:
                        v = float(vals[0][1][0].strip()) * scale
                    except ValueError:
                        raise UserError(f"{path}:{vals[0][2]}: '{vals[0][1][0]}' is not a number")
                    key = (pn, chk, edge)
                    if key in self.cons:
                        raise UserError(f"{path}:{g.line}: cell {name} pin {pn}: {tt} {edge}_constraint given twice")
                    self.cons[key] = Constraint(pn, chk, edge, v, vals[0][2])
            for chk in CHECKS:
                for edge in EDGES:
                    if (pn, chk, edge) not in self.cons:
                        raise UserError(f"{path}:{p.line}: cell {name} pin {pn}: no {want[chk]} {edge}_constraint")

    def states(self, pin):
        """Assignments of the other data pins for which next_state depends on `pin`:
        [(ties {pin: 0|1}, invert)], invert = Q is the complement of the pin."""
        others = [p for p in self.data if p != pin]
        out = []
        for vals in itertools.product((0, 1), repeat=len(others)):
            env = dict(zip(others, (bool(v) for v in vals)))
            f0 = self.fn({**env, pin: False})
            f1 = self.fn({**env, pin: True})
            if f0 != f1:
                out.append((dict(zip(others, vals)), not f1))
        return out


def read_cells(path, corner, wanted):
    lib = parse_liberty(path)
    check_corner(lib, corner, path)
    scale = time_scale(lib, path)
    groups = {g.args[0]: g for g in lib.sub("cell") if g.args}
    flops = [n for n, g in groups.items() if g.sub("ff")]
    names = wanted or flops
    if not names:
        raise UserError(f"{path}: no flop cell (no cell with an ff group)")
    for n in set(names):
        if names.count(n) > 1:
            raise UserError(f"cell {n} named twice")
    cells = []
    for n in names:
        if n not in groups:
            raise UserError(f"{path}: unknown cell {n} (not in this Liberty file)")
        if not groups[n].sub("ff"):
            raise UserError(f"{path}:{groups[n].line}: cell {n} has no ff group (not a flop)")
        cells.append(FlopCell(n, groups[n], path, scale))
    return lib, cells


# ---------------------------------------------------------------------------------------------
# Extracted netlist
# ---------------------------------------------------------------------------------------------
def logical_lines(text):
    out = []
    for raw in text.splitlines():
        s = raw.rstrip()
        if s.lstrip().startswith("+") and out:
            out[-1] += " " + s.lstrip()[1:].strip()
        else:
            out.append(s)
    return out


MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}


def read_netlist(path, cell):
    """(ports of .subckt cell, netlist text with pre_layout=0 on every MOSFET call).
    The extraction is a post-layout netlist: Magic adds the wiring and gate-overlap capacitance
    that pre_layout=1 would estimate a second time (flow/magic/README.md)."""
    try:
        with open(path, encoding="utf-8") as f:
            text = f.read()
    except OSError as e:
        raise UserError(f"{path}: cannot read the extracted netlist of {cell} ({e.strerror})")
    ports, lines, nmos = None, [], 0
    for ln, s in enumerate(logical_lines(text), 1):
        w = s.split()
        if w and w[0].lower() == ".subckt" and len(w) > 1 and w[1].lower() == cell.lower():
            ports = [x for x in w[2:] if "=" not in x]
        if w and w[0][:1] in "Xx" and any(x.lower() in MOS_MODELS for x in w):
            w = [x for x in w if not x.lower().startswith("pre_layout=")] + ["pre_layout=0"]
            nmos += 1
            s = " ".join(w)
        lines.append(s)
    if ports is None:
        raise UserError(f"{path}: no .subckt {cell}")
    if nmos == 0:
        raise UserError(f"{path}: .subckt {cell} has no MOSFET call")
    return ports, "\n".join(lines) + "\n", nmos


# ---------------------------------------------------------------------------------------------
# Cases and copies
# ---------------------------------------------------------------------------------------------
def state_name(ties):
    return ",".join(f"{k}={v}" for k, v in ties.items()) or "-"


class Copy:
    """One DUT instance in a deck: a reference (kind 'ref', captured value v) or a case."""

    def __init__(self, cid, kind, pin, ties, invert, v, case=None):
        self.cid, self.kind, self.pin, self.ties, self.invert, self.v = cid, kind, pin, ties, invert, v
        self.case = case        # (check, edge, side, L, target) for a case
        self.t_src = None       # source start of the D edge under test (case) [s]
        self.m = {}             # results of the last run of this copy
        self.rounds = 0
        self.placed = math.nan
        self.note = ""
        self.hist = []          # (round, source start, placed offset) of every run of a case
        self.fixes = 0          # re-timings from its own measurement (at most FIX_ROUNDS)


def build_copies(cell):
    refs, cases = [], []
    for pin in cell.data:
        for ties, inv in cell.states(pin):
            for v in (1, 0):
                refs.append(Copy(f"r{len(refs)}", "ref", pin, ties, inv, v))
            for chk in CHECKS:
                for edge in EDGES:
                    L = cell.cons[(pin, chk, edge)].value
                    for side in SIDES:
                        target = L + TARGET[side]
                        # captured value at e2: setup rise/hold fall capture 1, setup fall/hold rise 0
                        v = 1 if (chk == "setup") == (edge == "rise") else 0
                        cases.append(Copy(f"c{len(cases)}", "case", pin, ties, inv, v, (chk, edge, side, L, target)))
    return refs, cases


def pwl(initial, events, vdd):
    """Ideal source: pin-level waveform inverted (a kit inverter follows). events: (start, level)."""
    lv = lambda b: 0.0 if b else vdd          # source level for pin level b
    pts = [(0.0, lv(initial))]
    cur = initial
    for t, b in sorted(events):
        if b == cur:
            continue
        pts.append((t, lv(cur)))
        pts.append((t + RAMP, lv(b)))
        cur = b
    return "PWL(" + " ".join(f"{t:.9e} {v:.4f}" for t, v in pts) + ")"


def d_events(c):
    """(initial pin level, [(source start, pin level)]) of the copy's driven data pin."""
    if c.kind == "ref":
        return 1 - c.v, [(E2 - EARLY, c.v)]
    chk, edge = c.case[0], c.case[1]
    if chk == "setup":
        return 1 - c.v, [(c.t_src, c.v)]
    # hold: from the opposite value, to the captured value early, back at the edge under test
    return 1 - c.v, [(E2 - EARLY, c.v), (c.t_src, 1 - c.v)]


def fine_windows(copies, steps, q_end):
    """The merged fine-step windows [(start, end)] of a deck: FINE_PRE before each source edge to
    FINE_POST after it (the clock's from its inactive edge after e1 on, every copy's D edges), and after
    the measured edge until the latest q_end(copy) (Q crossed). Not at e1: the state it captures is
    driven for the half period after it (Q) or written again before e2 (the master at the inactive
    edge, the D changes), and the step there moves no measured figure (step study)."""
    if steps.uniform:
        return [(0.0, TSTOP)]
    ev = ([E1] if steps.first_edge else []) + [E1 + T / 2]
    for c in copies:
        ev += [t for t, _ in d_events(c)[1]]
    w = [(t - steps.pre, t + steps.post) for t in ev if t < TSTOP]
    w.append((E2 - steps.pre, max([E2 + steps.post] + [q_end(c) for c in copies])))
    out = []
    for a, b in sorted(w):
        if out and a <= out[-1][1]:
            out[-1][1] = max(out[-1][1], b)
        else:
            out.append([a, b])
    return [(a, min(b, TSTOP)) for a, b in out]


def write_deck(path, cell, ports, corner, copies, steps):
    cc = CORNERS[corner]
    vdd = cc["vdd"]
    h = DELAY * vdd
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    std = os.path.join(kit, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    inact = 0 if cell.clock_edge == "rise" else 1
    ckdir = "RISE" if cell.clock_edge == "rise" else "FALL"
    L = []
    L.append(f"* sta_tran: {cell.name}, {corner} ({cc['mos']}, {vdd} V, {cc['temp']:g} C), {len(copies)} copies")
    L.append(f".lib cornerMOSlv.lib {cc['mos']}")
    L.append(f".include {std}")
    L.append(".include dut.spice")
    L.append(f".temp {cc['temp']:g}")
    L.append(f"Vvdd vdd 0 {vdd}")
    L.append("Vvss vss 0 0")
    ck_ev = [(E1, 1 - inact), (E1 + T / 2, inact), (E2, 1 - inact), (E2 + T / 2, inact)]
    L.append(f"Vck ckn 0 {pwl(inact, ck_ev, vdd)}")
    saves = []
    for c in copies:
        i = c.cid
        init, ev = d_events(c)
        L.append(f"Vd_{i} dn_{i} 0 {pwl(init, ev, vdd)}")
        L.append(f"Xd_{i} d_{i} dn_{i} vdd vss sg13g2_inv_1")
        L.append(f"Xk_{i} ck_{i} ckn vdd vss sg13g2_inv_1")
        nodes = []
        for p in ports:
            if p.upper() == "VDD":
                nodes.append("vdd")
            elif p.upper() == "VSS":
                nodes.append("vss")
            elif p == cell.clock:
                nodes.append(f"ck_{i}")
            elif p == c.pin:
                nodes.append(f"d_{i}")
            elif p in c.ties:
                nodes.append("vdd" if c.ties[p] else "vss")
            elif p == cell.q:
                nodes.append(f"q_{i}")
            elif p in cell.qn:
                nodes.append(f"qn_{i}")
            else:
                raise UserError(f"{cell.name}: netlist port {p} is not a pin the check knows")
        L.append(f"Xu_{i} {' '.join(nodes)} {cell.name}")
        L.append(f"Xl_{i} lq_{i} q_{i} vdd vss sg13g2_inv_1")
        L.append(f"Cw_{i} q_{i} 0 {C_WIRE:g}")
        for qn in cell.qn:
            L.append(f"Xln_{i} lqn_{i} qn_{i} vdd vss sg13g2_inv_1")
            L.append(f"Cwn_{i} qn_{i} 0 {C_WIRE:g}")
        saves += [f"v(d_{i})", f"v(ck_{i})", f"v(q_{i})"]
    L.append(".save " + " ".join(saves))
    # the maximum step is the coarse one; sta_tran_spice.py makes it fine within the windows
    tmax = steps.fine if steps.uniform else steps.coarse
    L.append(f".tran {steps.fine:.3e} {TSTOP:.4e} 0 {tmax:.3e}")
    td_ck = E2 - T / 4            # after the inactive edge that precedes e2
    td_d = E1 + T / 4             # after e1: the D edges of the bench come later
    for c in copies:
        i = c.cid
        qv = c.v ^ int(c.invert)  # Q after e2
        qdir = "RISE" if qv else "FALL"
        # the D transition measured: reference -> the early change; case -> the edge under test
        if c.kind == "ref":
            ddir = "RISE" if c.v else "FALL"
        else:
            ddir = "RISE" if c.case[1] == "rise" else "FALL"
        L.append(f".meas tran m_ck_{i} WHEN v(ck_{i})={h} {ckdir}=1 TD={td_ck:.4e}")
        L.append(f".meas tran m_dx_{i} WHEN v(d_{i})={h} {ddir}=1 TD={td_d:.4e}")
        L.append(f".meas tran m_qx_{i} WHEN v(q_{i})={h} {qdir}=1 TD={td_ck:.4e}")
        # differences as parameters: ngspice prints WHEN results to 6 digits (10 fs at 2 ns), the
        # differences themselves to 6 significant digits
        L.append(f".meas tran m_off_{i} param='m_dx_{i}-m_ck_{i}'")
        L.append(f".meas tran m_tcq_{i} param='m_qx_{i}-m_ck_{i}'")
        L.append(f".meas tran m_qe_{i} FIND v(q_{i}) AT={E2 + OBS:.4e}")
        L.append(f".meas tran m_qp_{i} FIND v(q_{i}) AT={td_ck:.4e}")
        if c.kind == "ref":
            lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
            a, b = (lo, hi) if c.v else (hi, lo)
            L.append(f".meas tran m_dd_{i} param='m_dx_{i}-{E2 - EARLY:.9e}'")
            L.append(f".meas tran m_ds_{i} TRIG v(d_{i}) VAL={a} {ddir}=1 TD={td_d:.4e} TARG v(d_{i}) VAL={b} {ddir}=1 TD={td_d:.4e}")
            for nm, dr in (("ckr", "RISE"), ("ckf", "FALL")):
                a, b = (lo, hi) if dr == "RISE" else (hi, lo)
                L.append(f".meas tran m_{nm}_{i} TRIG v(ck_{i}) VAL={a} {dr}=1 TD={td_d:.4e} TARG v(ck_{i}) VAL={b} {dr}=1 TD={td_d:.4e}")
    L.append(".end")
    with open(path, "w") as f:
        f.write("\n".join(L) + "\n")


def parse_meas(log):
    m = {}
    for s in log.splitlines():
        w = s.split()
        if len(w) >= 3 and w[1] == "=" and w[0].startswith("m_"):
            try:
                m[w[0].lower()] = float(w[2])
            except ValueError:
                pass
    return m


_cpu_lock = threading.Lock()
ABORT = threading.Event()   # set on the first failed run: the other cells stop at their next round
CPU = {"s": 0.0, "decks": 0}


def write_inputs(rundir, windows, fine):
    """Beside deck.cir and dut.spice: the kit .spiceinit (one thread: decks run in parallel) and
    steps.tsv (the fine step and windows, sta_tran_spice.py)."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    with open(os.path.join(kit, "libs.tech/ngspice/.spiceinit")) as f:
        init = f.read()
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(init + "\n* sta_tran: decks run in parallel, one thread each\nset num_threads=1\n" + simcount.SPICEINIT_ACCT)
    with open(os.path.join(rundir, "steps.tsv"), "w") as f:
        f.write(f"{fine:.6e}\n" + "".join(f"{a:.6e}\t{b:.6e}\n" for a, b in windows))


RUN_INPUTS = ("deck.cir", "dut.spice", ".spiceinit", "steps.tsv")


def input_key(rundir):
    """What a run's results depend on: its input files, byte for byte (ngspice is deterministic)."""
    h = hashlib.sha256()
    for n in RUN_INPUTS:
        with open(os.path.join(rundir, n), "rb") as f:
            data = f.read()
        h.update(f"{n} {len(data)}\n".encode())
        h.update(data)
    return h.hexdigest()


def run_ngspice(rundir):
    """The deck of rundir (write_inputs) in ngspice (sta_tran_spice.py), in its own process.
    Returns (meas, cpu s); a run that ended leaves run.ok (its CPU s)."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), OMP_NUM_THREADS="1")
    logp = os.path.join(rundir, "deck.cir.log")
    errp = os.path.join(rundir, "deck.cir.err")
    # the .meas results in deck.cir.log, ngspice's messages (e.g. a measurement not found) in deck.cir.err
    with open(os.path.join(rundir, "run.log"), "w") as rf:
        p = subprocess.Popen([sys.executable, "-S", SPICE_RUNNER, rundir], stdout=rf, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, env=env)
        # wait4 gives this child's own CPU time (user + system)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    cpu = ru.ru_utime + ru.ru_stime
    with _cpu_lock:
        CPU["s"] += cpu
        CPU["decks"] += 1
    log = ""
    if os.path.exists(logp):
        with open(logp, errors="replace") as f:
            log = f.read()
    simcount.record(os.path.join(rundir, "deck.cir"), log)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed (exit {p.returncode}) in {rundir}; see {logp}, {errp} and run.log")
    with open(os.path.join(rundir, "run.ok"), "w") as f:
        f.write(f"{cpu:.3f}\n")
    return parse_meas(log), cpu


# ---------------------------------------------------------------------------------------------
# One cell: reference run (calibration), case rounds, placement.
# ---------------------------------------------------------------------------------------------
class CellRun:
    def __init__(self, cell, corner, pexdir, outdir, steps, pool=None, reuse=None):
        self.cell, self.corner, self.steps, self.pool = cell, corner, steps, pool
        self.dir = os.path.join(outdir, cell.name)
        # a run folder of an earlier run (same corner) whose decks may be read instead of run again
        self.reuse_dir = os.path.join(reuse, cell.name) if reuse else None
        self.reuse_index = None
        self.ports, self.dut, _ = read_netlist(os.path.join(pexdir, f"{cell.name}.spice"), cell.name)
        known = set(cell.pins) | {"VDD", "VSS"}
        for p in self.ports:
            if p not in known:
                raise UserError(f"{os.path.join(pexdir, cell.name + '.spice')}: port {p} of {cell.name} is not a Liberty pin")
        for p in cell.pins:
            if p not in self.ports:
                raise UserError(f"{os.path.join(pexdir, cell.name + '.spice')}: Liberty pin {p} of {cell.name} is not a netlist port")
        self.refs, self.cases = build_copies(cell)
        self.cpu = 0.0
        self.decks = 0
        self.reused = 0
        self.errors = []
        self._lock = threading.Lock()

    def q_end(self, c):
        """Until when the measured edge's fine window must last for copy c: its Q crossing, at most the
        push-out limit x the reference clock-to-Q after the CK pin, then FINE_POST; a reference (its
        clock-to-Q not known yet) to the end."""
        if c.kind == "ref":
            return TSTOP
        rm = self.ref_of(c, c.v).m
        ck, tref = rm.get("ck", math.nan), rm.get("tcq", math.nan)
        if not (math.isfinite(ck) and math.isfinite(tref)):
            return TSTOP
        return ck + PUSH * tref + self.steps.post

    def _reusable(self, key):
        """The folder of an earlier run with these inputs (it ran to its end), or None."""
        with self._lock:
            if self.reuse_index is None:
                self.reuse_index = {}
                if self.reuse_dir and os.path.isdir(self.reuse_dir):
                    for n in sorted(os.listdir(self.reuse_dir)):
                        d = os.path.join(self.reuse_dir, n)
                        if os.path.exists(os.path.join(d, "run.ok")) and all(
                                os.path.exists(os.path.join(d, f)) for f in RUN_INPUTS):
                            self.reuse_index.setdefault(input_key(d), d)
            return self.reuse_index.get(key)

    def _deck(self, name, copies):
        d = os.path.join(self.dir, name)
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "dut.spice"), "w") as f:
            f.write(self.dut)
        write_deck(os.path.join(d, "deck.cir"), self.cell, self.ports, self.corner, copies, self.steps)
        write_inputs(d, fine_windows(copies, self.steps, self.q_end), self.steps.fine)
        src = self._reusable(input_key(d)) if self.reuse_dir else None
        if src:
            # the same inputs ran to their end in the earlier run: its results are this deck's
            for n in ("deck.cir.log", "deck.cir.err"):
                shutil.copyfile(os.path.join(src, n), os.path.join(d, n))
            with open(os.path.join(d, "reused.txt"), "w") as f:
                f.write(f"results of {src} (the same inputs)\n")
            with open(os.path.join(d, "deck.cir.log"), errors="replace") as f:
                m, cpu = parse_meas(f.read()), None
        else:
            m, cpu = run_ngspice(d)
        for c in copies:
            c.m = {k[len("m_"):-len(c.cid) - 1]: v for k, v in m.items() if k.endswith("_" + c.cid)}
            c.rounds += 1
        return cpu

    def run_decks(self, name, copies):
        """Copies packed DECK_COPIES to a deck (in order: one pin and state together, and so one
        constraint's copies, whose fine windows overlap), the decks of a round run in parallel on the
        shared pool (at most --jobs ngspice at once)."""
        if ABORT.is_set():
            raise RuntimeError("stopped after a failed run")
        n = DECK_COPIES
        chunks = [copies[i:i + n] for i in range(0, len(copies), n)]
        futs = [self.pool.submit(self._deck, f"{name}_{k}", ch) for k, ch in enumerate(chunks)]
        for fu in futs:
            cpu = fu.result()
            if cpu is None:
                self.reused += 1
            else:
                self.cpu += cpu
                self.decks += 1

    def ref_of(self, c, v):
        for r in self.refs:
            if r.pin == c.pin and r.ties == c.ties and r.v == v:
                return r
        raise KeyError

    def measure(self, c):
        """Placed offset in the constraint's sense (setup: CK - D, hold: D - CK)."""
        off = c.m.get("off", math.nan)       # D pin 50 % minus CK pin 50 %
        c.placed = -off if c.case[0] == "setup" else off

    def feasible(self, c):
        """The D edge under test must fall inside the bench: after the D measurement starts (e1 + T/4)
        and, for hold, after the early change's ramp; before e2 + 0.5 ns. Else the case is not placed."""
        lo = E1 + T / 4 + D_GUARD if c.case[0] == "setup" else E2 - EARLY + RAMP + D_GUARD
        if lo <= c.t_src <= E2 + D_LATEST:
            return True
        c.note = (f"not placed: {c.case[0]} {c.case[1]} at L {TARGET[c.case[2]] * 1e12:+g} ps needs the D source "
                  f"at {c.t_src * 1e9:.4f} ns, outside the bench ({lo * 1e9:.4f}..{(E2 + D_LATEST) * 1e9:.4f} ns)")
        return False

    def in_window(self, c):
        L, side = c.case[3], c.case[2]
        if side == "far":
            return abs(c.placed - L - FAR) <= FAR_TOL + 1e-15
        off = (c.placed - L) if side == "met" else (L - c.placed)
        return WIN_LO - 1e-15 <= off <= WIN_HI + 1e-15

    def run(self):
        if os.path.isdir(self.dir):
            shutil.rmtree(self.dir)
        os.makedirs(self.dir)
        # round 0: the references calibrate the drivers (source start -> pin 50 %) and give the
        # reference clock-to-Q and the pin slews for STA
        self.run_decks("r0", self.refs)
        for c in self.cases:
            chk, edge, side, L, target = c.case
            rr = self.ref_of(c, 1 if edge == "rise" else 0)   # its early D change is a pin `edge`
            ck = 0.5 * (self.ref_of(c, 0).m.get("ck", math.nan) + self.ref_of(c, 1).m.get("ck", math.nan))
            dly = rr.m.get("dd", math.nan)
            pin_t = ck - target if chk == "setup" else ck + target
            c.t_src = pin_t - dly
            if not math.isfinite(c.t_src):
                c.note = "references did not calibrate the drivers (a reference D or CK crossing missing)"
        # The met-side copies run first; each violated-side copy then starts from its met sibling's
        # first-run error (same pin, state, check and edge, 10 ps apart: the two errors agree within
        # +-3 ps, where the drivers' calibration alone misses by up to 11 ps), which halves the reruns.
        ok = lambda c: math.isfinite(c.t_src) and self.feasible(c)
        todo = [c for c in self.cases if c.case[2] in ("met", "far") and ok(c)]
        later = [c for c in self.cases if c.case[2] == "viol" and math.isfinite(c.t_src)]
        sib = {(c.pin, state_name(c.ties), c.case[0], c.case[1]): c for c in self.cases if c.case[2] == "met"}
        rnd = 1
        while todo or later:
            if rnd == 2:
                for c in later:
                    m = sib[(c.pin, state_name(c.ties), c.case[0], c.case[1])]
                    if m.hist and math.isfinite(m.hist[0][2]):
                        err = m.case[4] - m.hist[0][2]
                        c.t_src += -err if c.case[0] == "setup" else err
                todo += [c for c in later if ok(c)]
                later = []
            if todo:
                self.run_decks(f"r{rnd}", todo)
            again = []
            for c in todo:
                self.measure(c)
                c.hist.append((rnd, c.t_src, c.placed))
                if self.in_window(c):
                    continue
                if c.fixes >= FIX_ROUNDS or not math.isfinite(c.placed):
                    continue
                # re-time from this copy's own measurement (slope 1: the source moves the pin)
                err = c.case[4] - c.placed
                c.t_src += -err if c.case[0] == "setup" else err
                c.fixes += 1
                if self.feasible(c):
                    again.append(c)
            todo = again
            rnd += 1
        for c in self.cases:
            if math.isfinite(c.t_src) and not self.in_window(c) and not c.note:
                if c.case[2] == "far":
                    need = f"{(FAR - FAR_TOL) * 1e12:g}..{(FAR + FAR_TOL) * 1e12:g} ps above"
                else:
                    need = f"{WIN_LO * 1e12:g}..{WIN_HI * 1e12:g} ps {'above' if c.case[2] == 'met' else 'below'}"
                c.note = (f"not placed: measured {c.placed * 1e12:.2f} ps, needs {need} "
                          f"L = {c.case[3] * 1e12:.2f} ps after {c.rounds} runs")
        # the placement rounds, for a case that was hard to place
        with open(os.path.join(self.dir, "placement.tsv"), "w") as f:
            f.write("copy\tpin\tstate\tcheck\tedge\tside\tL_ps\ttarget_ps\tround\tsource_ns\tplaced_ps\n")
            for c in self.cases:
                for rnd, ts, pl in c.hist:
                    f.write(f"{c.cid}\t{c.pin}\t{state_name(c.ties)}\t{c.case[0]}\t{c.case[1]}\t{c.case[2]}\t"
                            f"{c.case[3] * 1e12:.2f}\t{c.case[4] * 1e12:.2f}\t{rnd}\t{ts * 1e9:.6f}\t{pl * 1e12:.3f}\n")

    def evaluate(self, c):
        """(q_ok, tcq, tcq_ref, pass) of a case or reference copy."""
        vdd = CORNERS[self.corner]["vdd"]
        qv = c.v ^ int(c.invert)
        qe, qp = c.m.get("qe", math.nan), c.m.get("qp", math.nan)
        new_ok = qe > HIGH * vdd if qv else qe < LOW * vdd
        old_ok = qp < LOW * vdd if qv else qp > HIGH * vdd
        q_ok = new_ok and old_ok
        tcq = c.m.get("tcq", math.nan)
        ref = self.ref_of(c, c.v) if c.kind == "case" else c
        rm = ref.m
        tref = rm.get("tcq", math.nan)
        ref_ok = (rm.get("qe", math.nan) > HIGH * vdd if qv else rm.get("qe", math.nan) < LOW * vdd)
        if not ref_ok:
            tref = math.nan
        ok = q_ok and math.isfinite(tcq) and math.isfinite(tref) and tcq <= PUSH * tref
        return q_ok, tcq, tref, ok


# ---------------------------------------------------------------------------------------------
# OpenSTA
# ---------------------------------------------------------------------------------------------
def run_sta(cr, lib_path, corner):
    """One OpenSTA run per cell: every placed case's slack (ps) of its own check alone."""
    cell = cr.cell
    d = cr.dir
    top = f"{cell.name}_top"
    sig = [p for p in cell.pins]
    with open(os.path.join(d, f"{top}.v"), "w") as f:
        f.write(f"// sta_tran: one {cell.name}, every pin a top port\nmodule {top} ({', '.join(sig)});\n")
        for p in sig:
            f.write(f"  {'output' if p in cell.outputs else 'input'} {p};\n")
        f.write(f"  {cell.name} u ({', '.join(f'.{p}({p})' for p in sig)});\nendmodule\n")
    rows = []
    for c in cr.cases:
        if not cr.in_window(c) or not math.isfinite(c.placed):
            continue
        rd = cr.ref_of(c, 1 if c.case[1] == "rise" else 0).m   # pin edge slew
        r0, r1 = cr.ref_of(c, 0).m, cr.ref_of(c, 1).m
        slew = rd.get("ds", math.nan)
        ckr = 0.5 * (r0.get("ckr", math.nan) + r1.get("ckr", math.nan))
        ckf = 0.5 * (r0.get("ckf", math.nan) + r1.get("ckf", math.nan))
        if not all(math.isfinite(x) for x in (slew, ckr, ckf)):
            c.note = "reference slew missing"
            continue
        rows.append(f"{c.cid}\t{c.pin}\t{c.case[0]}\t{c.case[1]}\t{c.placed * 1e12:.6f}\t{slew * 1e12:.4f}\t{ckr * 1e12:.4f}\t{ckf * 1e12:.4f}")
    cin = os.path.join(d, "sta_cases.tsv")
    cout = os.path.join(d, "sta_slack.tsv")
    with open(cin, "w") as f:
        f.write("\n".join(rows) + ("\n" if rows else ""))
    if os.path.exists(cout):
        os.remove(cout)
    env = dict(os.environ, STA_LIB=os.path.abspath(lib_path), STA_NETLIST=os.path.join(d, f"{top}.v"), STA_TOP=top,
               STA_CLOCK=cell.clock, STA_CLOCK_EDGE=cell.clock_edge, STA_PERIOD_PS=f"{T * 1e12:.6f}",
               STA_CASES=cin, STA_OUT=cout + ".tmp")
    logp = os.path.join(d, "sta.log")
    with open(logp, "w") as lf:
        r = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", os.path.join(HERE, "sta_tran.tcl")],
                           stdout=lf, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL, env=env)
    if r.returncode != 0 or not os.path.exists(cout + ".tmp"):
        raise RuntimeError(f"OpenSTA failed for {cell.name} (exit {r.returncode}); see {logp}")
    os.replace(cout + ".tmp", cout)
    slack = {}
    with open(cout) as f:
        for s in f:
            w = s.split("\t")
            if len(w) >= 2:
                raw = w[1].strip()
                slack[w[0]] = (float(raw) if raw not in ("INF", "-INF") else math.nan, raw)
    got = len(slack)
    if got != len(rows):
        raise RuntimeError(f"OpenSTA gave {got} slacks for {len(rows)} cases of {cell.name}; see {logp}")
    return slack


# ---------------------------------------------------------------------------------------------
def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0], formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", required=True, help="Liberty file under check")
    ap.add_argument("--corner", required=True, help=", ".join(
        f"{n} ({c['mos']} {c['vdd']:.2f} V {c['temp']:g} C)" for n, c in CORNERS.items()))
    ap.add_argument("--pex", default="build/pex", help="folder of the extracted netlists <cell>.spice")
    ap.add_argument("--out", required=True, help="output folder (under build/)")
    ap.add_argument("--jobs", type=int, default=None, help="parallel ngspice decks (default $JOBS or nproc)")
    ap.add_argument("--reuse", default=None, help="output folder of an earlier run at this corner: a deck whose "
                    "inputs are byte for byte those of one that ran there to its end takes its results")
    # studies only (the check's definition is the spec's steps and EARLY): fine and coarse step, fine
    # window after an edge (ps), the fine step over the whole transient, early time (ps)
    ap.add_argument("--fine", type=float, default=FINE * 1e12, help=argparse.SUPPRESS)
    ap.add_argument("--coarse", type=float, default=COARSE * 1e12, help=argparse.SUPPRESS)
    ap.add_argument("--post", type=float, default=FINE_POST * 1e12, help=argparse.SUPPRESS)
    ap.add_argument("--uniform", action="store_true", help=argparse.SUPPRESS)
    ap.add_argument("--early", type=float, default=None, help=argparse.SUPPRESS)
    ap.add_argument("--deck-copies", type=int, default=None, help=argparse.SUPPRESS)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    t_wall = time.time()
    global EARLY, DECK_COPIES
    if a.early is not None:
        EARLY = a.early * 1e-12
    if a.deck_copies:
        DECK_COPIES = a.deck_copies
    try:
        if a.corner not in CORNERS:
            raise UserError(f"--corner '{a.corner}': unknown corner ({' or '.join(CORNERS)})")
        jobs = a.jobs or int(os.environ.get("JOBS", "0") or 0) or os.cpu_count() or 1
        if jobs < 1:
            raise UserError(f"--jobs {jobs}: must be at least 1")
        if not os.path.isfile(a.lib):
            raise UserError(f"{a.lib}: no such Liberty file")
        if not shutil.which("sta"):
            raise UserError("sta (OpenSTA) must be on PATH")
        try:
            ctypes.CDLL(sta_tran_spice.LIB)
        except OSError as e:
            raise UserError(f"the ngspice shared library {sta_tran_spice.LIB} cannot be loaded ({e}); "
                            f"flow/liberty/sta_tran_spice.py runs every deck with it")
        kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
        for f in ("libs.tech/ngspice/.spiceinit", "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"):
            if not os.path.isfile(os.path.join(kit, f)):
                raise UserError(f"{os.path.join(kit, f)}: kit file missing (PDK_ROOT={os.environ.get('PDK_ROOT', '')})")
        lib, cells = read_cells(a.lib, a.corner, a.cells)
        # every input read before anything is written
        if a.reuse and not os.path.isdir(a.reuse):
            raise UserError(f"--reuse {a.reuse}: no such folder")
        steps = Steps(a.fine * 1e-12, a.coarse * 1e-12, FINE_PRE, a.post * 1e-12, a.uniform)
        runs = [CellRun(c, a.corner, a.pex, a.out, steps, reuse=a.reuse) for c in cells]
    except UserError as e:
        print(f"sta_tran: error: {e}", file=sys.stderr)
        return 2
    os.makedirs(a.out, exist_ok=True)
    for n in ("summary.tsv", "cases.tsv", "summary.tsv.tmp", "cases.tsv.tmp"):
        p = os.path.join(a.out, n)
        if os.path.exists(p):
            os.remove(p)
    print(f"sta_tran: {a.lib} corner {a.corner}: {len(runs)} cells, "
          f"{sum(len(r.refs) + len(r.cases) for r in runs)} copies, {jobs} jobs, {steps.describe()}", flush=True)
    # the largest cells first, so the tail of the run is short
    order = sorted(runs, key=lambda r: -(len(r.refs) + len(r.cases)))
    # ngspice decks on one pool of --jobs workers; each cell's rounds are driven by its own thread
    # (it only waits), the largest cells first so that their decks queue first
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs) as pool, \
            concurrent.futures.ThreadPoolExecutor(max_workers=len(order) or 1) as drivers:
        for r in order:
            r.pool = pool
        futs = [drivers.submit(r.run) for r in order]
        try:
            for fu in futs:
                fu.result()     # an ngspice failure is a crash: no summary
        except RuntimeError as e:
            ABORT.set()
            print(f"sta_tran: error: {e}; no summary written", file=sys.stderr)
            return 3
    case_lines = ["\t".join(["cell", "corner", "pin", "check", "edge", "side", "L_ps", "target_ps", "state", "placed_ps",
                             "tcq_ps", "tcq_ref_ps", "q_ok", "tran_pass", "sta_slack_ps", "sta_verdict", "agree", "note"])]
    sum_lines = ["\t".join(["cell", "corner", "result", "groups", "disagree", "copies", "copy_runs", "decks", "cpu_s", "disagreements", "decks_reused"])]
    all_ok = True
    ps = lambda x: f"{x * 1e12:.2f}" if math.isfinite(x) else "nan"
    for r in runs:
        try:
            slack = run_sta(r, a.lib, a.corner)
        except RuntimeError as e:
            print(f"sta_tran: error: {e}; no summary written", file=sys.stderr)
            return 3
        groups = {}
        for c in r.cases:
            groups.setdefault((c.pin, c.case[0], c.case[1], c.case[2]), []).append(c)
        bad = []
        for key, cs in groups.items():
            side = key[3]
            res = []
            for c in cs:
                q_ok, tcq, tref, ok = r.evaluate(c)
                s, raw = slack.get(c.cid, (math.nan, "nan"))
                placed = r.in_window(c) and math.isfinite(c.placed) and math.isfinite(s)
                verdict = ("met" if s >= 0 else "violated") if placed else "none"
                res.append((c, q_ok, tcq, tref, ok, raw, verdict, placed))
            if EXPECT[side] == "met":
                agree = all(x[7] and x[6] == "met" and x[4] for x in res)
            else:
                agree = all(x[7] and x[6] == "violated" for x in res) and any(not x[4] for x in res)
            if not agree:
                why = "not placed" if not all(x[7] for x in res) else ""
                bad.append(f"{key[0]} {key[1]} {key[2]} {side}" + (f" ({why})" if why else ""))
            for c, q_ok, tcq, tref, ok, s, verdict, placed in res:
                case_lines.append("\t".join([r.cell.name, a.corner, c.pin, c.case[0], c.case[1], side, ps(c.case[3]),
                                             ps(c.case[4]), state_name(c.ties), ps(c.placed), ps(tcq), ps(tref),
                                             str(int(q_ok)), str(int(ok)),
                                             s, verdict, str(int(agree)), c.note]))
        ok = not bad
        all_ok &= ok
        sum_lines.append("\t".join([r.cell.name, a.corner, "pass" if ok else "fail", str(len(groups)), str(len(bad)),
                                    str(len(r.refs) + len(r.cases)),
                                    str(sum(c.rounds for c in r.refs + r.cases)), str(r.decks), f"{r.cpu:.1f}", "; ".join(bad) or "-", str(r.reused)]))
        print(f"sta_tran {r.cell.name} {a.corner} {'pass' if ok else 'FAIL'}" + (f": {'; '.join(bad)}" if bad else ""), flush=True)
    for n, lines in (("cases.tsv", case_lines), ("summary.tsv", sum_lines)):
        with open(os.path.join(a.out, n + ".tmp"), "w") as f:
            f.write("\n".join(lines) + "\n")
    # cases first, the summary last: a summary exists only when everything before it was written
    os.replace(os.path.join(a.out, "cases.tsv.tmp"), os.path.join(a.out, "cases.tsv"))
    os.replace(os.path.join(a.out, "summary.tsv.tmp"), os.path.join(a.out, "summary.tsv"))
    reused = sum(r.reused for r in runs)
    print(f"sta_tran: {a.corner}: {'all cases agree' if all_ok else 'DISAGREEMENTS'}; ngspice CPU {CPU['s']:.1f} s in "
          f"{CPU['decks']} decks" + (f" ({reused} more read from {a.reuse})" if reused else "") +
          f", wall {time.time() - t_wall:.1f} s ({jobs} jobs); {a.out}/summary.tsv")
    return 0 if all_ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
