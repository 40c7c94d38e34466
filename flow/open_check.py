#!/usr/bin/env python3
"""The list of figures not yet met (reports/open.tsv) against the reports that state the figures.

Every gap a committed report shows must have its row in the list, and every row must still be a gap:
  datasheet      a "-" in a cell's figure table (setup/hold rise and fall apart), or "**-**" as the lowest
                 clock rate that keeps state:   "<cell> <figure> at <corner>", "<cell> lowest clock rate
                 that keeps state"
  sweep          an upper bound (<=) where the energy at a target clock-to-Q should be:
                 "sweep <topology> energy/bit at clock-to-Q <target> ps"
  demonstrators  a "-" in the block table: "<block> (<flop>) <column>"
Usage: open_check.py --open FILE --datasheet FILE --sweep FILE --demonstrators FILE
Prints every missing and every stale row; exit 1 if any, 2 on unreadable input.
"""
import argparse
import re
import sys


def cells(line):
    return [c.strip() for c in line.strip().strip("|").split("|")]


def datasheet_gaps(text):
    gaps, cell, corners = set(), None, []
    for line in text.splitlines():
        m = re.match(r"## (\S+)$", line)
        if m:
            cell, corners = m.group(1), []
            continue
        if cell is None:
            continue
        if line.startswith("Lowest clock rate that keeps state: **-**"):
            gaps.add(f"{cell} lowest clock rate that keeps state")
        if not line.startswith("|") or line.startswith("|---"):
            continue
        c = cells(line)
        if c[0] == "figure":
            corners = c[1:]
            continue
        sh = re.match(r"(setup|hold) (\S+) rise / \S+ fall", c[0])
        for corner, val in zip(corners, c[1:]):
            parts = val.split(" / ")
            names = [f"{sh.group(1)} {sh.group(2)} {e}" for e in ("rise", "fall")] if sh and len(parts) == 2 \
                else [c[0]] * len(parts)
            for name, p in zip(names, parts):
                if p.strip() == "-":
                    gaps.add(f"{cell} {name} at {corner}")
    return gaps


def sweep_gaps(text):
    gaps, target = set(), None
    for line in text.splitlines():
        m = re.match(r"## .*clock-to-Q = ([0-9.]+) ps", line)
        if m:
            target = m.group(1)
            continue
        if target and line.startswith("| evf_"):
            c = cells(line)
            if c[1].startswith("≤"):
                gaps.add(f"sweep {c[0]} energy/bit at clock-to-Q {target} ps")
    return gaps


def demonstrator_gaps(text):
    gaps, head = set(), None
    for line in text.splitlines():
        if not line.startswith("|") or line.startswith("|---"):
            if not line.startswith("|"):
                head = None
            continue
        c = cells(line)
        if c[:2] == ["block", "flop"]:
            head = c
            continue
        if head:
            for h, v in zip(head[2:], c[2:]):
                if v == "-":
                    gaps.add(f"{c[0]} ({c[1]}) {h}")
    return gaps


def main():
    ap = argparse.ArgumentParser()
    for k in ("open", "datasheet", "sweep", "demonstrators"):
        ap.add_argument("--" + k, required=True)
    a = ap.parse_args()
    try:
        rows = open(a.open).read().splitlines()
        gaps = datasheet_gaps(open(a.datasheet).read()) | sweep_gaps(open(a.sweep).read()) \
            | demonstrator_gaps(open(a.demonstrators).read())
    except OSError as e:
        print(f"open_check: {e}", file=sys.stderr)
        return 2
    listed = {}
    for n, r in enumerate(rows[1:], 2):
        if r.strip():
            listed[r.split("\t")[0]] = n
    bad = 0
    for g in sorted(gaps - listed.keys()):
        print(f"open_check: a report shows a gap not in {a.open}: {g}")
        bad = 1
    for g in sorted(listed.keys() - gaps):
        print(f"open_check: {a.open}:{listed[g]}: '{g}' is no longer a gap in the reports (remove the row)")
        bad = 1
    print(f"open_check: {len(gaps)} gaps in the reports, {len(listed)} rows in {a.open}")
    return bad


if __name__ == "__main__":
    sys.exit(main())
