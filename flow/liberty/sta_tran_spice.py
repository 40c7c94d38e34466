#!/usr/bin/env python3
"""sta_tran_spice.py -- one ngspice transient of flow/liberty/sta_tran.py with a time-dependent maximum step,
branched into copies of itself where its cases part.

Usage (sta_tran.py runs it in the deck's folder, one process per deck):
  python3 -S flow/liberty/sta_tran_spice.py DIR
DIR holds deck.cir (its .tran maximum step is the largest of the schedule; its data pins driven by
EXTERNAL voltage sources), dut.spice, the kit's .spiceinit, steps.tsv and waves.tsv.
  steps.tsv: the default maximum step on its first line, then one "start end cap" line per region
    (seconds; cap inf: ngspice's own step); the maximum step at a time is the smallest cap of the
    regions that hold it, the default outside every region.
  waves.tsv: "fork<TAB>branch<TAB>time" lines, one per branch (branch 0 forks at no time), a
    "corners<TAB>t0 t1 ..." line (the corners of the deck's PWL sources), then one
    "wave<TAB>source<TAB>branch<TAB>t0 v0 t1 v1 ..." line per external source and branch: its piecewise
    linear waveform (seconds, volts), the last value held. The branches agree up to their fork times.
Writes DIR/deck.cir.log for branch 0 and DIR/deck.b<k>.cir.log for branch k (ngspice's output: the
.meas results and the statistics), their .err beside them (ngspice's messages), and DIR/points.tsv
("branch<TAB>accepted time points" of each branch after its fork, branch 0 from the start); exit 0 when
every branch ran to its end, 1 when one did not, 2 when the ngspice shared library cannot be loaded.

Why a shared library: the ngspice program takes one maximum step for the whole transient, and the check
needs it fine only where an edge of the bench is at work (flow/liberty/sta_tran.py, fine_windows); before
each step ngspice asks the caller for the step size (ngSpice_Init_Sync, GetSyncData), which caps it here.
The same ngspice (the library beside the ngspice program) runs the same deck.
Why branches: the cases of a deck (the met, far and violated sides of its constraints) differ only in
the time of the data edge under test; the transient up to the earliest of them is one, and each branch
is a fork of this process at its fork time, in which the external sources take that branch's waveforms
(GetVSRCData) and the transient goes on to its end. A step ends on every corner of the waveforms (as
ngspice ends one on a PWL source's), and on every fork time.

Standard library only, and no spec: it starts once per deck."""
import bisect
import ctypes
import math
import os
import sys

LIB = os.environ.get("STA_TRAN_LIBNGSPICE", "libngspice.so.0")


def load_steps(path):
    with open(path) as f:
        rows = [ln.split() for ln in f if ln.strip()]
    default = float(rows[0][0])
    regs = sorted((float(a), float(b), float(c)) for a, b, c in rows[1:])
    return default, regs


def load_waves(path):
    """({branch: fork time}, [PWL corners], {source (lower case): {branch: [(t, v)]}})."""
    forks, pwl, waves = {}, [], {}
    with open(path) as f:
        for ln in f:
            w = ln.rstrip("\n").split("\t")
            if w[0] == "fork":
                forks[int(w[1])] = float(w[2])
            elif w[0] == "corners":
                pwl = [float(x) for x in w[1].split()]
            elif w[0] == "wave":
                x = [float(v) for v in w[3].split()]
                waves.setdefault(w[1].lower(), {})[int(w[2])] = list(zip(x[0::2], x[1::2]))
    return forks, pwl, waves


def value(pts, t):
    """A piecewise linear waveform at time t (the first value before it, the last after it)."""
    if t <= pts[0][0]:
        return pts[0][1]
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (t - t0) / (t1 - t0)
    return pts[-1][1]


def cap_step(t, dl, default, regs):
    """The step from t: at most the cap that holds at t; a step that would enter a region of a smaller
    cap ends at its start (or, when that start is less than the cap away, takes the cap)."""
    cap = None
    for a, b, c in regs:
        if a <= t < b:
            cap = c if cap is None else min(cap, c)
    dl = min(dl, default if cap is None else cap)
    for a, b, c in regs:
        if t < a < t + dl and c < dl:
            dl = c if a - t < c else a - t
    return dl


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    d = argv[0]
    os.chdir(d)   # the kit .spiceinit of the run folder is read from here
    default, regs = load_steps("steps.tsv")
    forks, pwl, waves = load_waves("waves.tsv") if os.path.exists("waves.tsv") else ({0: 0.0}, [], {})
    try:
        ng = ctypes.CDLL(LIB)
    except OSError as e:
        print(f"sta_tran_spice: cannot load the ngspice shared library {LIB} ({e})", file=sys.stderr)
        return 2
    tstop = None
    with open("deck.cir") as f:
        for ln in f:
            w = ln.split()
            if w and w[0].lower() == ".tran":
                tstop = float(w[2])
    if tstop is None:
        print("sta_tran_spice: deck.cir has no .tran line", file=sys.stderr)
        return 1
    # the branches still to fork, latest first; the corners of every waveform a step must end on
    todo = sorted((t, b) for b, t in forks.items() if b != 0)
    st = {"aborted": False, "branch": 0, "points": 0, "at_fork": 0, "children": [],
          "out": open("deck.cir.log", "w"), "err": open("deck.cir.err", "w")}

    # Where a step ends: every corner of every branch's waveforms (the deck holds them all as breakpoints
    # of a PWL source, so that ngspice ends a step on them and starts the next at first order) and of the
    # other PWL sources: ngspice ends a step on these itself, but a cap that cut its step would end it a
    # rounding short of one, and the next step would be too small to take
    st["corners"] = sorted({t for w in waves.values() for pts in w.values() for t, _ in pts} | set(pwl))
    marks = sorted({t for t, _ in todo})

    def send_char(s, ident, user):
        s = s.decode(errors="replace")
        if s.startswith("stderr "):
            st["err"].write(s[7:] + "\n")
            # a measurement not found is reported too, and is no failure
            if any(x in s for x in ("aborted", "interrupted", "circuits loaded")):
                st["aborted"] = True
        else:
            st["out"].write((s[7:] if s.startswith("stdout ") else s) + "\n")
        return 0

    def send_stat(s, ident, user):
        return 0

    def controlled_exit(status, unload, quit_, ident, user):
        st["aborted"] = st["aborted"] or status != 0
        return 0

    def get_vsrc(pv, t, name, ident, user):
        w = waves.get(name.decode().lower())
        pv[0] = value(w.get(st["branch"], w.get(0)), t) if w else 0.0
        return 0

    def fork_due(t):
        """Fork every branch whose time has come (t, a time point, at or less than a femtosecond before it)."""
        while todo and todo[0][0] - t <= 1e-15:
            _, b = todo.pop(0)
            for f in (st["out"], st["err"]):
                f.flush()
            pid = os.fork()
            if pid == 0:
                # the branch: its own logs and waveforms, no branches of its own to fork
                st["out"], st["err"] = open(f"deck.b{b}.cir.log", "w"), open(f"deck.b{b}.cir.err", "w")
                st["branch"], st["at_fork"], st["children"] = b, st["points"], []
                todo.clear()
                return
            st["children"].append((b, pid))

    # the next step goes from t to t + delta (cap_step), and ends on a waveform corner or fork time
    def get_sync(t, pdelta, olddelta, redostep, ident, loc, user):
        if loc == 0 and not redostep:
            st["points"] += 1
            fork_due(t)
        dl = cap_step(t, pdelta[0], default, regs)
        for x in (st["corners"], marks if todo else []):
            # the next corner: one less than a femtosecond ahead is reached (the time's sum of steps
            # rounds); a step that would end on it, past it or a hair short of it ends on it
            k = bisect.bisect_right(x, t + 1e-15)
            if k < len(x) and t + dl > x[k] - max(1e-15, 1e-3 * dl):
                dl = x[k] - t
        # ngspice cuts a step that would pass the final time to end 1.1 minimum steps short of it, and
        # then cannot reach it: end a step that reaches the final time on it (t + dl <= tstop exactly)
        if t + dl > tstop:
            dl = tstop - t
            while t + dl > tstop:
                dl = math.nextafter(dl, 0.0)
        pdelta[0] = dl
        return 0

    SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
    ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                      ctypes.c_void_p)
    GetVSRCData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.POINTER(ctypes.c_double), ctypes.c_double, ctypes.c_char_p,
                                   ctypes.c_int, ctypes.c_void_p)
    GetSyncData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                                   ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
    cbs = (SendChar(send_char), SendStat(send_stat), ControlledExit(controlled_exit), GetVSRCData(get_vsrc),
           GetSyncData(get_sync))
    ng.ngSpice_Init(cbs[0], cbs[1], cbs[2], None, None, None, None)
    ng.ngSpice_Init_Sync(cbs[3], None, cbs[4], None, None)
    rc = 0
    # `rusage all`: the run's statistics (its accepted time points count from the start: points.tsv has
    # each branch's own)
    for cmd in ("source deck.cir", "run", "rusage all"):
        rc |= ng.ngSpice_Command(ctypes.c_char_p(cmd.encode()))
    log = "deck.cir.log" if st["branch"] == 0 else f"deck.b{st['branch']}.cir.log"
    st["out"].close()
    st["err"].close()
    with open(log) as f:
        ran = "Accepted timepoints" in f.read()
    ok = not rc and not st["aborted"] and ran
    # the time point the branch forked at is counted in its trunk's
    own = st["points"] + 1 - st["at_fork"] if st["branch"] == 0 else st["points"] - st["at_fork"]
    with open(f"points.b{st['branch']}.tsv", "w") as f:
        f.write(f"{st['branch']}\t{own}\t{int(ok)}\n")
    if st["branch"] != 0:
        os._exit(0 if ok else 1)
    for b, pid in st["children"]:
        _, status = os.waitpid(pid, 0)
        ok = ok and os.waitstatus_to_exitcode(status) == 0
    with open("points.tsv", "w") as f:
        for b in sorted(forks):
            if not os.path.exists(f"points.b{b}.tsv"):
                ok = False
                continue
            with open(f"points.b{b}.tsv") as g:
                f.write(g.read())
            os.remove(f"points.b{b}.tsv")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
