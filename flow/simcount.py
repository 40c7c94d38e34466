"""The simulation count of a gate stage (flow/stagetime.sh): every ngspice run appends one line,
"deck<TAB>accepted transient time points", to the file $EVF_SIMLOG names (nothing when unset).

ngspice prints "Accepted timepoints = N" when the option acct is set (the .spiceinit of every run folder
sets it: SPICEINIT_ACCT) for a deck without a .control section, and where a .control section runs the
transient, on its `rusage accept` line (ACCEPT_CMD). Counts, unlike seconds, are the same on every
machine: the gate's budget (spec/evalflop.toml, [budget]) is set in them."""
import os
import re

SPICEINIT_ACCT = "* the accepted time points in every log (the gate's simulation budget)\noption acct\n"
ACCEPT_CMD = "rusage accept\n"
_ACC = re.compile(r"^\s*Accepted timepoints\s*=\s*(\d+)", re.M)


def accepted(log):
    """The accepted transient time points a log reports (0 for an operating point or DC sweep)."""
    return sum(int(n) for n in _ACC.findall(log))


def record(deck, log):
    path = os.environ.get("EVF_SIMLOG")
    if path:
        with open(path, "a") as f:
            f.write(f"{deck}\t{accepted(log)}\n")


def record_count(deck, points):
    """One run of a deck whose accepted time points the runner counted itself (a run whose branches fork
    from it: flow/liberty/sta_tran_spice.py counts each branch's points after its fork once)."""
    path = os.environ.get("EVF_SIMLOG")
    if path:
        with open(path, "a") as f:
            f.write(f"{deck}\t{points}\n")
