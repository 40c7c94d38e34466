#!/usr/bin/env python3
"""No fact of the specification typed again: grep the flows for the literals of spec/evalflop.toml.

Usage: spec_check.py [--spec FILE] [--root DIR] [PATH...]   (default paths: crates flow mk sim designs)

The literals looked for, all derived from the specification:
  - every corner's model section (mos_ss) and Liberty name (slow_1p08V_125C);
  - every corner supply other than the nominal one, as a number (1.08);
  - a named constant (Rust const/static, a struct literal's default field, an upper-case Python, Make or Tcl
    variable) set to a real number (not a count, not a power of ten) that is a value of the [bench.*],
    [limit] or [threshold] sections or a corner's supply or temperature, in the units code holds it (a ramp
    of 40 ps as 40e-12, a percentage of 20 as 0.2): the value is typed again under another name;
  - an SDC command with a number (create_clock, set_input_delay, set_max_transition ...) in designs/ or an
    SDC or Tcl file: SDCs are written from the specification (flow/spec.py sdc), none is typed;
  - a Make assignment of HOLD_SLACK_MARGIN to a number.
Comments are not searched (Rust //, shell/Make/Tcl #, SPICE *, Python comments and docstrings), nor
Markdown, nor a Rust file's test module (from #[cfg(test)] on) nor this file and flow/spec.py (the
readers). Prints file:line: literal for each hit; exit 1 if any, 2 on bad input.
"""
import argparse
import io
import math
import os
import re
import subprocess
import sys
import tokenize

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spec  # noqa: E402

SKIP = {"flow/spec.py", "flow/spec_check.py"}
SDC_CMDS = r"\b(create_clock|create_generated_clock|set_input_delay|set_output_delay|set_input_transition|set_load|" \
           r"set_max_transition|set_max_capacitance|set_max_fanout|set_timing_derate)\b[^\n]*\d"


SDC_WHAT = "SDC constraint (write it from the spec)"


def sdc_file(rel):
    """Where a constraint is a block's or a bench's: designs/, SDC and Tcl files (a shell script that plants
    a violation for the STA gate's own cases is not a constraint of the library)."""
    return rel.startswith("designs/") or rel.endswith((".sdc", ".tcl"))


def patterns(S):
    pats, have, out = [], set(), []
    for name, c in S["corner"].items():
        pats.append((re.escape(c["model"]) + r"\b", f"corner {name} model"))
        if "liberty" in c:
            pats.append((re.escape(c["liberty"]), f"corner {name} Liberty name"))
        if c["vdd_v"] != S["supply"]["vdd_v"]:
            pats.append((r"(?<![\w.])" + re.escape(f"{c['vdd_v']:g}") + r"(?![\w.])", f"corner {name} supply"))
    pats.append((SDC_CMDS, SDC_WHAT))
    pats.append((r"^\s*(export\s+)?HOLD_SLACK_MARGIN\s*[?:]?=\s*[0-9.]", "limit.hold_repair_margin_ns"))
    for p, w in pats:
        if p not in have:
            have.add(p)
            out.append((re.compile(p), w))
    return out


def values(S):
    """Every number of the specification as code would hold it: bench, limit and threshold values in SI
    (ps/ns -> s, fF -> F, GHz -> Hz; pF, MHz, mV, V, C as written; percentages as fractions and as
    written), corner supplies and temperatures. -> {value: key}. 0 and 1 are left out (too common)."""
    out = {}

    def add(v, key):
        if isinstance(v, bool) or not isinstance(v, (int, float)) or v in (0, 1):
            return
        out.setdefault(float(v), key)

    def leaf(key, v):
        unit = key.rsplit("_", 1)[-1]
        scale = {"ps": 1e12, "ns": 1e9, "ff": 1e15}.get(unit)
        for x in (v if isinstance(v, list) else [v]):
            if scale and isinstance(x, (int, float)):
                add(x / scale, key)
            elif unit == "ghz" and isinstance(x, (int, float)):
                add(x * 1e9, key)
            elif unit == "pct" and isinstance(x, (int, float)):
                add(x / 100, key)
                add(x, key)
            else:
                add(x, key)

    def walk(pfx, d):
        for k, v in d.items():
            if isinstance(v, dict):
                walk(f"{pfx}.{k}", v)
            else:
                leaf(f"{pfx}.{k}", v)
    for top in ("bench", "limit", "threshold"):
        walk(top, S[top])
    for name, c in S["corner"].items():
        add(c["vdd_v"], f"corner.{name}.vdd_v")
        add(c["temp_c"], f"corner.{name}.temp_c")
    return out


def _counts(lit):
    """A literal the named-constant rule looks at: written as a real number (a count such as 6 rounds may be
    another count) and not a power of ten (a unit factor such as 1e-9 or 1e-3)."""
    if not re.search(r"[.eE]", lit):
        return False
    x = abs(float(lit))
    return x == 0 or abs(math.log10(x) - round(math.log10(x))) > 1e-12


NUM = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
# a named constant (or a default field) set to one number: Rust const/static, a struct literal's field,
# Python/Make/Tcl upper-case names and Tcl `set`
CONST = [re.compile(p) for p in (
    r"^\s*(?:pub(?:\(crate\))?\s+)?(?:const|static)\s+(\w+)\s*:[^=]+=\s*(" + NUM + r")\s*;",
    r"^\s*(\w+)\s*:\s*(" + NUM + r")\s*,\s*$",
    r"^\s*([A-Z][A-Z0-9_]*)\s*[:?]?=\s*(" + NUM + r")\s*$",
    r"^\s*set\s+(\w+)\s+(" + NUM + r")\s*$",
)]


def strip_hash(line):
    """A line without its # comment (a # inside quotes is kept)."""
    q = None
    for i, ch in enumerate(line):
        if q:
            if ch == q:
                q = None
        elif ch in "'\"":
            q = ch
        elif ch == "#" and (i == 0 or line[i - 1] in " \t;{"):
            return line[:i]
    return line


def strip_slash(line, in_block):
    """A Rust/Verilog line without // and /* */ comments (strings kept); returns (code, in_block)."""
    out, i, q = [], 0, False
    while i < len(line):
        if in_block:
            j = line.find("*/", i)
            if j < 0:
                return "".join(out), True
            i, in_block = j + 2, False
            continue
        ch = line[i]
        if q:
            out.append(ch)
            if ch == "\\":
                out.append(line[i + 1:i + 2])
                i += 2
                continue
            if ch == '"':
                q = False
        elif ch == '"':
            q = True
            out.append(ch)
        elif line.startswith("//", i):
            break
        elif line.startswith("/*", i):
            in_block, i = True, i + 2
            continue
        else:
            out.append(ch)
        i += 1
    return "".join(out), in_block


def code_lines(path, text):
    """(line number, code) of a file with its comments removed."""
    ext = os.path.splitext(path)[1]
    lines = text.split("\n")
    if ext == ".py":
        keep = {}
        try:
            toks = list(tokenize.generate_tokens(io.StringIO(text).readline))
        except (tokenize.TokenError, SyntaxError):
            toks = []
        prev = tokenize.NEWLINE
        for t in toks:
            if t.type == tokenize.COMMENT:
                continue
            if t.type == tokenize.STRING and prev in (tokenize.NEWLINE, tokenize.INDENT, tokenize.DEDENT, tokenize.NL):
                prev = t.type
                continue  # a docstring
            if t.type not in (tokenize.NL, tokenize.NEWLINE, tokenize.INDENT, tokenize.DEDENT, tokenize.ENDMARKER):
                for n in range(t.start[0], t.end[0] + 1):
                    keep.setdefault(n, []).append(t.string)
            prev = t.type if t.type != tokenize.NL else prev
        return sorted((n, " ".join(v)) for n, v in keep.items())
    out, block = [], False
    for n, line in enumerate(lines, 1):
        if ext in (".rs", ".v", ".vh"):
            if ext == ".rs" and line.strip().startswith("#[cfg(test)]"):
                break
            code, block = strip_slash(line, block)
        elif ext in (".sp", ".spice", ".cir", ".cdl"):
            code = "" if line.lstrip().startswith("*") else line
        else:
            code = strip_hash(line)
        out.append((n, code))
    return out


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--spec")
    ap.add_argument("--root", default=".")
    ap.add_argument("paths", nargs="*", default=["crates", "flow", "mk", "sim", "designs"])
    a = ap.parse_args()
    S = spec.load(a.spec)
    try:
        pats, vals = patterns(S), values(S)
    except KeyError as e:
        print(f"spec_check: {a.spec or spec.REL}: no key {e}", file=sys.stderr)
        return 2
    r = subprocess.run(["git", "ls-files", "--", *a.paths], cwd=a.root, capture_output=True, text=True)
    if r.returncode != 0:
        print(f"spec_check: git ls-files: {r.stderr.strip()}", file=sys.stderr)
        return 2
    hits, files = 0, 0
    for rel in r.stdout.split():
        if rel in SKIP or rel.endswith(".md") or not os.path.isfile(os.path.join(a.root, rel)):
            continue
        try:
            text = open(os.path.join(a.root, rel), encoding="utf-8").read()
        except UnicodeDecodeError:
            continue
        files += 1
        for n, code in code_lines(rel, text):
            for p, what in pats:
                if what == SDC_WHAT and not sdc_file(rel):
                    continue
                m = p.search(code)
                if m:
                    print(f"{rel}:{n}: {m.group(0)[:60]!r}: {what} typed again (read it from the spec)")
                    hits += 1
            for c in CONST:
                m = c.match(code)
                if m and _counts(m.group(2)) and float(m.group(2)) in vals:
                    print(f"{rel}:{n}: {m.group(1)} = {m.group(2)}: the value of {vals[float(m.group(2))]} "
                          f"typed again (read it from the spec)")
                    hits += 1
                    break
    if files == 0:
        print(f"spec_check: no tracked file under {' '.join(a.paths)}", file=sys.stderr)
        return 2
    print(f"spec_check: {files} files, {len(pats)} literals and {len(vals)} values of {a.spec or spec.REL}, "
          f"{hits} found outside comments")
    return 1 if hits else 0


if __name__ == "__main__":
    sys.exit(main())
