#!/usr/bin/env python3
"""sta_tran_spice.py -- one ngspice transient of flow/liberty/sta_tran.py with a time-dependent maximum step.

Usage (sta_tran.py runs it in the deck's folder, one process per deck):
  python3 -S flow/liberty/sta_tran_spice.py DIR
DIR holds deck.cir (its .tran maximum step is the coarse step), dut.spice, the kit's .spiceinit and
steps.tsv: the fine maximum step on its first line, then one "start end" line per fine window (seconds).
Writes DIR/deck.cir.log (ngspice's output: the .meas results and the accepted time points) and
DIR/deck.cir.err (its messages); exit 0 when the transient ran to its end, 1 when it did not, 2 when the
ngspice shared library cannot be loaded.

Why a shared library: the ngspice program takes one maximum step for the whole transient, and the check
needs it fine only where an edge of the bench is at work (flow/liberty/sta_tran.py, fine_windows); before
each step ngspice asks the caller for the step size (ngSpice_Init_Sync, GetSyncData), which caps it here.
The same ngspice (the library beside the ngspice program) runs the same deck: with one window over the
whole transient its results are the program's to the last printed digit.

Standard library only, and no spec: it starts once per deck."""
import ctypes
import math
import os
import sys

LIB = os.environ.get("STA_TRAN_LIBNGSPICE", "libngspice.so.0")


def load_steps(path):
    with open(path) as f:
        rows = [ln.split() for ln in f if ln.strip()]
    fine = float(rows[0][0])
    wins = sorted((float(a), float(b)) for a, b in rows[1:])
    return fine, wins


def main(argv):
    if len(argv) != 1:
        print(__doc__, file=sys.stderr)
        return 2
    d = argv[0]
    os.chdir(d)   # the kit .spiceinit of the run folder is read from here
    fine, wins = load_steps("steps.tsv")
    try:
        ng = ctypes.CDLL(LIB)
    except OSError as e:
        print(f"sta_tran_spice: cannot load the ngspice shared library {LIB} ({e})", file=sys.stderr)
        return 2
    out = open("deck.cir.log", "w")
    err = open("deck.cir.err", "w")
    tstop = None
    with open("deck.cir") as f:
        for ln in f:
            w = ln.split()
            if w and w[0].lower() == ".tran":
                tstop = float(w[2])
    if tstop is None:
        print("sta_tran_spice: deck.cir has no .tran line", file=err)
        return 1
    state = {"aborted": False}

    def send_char(s, ident, user):
        s = s.decode(errors="replace")
        if s.startswith("stderr "):
            err.write(s[7:] + "\n")
            # a measurement not found is reported too, and is no failure
            if any(x in s for x in ("aborted", "interrupted", "circuits loaded")):
                state["aborted"] = True
        else:
            out.write((s[7:] if s.startswith("stdout ") else s) + "\n")
        return 0

    def send_stat(s, ident, user):
        return 0

    def controlled_exit(status, unload, quit_, ident, user):
        state["aborted"] = state["aborted"] or status != 0
        return 0

    # the next step goes from t to t + delta: within a window it is at most `fine`; a step that would
    # enter a window ends at its start
    def get_sync(t, pdelta, olddelta, redostep, ident, loc, user):
        dl = pdelta[0]
        for a, b in wins:
            if b <= t:
                continue
            if a - t < fine:
                dl = min(dl, fine)
            elif t + dl > a:
                dl = a - t
            break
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
    GetSyncData = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_double, ctypes.POINTER(ctypes.c_double), ctypes.c_double,
                                   ctypes.c_int, ctypes.c_int, ctypes.c_int, ctypes.c_void_p)
    cbs = (SendChar(send_char), SendStat(send_stat), ControlledExit(controlled_exit), GetSyncData(get_sync))
    ng.ngSpice_Init(cbs[0], cbs[1], cbs[2], None, None, None, None)
    ng.ngSpice_Init_Sync(None, None, cbs[3], None, None)
    rc = 0
    # `rusage all`: the run's statistics, the accepted time points among them (flow/simcount.py)
    for cmd in ("source deck.cir", "run", "rusage all"):
        rc |= ng.ngSpice_Command(ctypes.c_char_p(cmd.encode()))
    out.close()
    err.close()
    with open("deck.cir.log") as f:
        ran = "Accepted timepoints" in f.read()
    return 1 if rc or state["aborted"] or not ran else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
