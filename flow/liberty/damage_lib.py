#!/usr/bin/env python3
"""damage_lib.py -- a damaged copy of a Liberty file, for proving that flow/liberty/sta_tran.py catches it.

The damages act on the setup/hold constraint tables (rows over the data pin's transition, columns over
the clock pin's, as flow/liberty/sta_tran.py reads them). A table corner is named by --at D,CK, each of D
and CK `min`, `max` or an index value of the table (library units, e.g. 0.0186).

Usage:
  damage_lib.py --lib IN --out OUT [--catch FILE] swap-hold --cell CELL|all [--pin PIN]
      the hold rise_constraint and fall_constraint tables of CELL's data pins (or of PIN) exchanged, every
      entry: the bug of a writer that names a hold by the wrong edge of the data pin is table-wide.
  damage_lib.py ... setup-min --cell CELL --pin PIN --edge rise|fall [--at D,CK]
                (--value PS | --constraint-tsv views/lib/constraint.tsv --corner tt|ss)
      one entry of the setup EDGE table of PIN (default --at min,min) replaced by a smaller value: the
      minimum over the states of the other data inputs (the bug of an entry that is not the worst over
      them), from the per-state tables of constraint.tsv (cell corner pin state arc values_ps: rows over
      the data transition, columns over the clock transition, at spec/evalflop.toml
      bench.liberty.slews_ns), or --value PS.
  damage_lib.py ... flip-hold --cell CELL --pin PIN --edge rise|fall [--at D,CK]
      the sign of the hold EDGE table of PIN flipped, every entry (a sign convention is table-wide) or
      the one --at names.
  damage_lib.py ... swap-slew --cell CELL --pin PIN --check setup|hold --edge rise|fall [--at D,CK --with D,CK]
      two entries of one table exchanged (default the (min,min) and (max,max) corners): the bug of a
      writer that puts an entry at the wrong transitions.
  damage_lib.py ... table-min --cell CELL --pin PIN --check setup|hold --edge rise|fall
      the whole table replaced by its smallest entry: the bug of a constraint measured at one transition
      only (the scalar of the small-slew bench) and written over the whole table.

OUT must lie under a build/ folder; it is written whole (temporary name, then renamed). Only the values
of the damaged tables change, and a comment naming the damage is put first. Prints what changed; --catch
FILE receives the disagreements of flow/liberty/sta_tran.py that catch it, one prefix of its summary's
items a line ("PIN CHECK EDGE[ d=.. ck=..]": the check must disagree on one of them). A damage that
changes nothing, or an entry that is not smaller for setup-min, is an error (exit 2)."""
import argparse
import math
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.dont_write_bytecode = True   # no __pycache__ left in the work tree
from sta_tran import (UserError, VAR_CLOCK, parse_liberty, read_table, read_templates, slew_name,  # noqa: E402
                      time_scale)
import spec  # noqa: E402  (flow/: sta_tran put it on the path; bench.liberty.slews_ns, constraint.tsv's grid)


class Table:
    """One constraint table of the file: its group, indices and entries (library units, rows over the
    data transition) and how the file writes them (transposed when variable_1 is the clock)."""

    def __init__(self, lib, templates, path, scale, cell, pin, check, edge):
        cells = {g.args[0]: g for g in lib.sub("cell") if g.args}
        if cell not in cells:
            raise UserError(f"unknown cell {cell}")
        pins = {p.args[0]: p for p in cells[cell].sub("pin")}
        if pin not in pins:
            raise UserError(f"cell {cell} has no pin {pin}")
        found = None
        for tg in pins[pin].sub("timing"):
            if re.fullmatch(f"{check}_(rising|falling)", tg.attr("timing_type", "")):
                if found:
                    raise UserError(f"cell {cell} pin {pin}: two {check} timing groups (lines {found.line}, {tg.line})")
                found = tg
        if not found:
            raise UserError(f"cell {cell} pin {pin}: no {check} timing group")
        gs = found.sub(f"{edge}_constraint")
        if len(gs) != 1:
            raise UserError(f"cell {cell} pin {pin} {check}: {len(gs)} {edge}_constraint groups (line {found.line})")
        self.g = gs[0]
        self.name = f"{cell} {pin} {check} {edge}"
        self.cell, self.pin, self.check, self.edge = cell, pin, check, edge
        d, c, v, _ = read_table(self.g, templates, 1.0, f"cell {self.name}_constraint", path)
        self.d_idx, self.ck_idx, self.vals = d, c, [list(r) for r in v]     # library units
        self.transposed = templates[self.g.args[0]].vars[0] == VAR_CLOCK
        vals = [x for x in self.g.complex if x[0] == "values"][0]
        self.first, self.last = vals[2], vals[3]
        self.scale = scale

    def pos(self, text):
        """(row, column) of a table corner named "D,CK" (min, max or an index value)."""
        parts = text.split(",")
        if len(parts) != 2:
            raise UserError(f"--at/--with '{text}': D,CK expected (each min, max or an index value)")
        out = []
        for p, idx, what in zip(parts, (self.d_idx, self.ck_idx), ("data", "clock")):
            p = p.strip()
            if p == "min":
                out.append(0)
            elif p == "max":
                out.append(len(idx) - 1)
            else:
                try:
                    x = float(p)
                except ValueError:
                    raise UserError(f"'{p}': min, max or a {what} index value of {self.name} expected")
                hit = [i for i, v in enumerate(idx) if abs(v - x) <= 1e-9 * max(1.0, abs(v))]
                if not hit:
                    raise UserError(f"{x:g} is not a {what} index of {self.name} ({', '.join(f'{v:g}' for v in idx)})")
                out.append(hit[0])
        return tuple(out)

    def item(self, at=None):
        """The summary item prefix of sta_tran.py for this table (at a corner: its transitions)."""
        base = f"{self.pin} {self.check} {self.edge}"
        if at is None:
            return base
        return f"{base} {slew_name(self.d_idx[at[0]] * self.scale, self.ck_idx[at[1]] * self.scale)}"

    def corners(self):
        return sorted({(i, j) for i in (0, len(self.d_idx) - 1) for j in (0, len(self.ck_idx) - 1)})

    def text(self, indent):
        """The values attribute as the file writes it (rows over index_1)."""
        rows = [list(r) for r in zip(*self.vals)] if self.transposed else self.vals
        body = ", \\\n".join(f'{indent}  "' + ", ".join(f"{v:.6f}" for v in r) + '"' for r in rows)
        return f"{indent}values ( \\\n{body} \\\n{indent});"


def constraint_min(path, cell, corner, pin, edge, tab, at):
    """Minimum over the states of PIN's setup EDGE entry at `at` (ps) from constraint.tsv's per-state lines."""
    grid = [spec.sec(x, "ns") for x in spec.get("bench.liberty.slews_ns")]
    d, c = tab.d_idx[at[0]] * tab.scale, tab.ck_idx[at[1]] * tab.scale
    pos = []
    for x in (d, c):
        hit = [i for i, g in enumerate(grid) if abs(g - x) <= 1e-6 * g]
        if not hit:
            raise UserError(f"{tab.name}: transition {x * 1e9:g} ns is not in bench.liberty.slews_ns, the grid of {path}")
        pos.append(hit[0])
    try:
        with open(path, encoding="utf-8") as f:
            rows = [ln.rstrip("\n").split("\t") for ln in f]
    except OSError as e:
        raise UserError(f"{path}: {e.strerror}")
    head = ["cell", "corner", "pin", "state", "arc", "values_ps"]
    if not rows or rows[0] != head:
        raise UserError(f"{path}:1: header '{chr(9).join(head)}' expected")
    vals = []
    for ln, r in enumerate(rows[1:], 2):
        if len(r) != len(head):
            raise UserError(f"{path}:{ln}: {len(r)} fields, {len(head)} expected")
        if r[0] != cell or r[1] != corner or r[2] != pin or r[4] != f"setup {edge}" or r[3] == "*":
            continue
        table = [[x.strip() for x in row.split(",")] for row in r[5].split(";")]
        try:
            v = float(table[pos[0]][pos[1]])
        except (IndexError, ValueError):
            raise UserError(f"{path}:{ln}: values_ps '{r[5]}' has no number at row {pos[0] + 1}, column {pos[1] + 1}")
        if math.isfinite(v):
            vals.append(v)
    if not vals:
        raise UserError(f"{path}: no state line of {cell} {corner} {pin} setup {edge} with a number at that entry")
    return min(vals)


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0], formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("--catch", help="file for the summary items that catch the damage")
    ap.add_argument("what", choices=["swap-hold", "setup-min", "flip-hold", "swap-slew", "table-min"])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--pin")
    ap.add_argument("--check", choices=["setup", "hold"])
    ap.add_argument("--edge", choices=["rise", "fall"])
    ap.add_argument("--at", help="a table corner D,CK (min, max or an index value each)")
    ap.add_argument("--with", dest="with_", help="swap-slew: the other corner (default max,max)")
    ap.add_argument("--value", type=float, help="setup-min: the smaller value in ps")
    ap.add_argument("--constraint-tsv")
    ap.add_argument("--corner")
    a = ap.parse_args(argv)
    try:
        if os.path.abspath(a.out) == os.path.abspath(a.lib):
            raise UserError("--out must not be the input file")
        if "build" not in os.path.abspath(os.path.dirname(os.path.abspath(a.out))).split(os.sep):
            raise UserError(f"--out {a.out}: a damaged copy is a build product, write it under build/")
        # an option the damage does not read is an error, not a damage other than the one asked for
        applies = {"--check": ("swap-slew", "table-min"), "--with": ("swap-slew",),
                   "--at": ("setup-min", "flip-hold", "swap-slew"), "--value": ("setup-min",),
                   "--constraint-tsv": ("setup-min",), "--corner": ("setup-min",)}
        given = {"--check": a.check, "--with": a.with_, "--at": a.at, "--value": a.value,
                 "--constraint-tsv": a.constraint_tsv, "--corner": a.corner}
        for opt, whats in applies.items():
            if given[opt] is not None and a.what not in whats:
                raise UserError(f"{opt} does not apply to {a.what}")
        lib = parse_liberty(a.lib)
        scale = time_scale(lib, a.lib)          # seconds per library time unit
        templates = read_templates(lib, a.lib)
        with open(a.lib, encoding="utf-8") as f:
            lines = f.read().split("\n")
        tab = lambda cell, pin, check, edge: Table(lib, templates, a.lib, scale, cell, pin, check, edge)
        ps = lambda v: v * scale * 1e12
        changed = []    # tables whose values change
        notes, catch = [], []

        if a.what == "swap-hold":
            if a.edge:
                raise UserError("swap-hold exchanges both edges: no --edge")
            if a.cell == "all":
                cells = [g.args[0] for g in lib.sub("cell") if g.args and g.sub("ff")]
            else:
                cells = [a.cell]
            for cell in cells:
                pins = [a.pin] if a.pin else [p.args[0] for g in lib.sub("cell") if g.args and g.args[0] == cell
                                              for p in g.sub("pin") if p.attr("nextstate_type") == "data"]
                if not pins:
                    raise UserError(f"cell {cell}: no data pin")
                for pin in pins:
                    r, f_ = tab(cell, pin, "hold", "rise"), tab(cell, pin, "hold", "fall")
                    if (r.d_idx, r.ck_idx) != (f_.d_idx, f_.ck_idx):
                        raise UserError(f"{cell} {pin} hold: the rise and fall tables have other indices: not exchanged")
                    r.vals, f_.vals = f_.vals, r.vals
                    changed += [r, f_]
                    notes.append(f"{cell} {pin} hold: rise and fall tables exchanged (lines {r.first}, {f_.first})")
                    catch.append(f"{pin} hold")
            if a.cell == "all":
                catch = []      # every cell: no one summary item names it
        else:
            if not a.pin or not a.edge:
                raise UserError(f"{a.what} needs --pin and --edge")
            check = {"setup-min": "setup", "flip-hold": "hold"}.get(a.what, a.check)
            if not check:
                raise UserError(f"{a.what} needs --check")
            t = tab(a.cell, a.pin, check, a.edge)
            changed.append(t)
            if a.what == "flip-hold":
                cells = [t.pos(a.at)] if a.at else [(i, j) for i in range(len(t.d_idx)) for j in range(len(t.ck_idx))]
                if all(t.vals[i][j] == 0 for i, j in cells):
                    raise UserError(f"{t.name}: the entries are 0: flipping their sign changes nothing")
                for i, j in cells:
                    t.vals[i][j] = -t.vals[i][j]
                notes.append(f"{t.name}: sign flipped, {'entry ' + t.item(cells[0]) if a.at else 'every entry'} "
                             f"(line {t.first})")
                catch.append(t.item(cells[0]) if a.at else t.item())
            elif a.what == "setup-min":
                at = t.pos(a.at or "min,min")
                old = t.vals[at[0]][at[1]]
                if (a.value is None) == (a.constraint_tsv is None):
                    raise UserError("setup-min: one of --value and --constraint-tsv")
                if a.constraint_tsv:
                    if not a.corner:
                        raise UserError("--constraint-tsv needs --corner")
                    new_ps = constraint_min(a.constraint_tsv, a.cell, a.corner, a.pin, a.edge, t, at)
                    src = f"{a.constraint_tsv}, minimum over states"
                else:
                    new_ps, src = a.value, "--value"
                new = new_ps * 1e-12 / scale
                if not new < old:
                    raise UserError(f"{t.name} at {t.item(at)}: {new_ps:g} ps ({src}) is not smaller than the file's "
                                    f"{ps(old):g} ps: not a damage")
                t.vals[at[0]][at[1]] = new
                notes.append(f"{t.name}: entry {t.item(at)} {old:g} -> {new:g} (line {t.first}; {src})")
                catch.append(t.item(at))
            elif a.what == "swap-slew":
                p, q = t.pos(a.at or "min,min"), t.pos(a.with_ or "max,max")
                if p == q:
                    raise UserError(f"swap-slew: --at and --with name the same entry of {t.name}")
                vp, vq = t.vals[p[0]][p[1]], t.vals[q[0]][q[1]]
                if vp == vq:
                    raise UserError(f"{t.name}: the entries at {t.item(p)} and {t.item(q)} are equal: exchanging them changes nothing")
                t.vals[p[0]][p[1]], t.vals[q[0]][q[1]] = vq, vp
                notes.append(f"{t.name}: entries {t.item(p)} ({vp:g}) and {t.item(q)} ({vq:g}) exchanged (line {t.first})")
                catch += [t.item(p), t.item(q)]
            else:   # table-min
                lo = min(min(r) for r in t.vals)
                if all(v == lo for r in t.vals for v in r):
                    raise UserError(f"{t.name}: every entry is {lo:g}: the table is its smallest entry already")
                t.vals = [[lo for _ in r] for r in t.vals]
                notes.append(f"{t.name}: every entry {lo:g}, the table's smallest (line {t.first})")
                catch.append(t.item())
        # each changed table's values attribute written again in place (its first to its last line)
        for t in sorted(changed, key=lambda t: -t.first):
            indent = re.match(r"\s*", lines[t.first - 1]).group(0)
            if not lines[t.first - 1].strip().startswith("values"):
                raise UserError(f"{a.lib}:{t.first}: the values attribute must start its line")
            lines[t.first - 1:t.last] = t.text(indent).split("\n")
    except UserError as e:
        print(f"damage_lib: error: {e}", file=sys.stderr)
        return 2
    head = f"/* DAMAGED COPY of {a.lib} ({a.what}; line numbers of that file):\n   " + "\n   ".join(notes) + " */"
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out + ".tmp", "w", encoding="utf-8") as f:
        f.write(head + "\n" + "\n".join(lines))
    os.replace(a.out + ".tmp", a.out)
    if a.catch:
        with open(a.catch, "w") as f:
            f.write("".join(c + "\n" for c in catch))
    for n in notes:
        print(f"damage_lib {a.what}: {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
