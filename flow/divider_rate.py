#!/usr/bin/env python3
"""The gate divider-rate: a divider cell must divide at its block's input rate with margin.

For each CELL, from the divider figures (charz-divider measure; cell corner figure value bound note, values
in Hz): the highest input frequency at bench.divider.rate_corner, the lower of its two moduli's figures
(fmax4, fmax5), must be at least limit.divider_rate_margin x the block's input rate,
1 / bench.divider.block_input_period_ps. Compared exactly: the figures as written (decimal) and the
specification's values as rationals, so a figure equal to the limit passes and one a last digit below it
fails.

Usage: divider_rate.py --figures FILE [--spec FILE] CELL...
Prints "divider-rate/<cell> pass|fail: <why>" per cell; exit 0 when every cell passes, 1 when one fails,
2 on an unreadable or garbled figures file or specification (the file and line named).
"""
import argparse
import math
import os
import sys
from fractions import Fraction

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec  # noqa: E402

HEADER = ["cell", "corner", "figure", "value", "bound", "note"]
MODULI = ("fmax4", "fmax5")


class Garbled(Exception):
    pass


def read_figures(path):
    """{(cell, corner, figure): value text} of the figures file; Garbled names the file and line."""
    try:
        with open(path, encoding="utf-8") as f:
            lines = f.read().splitlines()
    except OSError as e:
        raise Garbled(f"{path}: {e.strerror}")
    if not lines or lines[0].split("\t") != HEADER:
        raise Garbled(f"{path}:1: header '{' '.join(HEADER)}' expected")
    out = {}
    for n, line in enumerate(lines[1:], 2):
        f = line.split("\t")
        if len(f) != len(HEADER):
            raise Garbled(f"{path}:{n}: {len(f)} fields, {len(HEADER)} expected")
        for x in (f[3], f[4]):
            try:
                float(x)
            except ValueError:
                raise Garbled(f"{path}:{n}: '{x}' is not a number")
        k = (f[0], f[1], f[2])
        if k in out:
            raise Garbled(f"{path}:{n}: {' '.join(k)} given twice")
        out[k] = f[3]
    return out


def judge(figs, cell, corner, period_ps, margin):
    """(pass, why) of one cell: the lower modulus figure at `corner` against margin / period."""
    vals = []
    for m in MODULI:
        v = figs.get((cell, corner, m))
        if v is None:
            return False, f"no {m} figure at {corner}"
        if not math.isfinite(float(v)):
            return False, f"{m} at {corner} not measured ({v})"
        vals.append((Fraction(v), m, v))
    low = min(vals)
    need = Fraction(repr(margin)) / (Fraction(period_ps) / 10**12)
    ratio = low[0] * Fraction(period_ps) / 10**12
    why = (f"{cell} at {corner}: {low[2]} Hz ({low[1]}, the lower modulus) x {period_ps} ps = "
           f"{float(ratio):.6f}, limit {margin} (at least {float(need):.6g} Hz)")
    return low[0] >= need, why


def main(argv):
    ap = argparse.ArgumentParser()
    ap.add_argument("--figures", required=True)
    ap.add_argument("--spec")
    ap.add_argument("cells", nargs="+")
    a = ap.parse_args(argv)
    try:
        S = spec.load(a.spec)
        d = spec.get("bench.divider", S)
        period_ps, corner = d["block_input_period_ps"], d["rate_corner"]
        margin = spec.get("limit.divider_rate_margin", S)
        figs = read_figures(a.figures)
    except (spec.SpecError, KeyError) as e:
        print(f"divider_rate: {e}", file=sys.stderr)
        return 2
    except Garbled as e:
        print(f"divider_rate: {e}", file=sys.stderr)
        return 2
    bad = 0
    for c in a.cells:
        ok, why = judge(figs, c, corner, period_ps, margin)
        print(f"divider-rate/{c} {'pass' if ok else 'fail'}: {why}")
        bad |= not ok
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
