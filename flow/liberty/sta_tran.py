#!/usr/bin/env python3
"""sta_tran.py -- the Liberty setup/hold constraint tables checked by OpenSTA against transient simulation.

Usage:
  flow/liberty/sta_tran.py --lib FILE --corner CORNER [--pex build/pex] --out DIR [--jobs N] [--reuse DIR2] [CELL...]
  (CORNER: a corner of spec/evalflop.toml with a Liberty name, e.g. tt or ss; DIR2: the --out of an
  earlier run at the same corner, whose decks with byte-identical inputs are read instead of run again:
  the damaged copies of mk/statran.mk differ from the committed file in one constraint table)

Independent of the characteriser (crates/charz): this file parses the Liberty under check, writes its
own ngspice decks from the physical definition the Liberty header states, and asks OpenSTA
(flow/liberty/sta_tran.tcl) for the slack of each placed case.

Constraints. Each data pin's (`nextstate_type : "data"`) setup/hold rise/fall constraint is a table over
the data pin's transition (constrained_pin_transition) and the clock pin's (related_pin_transition), in
ns 20-80 %, its indices from its lu_table_template or from the group itself; a scalar constraint is an
error (file and line): the library states tables. A table must span its pins' transitions: its largest
data (clock) index is the data (clock) pin's max_transition, else STA would read the table beyond it.

Cases. For every flop cell (a cell with an `ff` group; all of them when no cell is named), data pin, check
(setup, hold) and edge of the data pin (rise, fall; the Liberty names a constraint by the edge of the
data pin at the check), the cases sit at the four CORNERS of that constraint's table: (smallest, largest
data transition) x (smallest, largest clock transition). At each corner the table's entry L is tested at
L + 5 ps (met side), L + 15 ps (far side: met too) and L - 5 ps (violated side) in every state of the
other data pins that passes the pin to Q (from `next_state`). The far side catches a push-out that
crosses the limit again above L (evf_etspcmux_1 tt D0 setup rise, when the Liberty had -16.3 ps: passes
at -11, fails from -3 to +7 ps). The transient decides pass/fail per state; OpenSTA decides met/violated
with the corner's transitions on the data pin (set_input_transition) and the clock
(set_clock_transition), so that it reads that very table entry. A case agrees when STA met and all
states pass, or STA violated and at least one state fails (an entry must hold in every state: it is the
worst over them).

Bench (per cell, corner and copy), the one the Liberty header states: D and CK driven by IDEAL linear
ramps directly on the pins, their 20-80 % time the corner's transition (the 0-100 % ramp lasts
transition / 0.6); Q (and QN) loads a kit sg13g2_inv_1 and 2 fF; the other data pins tied to the rails
for the state; the extracted netlist with pre_layout=0 on every MOSFET; clock period 4 ns, 50 % duty,
the circuit starts from its DC point with the clock inactive, first active edge e1 at 0.7 ns (50 %
point), measured edge e2 = e1 + 4 ns. Offsets pin to pin at 50 %: D minus CK (setup: reported as CK - D,
so both checks read as "the constraint's sense": larger = safer).
  setup, D edge rise (fall): D is 0 (1) from the start, changes a before e2;
  hold,  D edge rise (fall): D starts 1 (0), goes to 0 (1) 3 ns before e2 (1 ns after e1) and back h
         after e2;
  reference (per pin, state, clock transition and captured value, shared by the cases of both data
         transitions): D changed 3 ns before e2 and held;
  pass: Q before e2 holds the e1 value and Q at e2 + 0.9 ns holds the new one (beyond 10 %/90 % VDD),
        and the clock-to-Q at e2 (CK pin 50 % -> Q 50 %) is at most 1.10 x the reference's.
The pins are ideal sources, so a case is placed where it is meant to be: its measured offset is
checked against its window (2..8 ps on its side of L, the far side within 3 ps of L + 15), never re-run.
Time step (flow/liberty/sta_tran_spice.py, the Steps below): at most 3 ps where an edge of the bench is
at work (from 5 ps before each source ramp after e1 to a time after its end, and after e2 until Q has
crossed), at most 10 ps while the circuit settles after it, 50 ps elsewhere.

Rounds: the references first (their clock-to-Q bounds the fine window after e2 of the cases), then every
case. The three sides of a case differ only in the time of the D edge under test: they are one DUT
instance whose transient branches (a fork of the ngspice process, sta_tran_spice.py) before the earliest
of them, each branch then driving its side's D edge (the far side costs only its own end of the
transient). A deck holds up to DECK_COPIES instances of one cell with one clock and one data transition
and one check (their edges share the fine windows and forks).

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
E1 = _ps("first_edge_ps")       # first active edge (50 % point); the DC start has the clock inactive
E2 = E1 + T                     # measured edge
# hold/reference: D takes the value to capture EARLY before e2 (50 % point): 1 ns after e1, in the
# active phase after it, and before the inactive edge at e2 - T/2, so that the reference is the
# settled clock-to-Q (the D of a flop-to-flop path arrives in the previous active phase)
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
# on its side of L (the far side within FAR_TOL of its target): the pins are ideal sources, so it does
# unless the bench is wrong.
MARGIN = _ps("margin_ps")
WIN_LO, WIN_HI = _ps("window_lo_ps"), _ps("window_hi_ps")
FAR, FAR_TOL = _ps("far_ps"), _ps("far_tol_ps")
# the D ramp of a case starts at least D_GUARD after the D measurement opens (e1 + T/4) or, for hold,
# after the early change's ramp, and at most D_LATEST after e2
D_GUARD, D_LATEST = _ps("d_guard_ps"), _ps("d_latest_ps")
# Time step (flow/liberty/sta_tran_spice.py runs each deck): at most FINE within the fine windows, where an
# edge of the bench is at work (fine_windows: from FINE_PRE before each source ramp after e1, the clock's
# or a D edge's, to a time after its end: FINE_POST after the measured clock edge's and a D edge's,
# INACTIVE_POST after the inactive one's; and from the measured edge until Q has crossed, Q_POST
# after the push-out limit), within a ramp's window at least SLOW x its 0-100 % duration (a slow ramp
# moves the circuit slowly); at most COARSE within SETTLE after the end of every ramp and window (the
# circuit settling), at most QUIET elsewhere (settled, its state kept), no cap before the first ramp
# (the DC point). Step study (flow/liberty/sta_tran_step.py, reports/sta-tran.md): the clock-to-Q of
# the cases and references differ from a 1 ps step by what a 3 ps step over the whole transient gives.
FINE = _ps("max_step_ps")
COARSE = _ps("coarse_step_ps")
QUIET = _ps("quiet_step_ps")
SETTLE = _ps("settle_ps")
FINE_PRE, FINE_POST = _ps("fine_pre_ps"), _ps("fine_post_ps")
INACTIVE_POST, Q_POST = _ps("inactive_post_ps"), _ps("q_post_ps")
SLOW = _B["slow_ramp_frac"]
# Instances per deck: those of a deck share its fine windows and branch at its earliest D edge under
# test, so more of them in a deck cost more time points each, while reading the kit models is once per
# deck (reports/sta-tran.md, instances per deck: 4 cost least of 2, 3, 4, 6, 8 and 12)
DECK_COPIES = 4
SPICE_RUNNER = os.path.join(HERE, "sta_tran_spice.py")


def ramp(slew):
    """0-100 % duration of an ideal linear ramp whose 20-80 % time is `slew`."""
    return slew / (SLEW_HI - SLEW_LO)


class Steps:
    """The time-step schedule of a run (the check's: the defaults). uniform: FINE over the whole transient,
    the reference of the step study (flow/liberty/sta_tran_step.py), which also varies the rest: a fine
    window at e1 (first_edge) or at the early D change (early), none at the inactive clock edge
    (inactive=False), a cap before the first ramp (free_start=False), coarse steps everywhere outside the
    windows (quiet=None), ngspice's trtol."""

    def __init__(self, fine=FINE, coarse=COARSE, quiet=QUIET, settle=SETTLE, pre=FINE_PRE, post=FINE_POST,
                 ipost=INACTIVE_POST, dpost=FINE_POST, qpost=Q_POST, slow=SLOW, uniform=False, first_edge=False,
                 early=False, inactive=True, free_start=True, trtol=None):
        self.fine, self.coarse, self.quiet, self.settle, self.uniform = fine, coarse, quiet, settle, uniform
        self.pre, self.post, self.ipost, self.dpost, self.qpost, self.slow = pre, post, ipost, dpost, qpost, slow
        # Not at e1 nor at the early D change (hold cases, references): the state they set is driven
        # for the half period after them (Q) or written again before e2 (the master at the inactive edge),
        # and a window there moves no figure (step study)
        self.first_edge, self.early, self.inactive, self.free_start = first_edge, early, inactive, free_start
        self.trtol = trtol

    @staticmethod
    def parse(text):
        """A schedule from its name (the step study's, flow/liberty/sta_tran_step.py): uN (N ps over the
        whole transient) or w (the check's) with any of fine=, coarse=, pre=, post=, ipost=, dpost=, qpost=,
        quiet=, settle= (ps; quiet=none: coarse everywhere), e1=, early=, inactive=, free= (0/1), trtol=,
        slow= changed, joined by +."""
        if text.startswith("u"):
            f = float(text[1:]) * 1e-12
            return Steps(fine=f, coarse=f, quiet=f, uniform=True, free_start=False)
        name, _, opts = text.partition(":")
        if name != "w":
            raise ValueError(f"schedule '{text}': uN or w[:key=value+...]")
        kw = {}
        flags = {"e1": "first_edge", "early": "early", "inactive": "inactive", "free": "free_start"}
        for o in filter(None, opts.split("+")):
            k, _, v = o.partition("=")
            if k in ("fine", "coarse", "pre", "post", "quiet", "settle", "dpost", "ipost", "qpost"):
                kw[k] = float(v) * 1e-12 if v != "none" else None
            elif k in flags:
                kw[flags[k]] = v == "1"
            elif k in ("trtol", "slow"):
                kw[k] = float(v)
            else:
                raise ValueError(f"schedule '{text}': unknown key {k}")
        return Steps(**kw)

    def describe(self):
        if self.uniform:
            return f"max step {self.fine * 1e12:g} ps"
        return (f"max step {self.fine * 1e12:g} ps where an edge is at work, {self.coarse * 1e12:g} ps "
                f"while the circuit settles, {self.quiet * 1e12 if self.quiet else self.coarse * 1e12:g} ps elsewhere")

    def regions(self, copies, q_end):
        """(default cap, [(start, end, cap)]): the largest step at a time is the smallest cap of the regions
        that hold it, the default cap outside every region (math.inf: ngspice's own step)."""
        if self.uniform:
            return self.fine, []
        regs = fine_windows(copies, self, q_end)
        default = self.coarse
        if self.quiet is not None:
            default = self.quiet
            ends = sorted({t + r / 2 for t, r in source_ramps(copies)} | {b for _, b, _ in regs})
            regs += [(t, t + self.settle, self.coarse) for t in ends]
        if self.free_start:
            # nothing moves before the first ramp: ngspice's own step there, the default cap after it
            t0 = min(t - r / 2 for t, r in source_ramps(copies))
            regs += [(0.0, t0, math.inf), (t0, TSTOP, default)]
        return default, regs


CHECKS = ("setup", "hold")
EDGES = ("rise", "fall")
SIDES = ("met", "far", "viol")
# what STA must say on each side (the far side is a second met case)
EXPECT = {"met": "met", "far": "met", "viol": "violated"}
TARGET = {"met": MARGIN, "far": FAR, "viol": -MARGIN}
# the table variables of a constraint (Liberty): the data pin's transition and the clock pin's
VAR_DATA, VAR_CLOCK = "constrained_pin_transition", "related_pin_transition"

class UserError(Exception):
    """Bad input: reported as a clear message (file and line), exit 2, nothing written."""


# ---------------------------------------------------------------------------------------------
# Liberty: a small parser (groups, simple and complex attributes, with line numbers).
# ---------------------------------------------------------------------------------------------
class Group:
    def __init__(self, kind, args, line):
        self.kind, self.args, self.line = kind, args, line
        self.attrs = {}      # simple attributes: name -> (value, line)
        self.complex = []    # complex attributes: (name, [args], line, last line)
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
                    group.complex.append((name, args, ln, toks[i - 1][1]))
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




def numbers(args, where):
    """The numbers of a complex attribute's quoted arguments ("0.1, 0.2", "0.3, ...")."""
    out = []
    for a in args:
        for x in a.split(","):
            x = x.strip()
            if not x:
                continue
            try:
                out.append(float(x))
            except ValueError:
                raise UserError(f"{where}: '{x}' is not a number")
    return out


class Template:
    """An lu_table_template: which table variable is which index, and the indices (library units)."""

    def __init__(self, g, path):
        self.name, self.line = g.args[0] if g.args else "", g.line
        self.vars = [g.attr(f"variable_{k}") for k in (1, 2, 3)]
        self.index = {}
        for name, args, ln, _ in g.complex:
            m = re.fullmatch(r"index_([123])", name)
            if m:
                self.index[int(m.group(1))] = numbers(args, f"{path}:{ln}")


def read_templates(lib, path):
    return {t.name: t for t in (Template(g, path) for g in lib.sub("lu_table_template"))}


class Constraint:
    """One constraint table: data transitions (rows), clock transitions (columns) and entries, in
    seconds; `line` is the values line, `group_line` the constraint group's."""

    def __init__(self, pin, check, edge, d_idx, ck_idx, vals, line, group_line):
        self.pin, self.check, self.edge = pin, check, edge
        self.d_idx, self.ck_idx, self.vals, self.line, self.group_line = d_idx, ck_idx, vals, line, group_line

    def corners(self):
        """The table's corners: [(data transition, clock transition, entry)], the smallest first; a
        table of one point along a variable has two corners (one, when it is one point along both)."""
        out = []
        for i in sorted({0, len(self.d_idx) - 1}):
            for j in sorted({0, len(self.ck_idx) - 1}):
                out.append((self.d_idx[i], self.ck_idx[j], self.vals[i][j]))
        return out


def read_table(g, templates, scale, where, path):
    """The constraint table of group g (rise_constraint or fall_constraint): its data and clock indices
    and its entries as rows over the data transition, all in seconds. `where` names the group."""
    if not g.args or g.args[0] == "scalar":
        raise UserError(f"{path}:{g.line}: {where}: a scalar constraint; the library states constraint tables "
                        f"over the data pin's and the clock pin's transition ({VAR_DATA}, {VAR_CLOCK})")
    t = templates.get(g.args[0])
    if t is None:
        raise UserError(f"{path}:{g.line}: {where}: no lu_table_template ({g.args[0]}) in the library")
    vs = [v for v in t.vars if v]
    if sorted(vs) != sorted([VAR_DATA, VAR_CLOCK]) or t.vars[2]:
        raise UserError(f"{path}:{t.line}: lu_table_template ({t.name}) of {where}: variables {', '.join(vs) or 'none'}; "
                        f"a constraint table over {VAR_DATA} and {VAR_CLOCK} expected")
    idx = dict(t.index)
    for name, args, ln, _ in g.complex:
        m = re.fullmatch(r"index_([12])", name)
        if m:
            idx[int(m.group(1))] = numbers(args, f"{path}:{ln}")
    for k in (1, 2):
        if not idx.get(k):
            raise UserError(f"{path}:{g.line}: {where}: no index_{k} (neither in the group nor in {t.name})")
        if any(b <= a for a, b in zip(idx[k], idx[k][1:])):
            raise UserError(f"{path}:{g.line}: {where}: index_{k} is not increasing ({idx[k]})")
        if idx[k][0] <= 0:
            raise UserError(f"{path}:{g.line}: {where}: index_{k} starts at {idx[k][0]:g}, not a transition")
    vals = [c for c in g.complex if c[0] == "values"]
    if len(vals) != 1:
        raise UserError(f"{path}:{g.line}: {where}: {len(vals)} values attributes (one expected)")
    _, args, ln, _ = vals[0]
    rows = [numbers([a], f"{path}:{ln}") for a in args]
    n1, n2 = len(idx[1]), len(idx[2])
    if len(rows) != n1 or any(len(r) != n2 for r in rows):
        raise UserError(f"{path}:{ln}: {where}: values has {len(rows)} rows of {'/'.join(str(len(r)) for r in rows)} "
                        f"entries; index_1 x index_2 is {n1} x {n2}")
    if t.vars[0] == VAR_CLOCK:
        # variable_1 the clock: rows over the clock transition; stored as rows over the data transition
        rows = [list(r) for r in zip(*rows)]
        idx = {1: idx[2], 2: idx[1]}
    sc = lambda xs: [x * scale for x in xs]
    return sc(idx[1]), sc(idx[2]), [sc(r) for r in rows], ln
class FlopCell:
    """What the check takes from the Liberty for one flop cell."""

    def __init__(self, name, group, path, scale, templates, default_max_tr=None):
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
        # every pin's max_transition (its own, else the library's default), seconds and line
        maxtr = {}
        for p in group.sub("pin"):
            a = p.attrs.get("max_transition") or default_max_tr
            if a:
                try:
                    maxtr[p.args[0]] = (float(a[0]) * scale, a[1])
                except ValueError:
                    raise UserError(f"{path}:{a[1]}: max_transition '{a[0]}' is not a number")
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
                    where = f"cell {name} pin {pn} {tt} {edge}_constraint"
                    d_idx, ck_idx, vals, ln = read_table(g, templates, scale, where, path)
                    key = (pn, chk, edge)
                    if key in self.cons:
                        raise UserError(f"{path}:{g.line}: cell {name} pin {pn}: {tt} {edge}_constraint given twice")
                    # the table spans each pin's transitions: beyond its last index STA would extrapolate
                    for idx, p, what in ((d_idx, pn, "data"), (ck_idx, self.clock, "clock")):
                        mt = maxtr.get(p)
                        if mt is not None and abs(idx[-1] - mt[0]) > 1e-6 * scale:
                            raise UserError(f"{path}:{g.line}: {where}: its largest {what} transition "
                                            f"{idx[-1] / scale:g} is not the max_transition {mt[0] / scale:g} of pin {p} "
                                            f"(line {mt[1]}): the table must span the pin's transitions")
                    self.cons[key] = Constraint(pn, chk, edge, d_idx, ck_idx, vals, ln, g.line)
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
    templates = read_templates(lib, path)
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
        cells.append(FlopCell(n, groups[n], path, scale, templates, lib.attrs.get("default_max_transition")))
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


def slew_name(ds, cs):
    """A table corner as the summary names it: data and clock transition (ps)."""
    return f"d={ds * 1e12:g} ck={cs * 1e12:g}"


class Copy:
    """One DUT instance in a deck: a reference (kind 'ref', captured value v, clock transition cs) or a
    case at the table corner (data transition ds, clock transition cs)."""

    def __init__(self, cid, kind, pin, ties, invert, v, ds, cs, case=None):
        self.cid, self.kind, self.pin, self.ties, self.invert, self.v = cid, kind, pin, ties, invert, v
        self.ds, self.cs = ds, cs
        self.case = case        # (check, edge, side, L, target) for a case
        self.d50 = None         # 50 % time of the D edge under test (case) [s]
        self.tested = False     # the D edge under test is placed (inside the bench)
        self.m = {}             # results of the last run of this copy
        self.rounds = 0
        self.placed = math.nan
        self.note = ""


def build_copies(cell):
    """The references and cases of a cell. A reference's D changes 3 ns before e2 and is held: settled
    by e2, so one reference (at the smallest data transition of the pin's tables) serves the cases of
    every data transition with its clock transition (reports/sta-tran.md, shared references)."""
    refs, cases = [], []
    for pin in cell.data:
        cons = [cell.cons[(pin, chk, edge)] for chk in CHECKS for edge in EDGES]
        ref_ds = min(c.d_idx[0] for c in cons)
        ref_cs = sorted({cs for c in cons for _, cs, _ in c.corners()})
        for ties, inv in cell.states(pin):
            for cs in ref_cs:
                for v in (1, 0):
                    refs.append(Copy(f"r{len(refs)}", "ref", pin, ties, inv, v, ref_ds, cs))
            for con in cons:
                chk, edge = con.check, con.edge
                # captured value at e2: setup rise/hold fall capture 1, setup fall/hold rise 0
                v = 1 if (chk == "setup") == (edge == "rise") else 0
                for ds, cs, L in con.corners():
                    for side in SIDES:
                        cases.append(Copy(f"c{len(cases)}", "case", pin, ties, inv, v, ds, cs,
                                          (chk, edge, side, L, L + TARGET[side])))
    return refs, cases


def pwl_points(initial, events, slew, vdd):
    """Ideal source on a pin: [(t, v)] from events (50 % time, level) as linear ramps of 20-80 % time
    `slew`."""
    r = ramp(slew)
    lv = lambda b: vdd if b else 0.0
    # times on a 0.1 fs grid: one time reached along two sums (a 50 % point and a half ramp) is one
    # number, not two a rounding apart (ngspice cannot step between breakpoints that close)
    q = lambda t: round(t, 16)
    pts = [(0.0, lv(initial))]
    cur = initial
    for t, b in sorted(events):
        if b == cur:
            continue
        pts.append((q(t - r / 2), lv(cur)))
        pts.append((q(t + r / 2), lv(b)))
        cur = b
    return pts


def pwl(initial, events, slew, vdd):
    # times as Python writes a float back (repr): the deck's breakpoints are the very numbers of
    # waves.tsv's corners, where sta_tran_spice.py ends steps
    return "PWL(" + " ".join(f"{t!r} {v:.4f}" for t, v in pwl_points(initial, events, slew, vdd)) + ")"


# The branches of a case instance, the side whose D edge under test comes last first: the trunk (branch 0)
# runs the longest shared transient, each other side forks from it before its edge (sta_tran_spice.py)
SIDE_ORDER = {"setup": ("viol", "met", "far"), "hold": ("far", "met", "viol")}


class Inst:
    """One DUT instance of a deck: a reference (one branch), or the three sides of one (pin, state, check,
    edge, table corner), branch k the case of SIDE_ORDER[check][k]."""

    def __init__(self, copies):
        self.branches = copies
        c = copies[0]
        self.cid, self.kind, self.pin, self.ties, self.cs, self.ds = c.cid, c.kind, c.pin, c.ties, c.cs, c.ds

    def waves(self, vdd):
        """[(t, v)] of the instance's D source in each branch."""
        return [pwl_points(*d_events(c), c.ds, vdd) for c in self.branches]


def instances(copies):
    """The instances of a list of copies (every side of a case instance in it, in the order given)."""
    out, by = [], {}
    for c in copies:
        if c.kind == "ref":
            out.append(Inst([c]))
            continue
        key = (c.pin, state_name(c.ties), c.case[0], c.case[1], c.ds, c.cs)
        if key not in by:
            by[key] = {}
            out.append(key)
        by[key][c.case[2]] = c
    res = []
    for x in out:
        if isinstance(x, Inst):
            res.append(x)
        else:
            sides = by[x]
            order = SIDE_ORDER[x[2]]
            if set(sides) != set(order):
                raise ValueError(f"case instance {x} without all its sides")
            res.append(Inst([sides[k] for k in order]))
    return res


def departure(w0, w1):
    """The time up to which two waveforms agree (None: everywhere)."""
    for (t0, v0), (t1, v1) in zip(w0, w1):
        if (t0, v0) != (t1, v1):
            return min(t0, t1)
    if len(w0) != len(w1):
        return (w0 if len(w0) > len(w1) else w1)[min(len(w0), len(w1))][0]
    return None


def d_events(c):
    """(initial pin level, [(50 % time, pin level)]) of the copy's driven data pin."""
    if c.kind == "ref":
        return 1 - c.v, [(E2 - EARLY, c.v)]
    edge = [(c.d50, c.v if c.case[0] == "setup" else 1 - c.v)] if c.tested else []
    if c.case[0] == "setup":
        return 1 - c.v, edge
    # hold: from the opposite value, to the captured value early, back at the edge under test
    return 1 - c.v, [(E2 - EARLY, c.v)] + edge


def ck_events(inact):
    """[(50 % time, level)] of the clock: e1, its inactive edge, e2 (and the inactive edge after it
    when it comes before the end)."""
    ev = [(E1, 1 - inact), (E1 + T / 2, inact), (E2, 1 - inact), (E2 + T / 2, inact)]
    return [(t, b) for t, b in ev if t < TSTOP]


def source_ramps(copies):
    """[(50 % time, 0-100 % duration)] of every source ramp of a deck (clock and D)."""
    ev = []
    for cs in sorted({c.cs for c in copies}):
        ev += [(t, ramp(cs)) for t, _ in ck_events(0)]
    for c in copies:
        ev += [(t, ramp(c.ds)) for t, _ in d_events(c)[1]]
    return ev


def fine_windows(copies, steps, q_end):
    """The fine-step windows [(start, end, cap)] of a deck: from FINE_PRE before each source ramp after e1
    (the clock's from its inactive edge after e1 on, every copy's D edges) to FINE_POST after the ramp's
    end, and from the measured edge's ramp until the latest q_end(copy) (Q crossed). Not at e1: the state
    it captures is driven for the half period after it (Q) or written again before e2 (the master at the
    inactive edge, the D changes), and the step there moves no measured figure (step study). The cap is
    the fine step, within a ramp's window at least steps.slow x the ramp's duration (step study)."""
    ev = []
    for cs in sorted({c.cs for c in copies}):
        for t, _ in ck_events(0):
            if t == E1 and not steps.first_edge or t == E1 + T / 2 and not steps.inactive:
                continue
            ev.append((t, ramp(cs), steps.ipost if t == E1 + T / 2 else steps.post))
    for c in copies:
        ev += [(t, ramp(c.ds), steps.dpost) for t, _ in d_events(c)[1] if steps.early or t != E2 - EARLY]
    w = {(t - r / 2 - steps.pre, min(t + r / 2 + post, TSTOP), max(steps.fine, steps.slow * r))
         for t, r, post in ev if t - r / 2 < TSTOP}
    w.add((E2 - steps.pre, min(max(q_end(c) for c in copies), TSTOP), steps.fine))
    return sorted(w)


def write_deck(d, cell, ports, corner, insts, steps):
    """deck.cir and waves.tsv of the instances `insts` in folder d: the clock a PWL source per clock
    transition, each instance's data pin an EXTERNAL source whose waveform in each branch waves.tsv
    gives (sta_tran_spice.py)."""
    cc = CORNERS[corner]
    vdd = cc["vdd"]
    h = DELAY * vdd
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    std = os.path.join(kit, "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
    inact = 0 if cell.clock_edge == "rise" else 1
    ckdir = "RISE" if cell.clock_edge == "rise" else "FALL"
    lo, hi = SLEW_LO * vdd, SLEW_HI * vdd
    L = []
    L.append(f"* sta_tran: {cell.name}, {corner} ({cc['mos']}, {vdd} V, {cc['temp']:g} C), {len(insts)} instances")
    L.append(f".lib cornerMOSlv.lib {cc['mos']}")
    L.append(f".include {std}")
    L.append(".include dut.spice")
    L.append(f".temp {cc['temp']:g}")
    L.append(f"Vvdd vdd 0 {vdd}")
    L.append("Vvss vss 0 0")
    # one clock source per clock transition of the deck, on the pins of its instances
    ck_node = {}
    for cs in sorted({g.cs for g in insts}):
        ck_node[cs] = f"ck{len(ck_node)}"
        L.append(f"Vck{len(ck_node) - 1} {ck_node[cs]} 0 {pwl(inact, ck_events(inact), cs, vdd)}")
    saves = [f"v({n})" for n in ck_node.values()]
    waves = {}
    for g in insts:
        i = g.cid
        L.append(f"Vd_{i} d_{i} 0 external")
        waves[f"vd_{i}"] = g.waves(vdd)
        nodes = []
        for p in ports:
            if p.upper() == "VDD":
                nodes.append("vdd")
            elif p.upper() == "VSS":
                nodes.append("vss")
            elif p == cell.clock:
                nodes.append(ck_node[g.cs])
            elif p == g.pin:
                nodes.append(f"d_{i}")
            elif p in g.ties:
                nodes.append("vdd" if g.ties[p] else "vss")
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
        saves += [f"v(d_{i})", f"v(q_{i})"]
    # every corner of every branch's data waveforms as the breakpoints of a source that drives nothing:
    # ngspice ends a step on a breakpoint and starts the next at first order (as on a PWL source of its
    # own), which the external sources cannot ask for (sta_tran_spice.py ends steps on the same times)
    marks = sorted({t for g in insts for w in g.waves(vdd) for t, _ in w if t > 0})
    if marks:
        L.append("Vmarks marks 0 PWL(0 0 " + " ".join(f"{t!r} {1e-3 * (k % 2):g}" for k, t in enumerate(marks, 1)) + ")")
    L.append(".save " + " ".join(saves))
    # the maximum step is the largest cap of the schedule; sta_tran_spice.py caps each step
    caps = [x for x in [steps.fine, steps.coarse, steps.quiet] if x is not None]
    tmax = steps.fine if steps.uniform else (TSTOP if steps.free_start else max(caps))
    if steps.trtol is not None:
        L.append(f".option trtol={steps.trtol:g}")
    L.append(f".tran {steps.fine:.3e} {TSTOP:.4e} 0 {tmax:.3e}")
    td_ck = E2 - T / 4            # after the inactive edge that precedes e2, before e2's ramp
    for g in insts:
        i = g.cid
        c = g.branches[0]
        ck = ck_node[g.cs]
        qv = c.v ^ int(c.invert)  # Q after e2
        qdir = "RISE" if qv else "FALL"
        L.append(f".meas tran m_ck_{i} WHEN v({ck})={h} {ckdir}=1 TD={td_ck:.4e}")
        L.append(f".meas tran m_qx_{i} WHEN v(q_{i})={h} {qdir}=1 TD={td_ck:.4e}")
        # differences as parameters: ngspice prints WHEN results to 6 digits (10 fs at 5 ns), the
        # differences themselves to 6 significant digits
        L.append(f".meas tran m_tcq_{i} param='m_qx_{i}-m_ck_{i}'")
        L.append(f".meas tran m_qe_{i} FIND v(q_{i}) AT={E2 + OBS:.4e}")
        L.append(f".meas tran m_qp_{i} FIND v(q_{i}) AT={td_ck:.4e}")
        starts = [x.d50 - ramp(x.ds) / 2 for x in g.branches if x.kind == "case" and x.tested]
        if starts:
            # the D edge under test (in every branch its ramp starts at td_d or later) and the pin
            # transitions, as placed
            ddir = "RISE" if c.case[1] == "rise" else "FALL"
            td_d = min(starts)
            a, b = (lo, hi) if ddir == "RISE" else (hi, lo)
            L.append(f".meas tran m_dx_{i} WHEN v(d_{i})={h} {ddir}=1 TD={td_d:.4e}")
            L.append(f".meas tran m_off_{i} param='m_dx_{i}-m_ck_{i}'")
            L.append(f".meas tran m_ds_{i} TRIG v(d_{i}) VAL={a} {ddir}=1 TD={td_d:.4e} TARG v(d_{i}) VAL={b} {ddir}=1 TD={td_d:.4e}")
            a, b = (lo, hi) if ckdir == "RISE" else (hi, lo)
            L.append(f".meas tran m_cks_{i} TRIG v({ck}) VAL={a} {ckdir}=1 TD={td_ck:.4e} TARG v({ck}) VAL={b} {ckdir}=1 TD={td_ck:.4e}")
    L.append(".end")
    with open(os.path.join(d, "deck.cir"), "w") as f:
        f.write("\n".join(L) + "\n")
    # each branch forks where its waveforms first leave the trunk's (branch 0)
    nb = max(len(g.branches) for g in insts)
    forks = {0: 0.0}
    for k in range(1, nb):
        ts = [departure(w[0], w[k]) for w in waves.values() if len(w) > k]
        ts = [t for t in ts if t is not None]
        forks[k] = min(ts) if ts else E2
    corners = sorted({t for cs in ck_node for t, _ in pwl_points(inact, ck_events(inact), cs, vdd)})
    with open(os.path.join(d, "waves.tsv"), "w") as f:
        for k in sorted(forks):
            f.write(f"fork\t{k}\t{forks[k]!r}\n")
        f.write("corners\t" + " ".join(f"{t!r}" for t in corners) + "\n")
        for name, w in waves.items():
            for k, pts in enumerate(w):
                f.write(f"wave\t{name}\t{k}\t" + " ".join(f"{t!r} {v!r}" for t, v in pts) + "\n")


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


def write_inputs(rundir, regions):
    """Beside deck.cir and dut.spice: the kit .spiceinit (one thread: decks run in parallel) and
    steps.tsv (the schedule's caps, Steps.regions, for sta_tran_spice.py)."""
    kit = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2")
    with open(os.path.join(kit, "libs.tech/ngspice/.spiceinit")) as f:
        init = f.read()
    with open(os.path.join(rundir, ".spiceinit"), "w") as f:
        f.write(init + "\n* sta_tran: decks run in parallel, one thread each\nset num_threads=1\n" + simcount.SPICEINIT_ACCT)
    default, regs = regions
    with open(os.path.join(rundir, "steps.tsv"), "w") as f:
        f.write(f"{default:.6e}\n" + "".join(f"{a:.6e}\t{b:.6e}\t{c:.6e}\n" for a, b, c in regs))


RUN_INPUTS = ("deck.cir", "dut.spice", ".spiceinit", "steps.tsv", "waves.tsv")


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
    """The deck of rundir (write_deck, write_inputs) in ngspice (sta_tran_spice.py), in its own process
    and the forks of its branches. Returns ([meas of each branch], cpu s: the runner's and its forks');
    a run that ended leaves run.ok (its CPU s)."""
    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=os.environ.get("PDK_ROOT", "/opt/pdk"), OMP_NUM_THREADS="1")
    logp = os.path.join(rundir, "deck.cir.log")
    errp = os.path.join(rundir, "deck.cir.err")
    # the .meas results in deck.cir.log (branch k: deck.bk.cir.log), ngspice's messages (e.g. a
    # measurement not found) in deck.cir.err
    with open(os.path.join(rundir, "run.log"), "w") as rf:
        p = subprocess.Popen([sys.executable, "-S", SPICE_RUNNER, rundir], stdout=rf, stderr=subprocess.STDOUT,
                             stdin=subprocess.DEVNULL, env=env)
        # wait4 gives this child's CPU time (user + system), with that of its forks, which it waited for
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)
    cpu = ru.ru_utime + ru.ru_stime
    with _cpu_lock:
        CPU["s"] += cpu
        CPU["decks"] += 1
    pts = 0
    if os.path.exists(os.path.join(rundir, "points.tsv")):
        with open(os.path.join(rundir, "points.tsv")) as f:
            pts = sum(int(ln.split("\t")[1]) for ln in f if ln.strip())
    # the deck's accepted time points: the trunk's, and each branch's after its fork
    simcount.record_count(os.path.join(rundir, "deck.cir"), pts)
    if p.returncode != 0:
        raise RuntimeError(f"ngspice failed (exit {p.returncode}) in {rundir}; see {logp}, {errp} and run.log")
    with open(os.path.join(rundir, "run.ok"), "w") as f:
        f.write(f"{cpu:.3f}\n")
    return read_branches(rundir), cpu


def read_branches(rundir):
    """[meas] of each branch of a run folder (deck.cir.log, deck.b1.cir.log, ...)."""
    out = []
    for k in itertools.count():
        n = os.path.join(rundir, "deck.cir.log" if k == 0 else f"deck.b{k}.cir.log")
        if not os.path.exists(n):
            return out
        with open(n, errors="replace") as f:
            out.append(parse_meas(f.read()))


# ---------------------------------------------------------------------------------------------
# One cell: the references, then the cases.
# ---------------------------------------------------------------------------------------------
def deck_groups(copies, n):
    """Copies in decks of instances (instances: a reference, or the three sides of a case): one clock and
    one data transition per deck (their edges share the fine windows), setup cases apart from hold cases
    (a deck's branches fork before its earliest D edge under test: a setup case's comes before e2, a hold
    case's about e2), in the order given (one pin and state together), at most n instances to a deck, the
    instances of one key split into equal parts. The key does not depend on the constraint's value: a
    damaged copy of the Liberty has the same decks, its other decks read from the corner's run."""
    groups = {}
    for g in instances(copies):
        groups.setdefault((g.cs, g.ds, g.branches[0].case[0] if g.kind == "case" else ""), []).append(g)
    out = []
    for key in sorted(groups):
        g = groups[key]
        k = -(-len(g) // n)
        size = -(-len(g) // k)
        out += [g[i:i + size] for i in range(0, len(g), size)]
    return out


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
        self._ref = {(r.pin, state_name(r.ties), r.cs, r.v): r for r in self.refs}
        self.cpu = 0.0
        self.decks = 0
        self.reused = 0
        self._lock = threading.Lock()

    def ref_of(self, c, v=None):
        """The reference of a copy: same pin, state and clock transition, captured value v (the copy's)."""
        return self._ref[(c.pin, state_name(c.ties), c.cs, c.v if v is None else v)]

    def q_end(self, c):
        """Until when the measured edge's fine window must last for copy c: its Q crossing, at most the
        push-out limit x the reference clock-to-Q after the CK pin, then FINE_POST; a reference (its
        clock-to-Q not known yet) to the end."""
        if c.kind == "ref":
            return TSTOP
        rm = self.ref_of(c).m
        ck, tref = rm.get("ck", math.nan), rm.get("tcq", math.nan)
        if not (math.isfinite(ck) and math.isfinite(tref)):
            return TSTOP
        return ck + PUSH * tref + self.steps.qpost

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

    def _deck(self, name, insts):
        d = os.path.join(self.dir, name)
        os.makedirs(d, exist_ok=True)
        with open(os.path.join(d, "dut.spice"), "w") as f:
            f.write(self.dut)
        copies = [c for g in insts for c in g.branches]
        write_deck(d, self.cell, self.ports, self.corner, insts, self.steps)
        write_inputs(d, self.steps.regions(copies, self.q_end))
        src = self._reusable(input_key(d)) if self.reuse_dir else None
        if src:
            # the same inputs ran to their end in the earlier run: its results are this deck's
            for n in os.listdir(src):
                if re.fullmatch(r"deck(\.b\d+)?\.cir\.(log|err)|points\.tsv", n):
                    shutil.copyfile(os.path.join(src, n), os.path.join(d, n))
            with open(os.path.join(d, "reused.txt"), "w") as f:
                f.write(f"results of {src} (the same inputs)\n")
            ms, cpu = read_branches(d), None
        else:
            ms, cpu = run_ngspice(d)
        for g in insts:
            for k, c in enumerate(g.branches):
                m = ms[k] if k < len(ms) else {}
                c.m = {x[len("m_"):-len(g.cid) - 1]: v for x, v in m.items() if x.endswith("_" + g.cid)}
                c.rounds += 1
        return cpu

    def run_decks(self, name, copies):
        """The copies in decks of instances (deck_groups), run in parallel on the shared pool (at most
        --jobs ngspice at once)."""
        if ABORT.is_set():
            raise RuntimeError("stopped after a failed run")
        futs = [self.pool.submit(self._deck, f"{name}_{k}", ch) for k, ch in enumerate(deck_groups(copies, DECK_COPIES))]
        for fu in futs:
            cpu = fu.result()
            if cpu is None:
                self.reused += 1
            else:
                self.cpu += cpu
                self.decks += 1

    def measure(self, c):
        """Placed offset in the constraint's sense (setup: CK - D, hold: D - CK)."""
        off = c.m.get("off", math.nan)       # D pin 50 % minus CK pin 50 %
        c.placed = -off if c.case[0] == "setup" else off

    def feasible(self, c):
        """The D edge under test must fall inside the bench: its ramp starts after the D measurement
        opens (e1 + T/4) and, for hold, after the early change's ramp; before e2 + D_LATEST. Else the
        case is not placed."""
        r = ramp(c.ds)
        lo = E1 + T / 4 + D_GUARD if c.case[0] == "setup" else E2 - EARLY + r / 2 + D_GUARD
        start = c.d50 - r / 2
        if lo <= start <= E2 + D_LATEST:
            return True
        c.note = (f"not placed: {c.case[0]} {c.case[1]} at L {TARGET[c.case[2]] * 1e12:+g} ps needs the D ramp to "
                  f"start at {start * 1e9:.4f} ns, outside the bench ({lo * 1e9:.4f}..{(E2 + D_LATEST) * 1e9:.4f} ns)")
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
        # round 0: the references (clock-to-Q, which bounds the cases' fine window after e2)
        self.run_decks("r0", self.refs)
        # round 1: every case, its D edge placed on the pin (an ideal source) at the target offset from
        # the CK pin's 50 % point, which is e2 itself
        for c in self.cases:
            chk, target = c.case[0], c.case[4]
            c.d50 = E2 - target if chk == "setup" else E2 + target
            c.tested = self.feasible(c)
        # every case runs (a side outside the bench keeps D still in its branch, and is not placed)
        self.run_decks("r1", self.cases)
        for c in self.cases:
            if not c.tested:
                continue
            self.measure(c)
            if not self.in_window(c) and not c.note:
                if c.case[2] == "far":
                    need = f"{(FAR - FAR_TOL) * 1e12:g}..{(FAR + FAR_TOL) * 1e12:g} ps above"
                else:
                    need = f"{WIN_LO * 1e12:g}..{WIN_HI * 1e12:g} ps {'above' if c.case[2] == 'met' else 'below'}"
                c.note = f"not placed: measured {c.placed * 1e12:.2f} ps, needs {need} L = {c.case[3] * 1e12:.2f} ps"

    def evaluate(self, c):
        """(q_ok, tcq, tcq_ref, pass) of a case or reference copy."""
        vdd = CORNERS[self.corner]["vdd"]
        qv = c.v ^ int(c.invert)
        qe, qp = c.m.get("qe", math.nan), c.m.get("qp", math.nan)
        new_ok = qe > HIGH * vdd if qv else qe < LOW * vdd
        old_ok = qp < LOW * vdd if qv else qp > HIGH * vdd
        q_ok = new_ok and old_ok
        tcq = c.m.get("tcq", math.nan)
        ref = self.ref_of(c) if c.kind == "case" else c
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
    """One OpenSTA run per cell: every placed case's slack (ps) of its own check alone, with the
    transitions of its table corner on the data pin and the clock."""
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
        rows.append(f"{c.cid}\t{c.pin}\t{c.case[0]}\t{c.case[1]}\t{c.placed * 1e12:.6f}\t{c.ds * 1e12:.6f}\t"
                    f"{c.cs * 1e12:.6f}\t{c.cs * 1e12:.6f}")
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
    # studies only (the check's definition is the spec's schedule): another time-step schedule (a name of
    # Steps.parse), instances per deck
    ap.add_argument("--schedule", default=None, help=argparse.SUPPRESS)
    ap.add_argument("--deck-copies", type=int, default=None, help=argparse.SUPPRESS)
    ap.add_argument("cells", nargs="*")
    a = ap.parse_args(argv)
    t_wall = time.time()
    global DECK_COPIES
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
        steps = Steps()
        if a.schedule:
            try:
                steps = Steps.parse(a.schedule)
            except ValueError as e:
                raise UserError(str(e))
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
    case_lines = ["\t".join(["cell", "corner", "pin", "check", "edge", "d_slew_ps", "ck_slew_ps", "side", "L_ps",
                             "target_ps", "state", "placed_ps", "d_slew_meas_ps", "ck_slew_meas_ps", "tcq_ps",
                             "tcq_ref_ps", "q_ok", "tran_pass", "sta_slack_ps", "sta_verdict", "agree", "note"])]
    sum_lines = ["\t".join(["cell", "corner", "result", "groups", "disagree", "copies", "copy_runs", "decks", "cpu_s",
                            "disagreements", "decks_reused"])]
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
            groups.setdefault((c.pin, c.case[0], c.case[1], c.ds, c.cs, c.case[2]), []).append(c)
        bad = []
        for key, cs in groups.items():
            side = key[5]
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
                bad.append(f"{key[0]} {key[1]} {key[2]} {slew_name(key[3], key[4])} {side}" + (f" ({why})" if why else ""))
            for c, q_ok, tcq, tref, ok, s, verdict, placed in res:
                case_lines.append("\t".join([r.cell.name, a.corner, c.pin, c.case[0], c.case[1], f"{c.ds * 1e12:g}",
                                             f"{c.cs * 1e12:g}", side, ps(c.case[3]), ps(c.case[4]), state_name(c.ties),
                                             ps(c.placed), ps(c.m.get("ds", math.nan)), ps(c.m.get("cks", math.nan)),
                                             ps(tcq), ps(tref), str(int(q_ok)), str(int(ok)),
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
