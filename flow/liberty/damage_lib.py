#!/usr/bin/env python3
"""damage_lib.py -- a damaged copy of a Liberty file, for proving that flow/liberty/sta_tran.py catches it.

Usage:
  damage_lib.py --lib IN --out OUT swap-hold --cell CELL|all [--pin PIN]
      the hold rise_constraint and fall_constraint values of CELL's data pins (or of PIN) exchanged.
      On a Liberty whose holds are right this re-creates the bug found in the committed files (the
      hold pair written swapped); on today's committed files, where the pair is swapped, it fixes it.
  damage_lib.py --lib IN --out OUT setup-min --cell CELL --pin PIN --edge rise|fall
                (--value PS | --char-tsv views/lib/char.tsv --corner tt|ss)
      the setup EDGE constraint of PIN replaced by a smaller value: the minimum over the states of the
      other data inputs (the bug of a scalar that is not the worst over them). The value comes from
      char.tsv's column sh_states ("PIN[TIE=v TIE=v]=setup_rise,setup_fall,hold_rise,hold_fall;..." in
      ps, Liberty convention) when it has one; --value PS gives it until then.
  damage_lib.py --lib IN --out OUT flip-hold --cell CELL --pin PIN --edge rise|fall
      the sign of the hold EDGE constraint of PIN flipped.

OUT must lie under a build/ folder; it is written whole (temporary name, then renamed). Only the
values lines change, and a comment naming the damage is put first. Prints what changed."""
import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from sta_tran import UserError, parse_liberty, time_scale  # noqa: E402

VAL = re.compile(r'(values\s*\(\s*")([^"]*)("\s*\))')


def constraint_lines(lib, cell, pin, check):
    """{edge: (line number, value in library units)} of CELL PIN's CHECK timing group."""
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
    out = {}
    for edge in ("rise", "fall"):
        gs = found.sub(f"{edge}_constraint")
        vals = [c for c in gs[0].complex if c[0] == "values"] if len(gs) == 1 else []
        if len(vals) != 1 or len(vals[0][1]) != 1:
            raise UserError(f"cell {cell} pin {pin} {check}: {edge}_constraint is not one scalar value (line {found.line})")
        out[edge] = (vals[0][2], float(vals[0][1][0]))
    return out


def data_pins(lib, cell):
    for g in lib.sub("cell"):
        if g.args and g.args[0] == cell:
            return [p.args[0] for p in g.sub("pin") if p.attr("nextstate_type") == "data"]
    raise UserError(f"unknown cell {cell}")


def sh_states_min(path, cell, corner, pin, edge):
    """Minimum over states of PIN's setup EDGE from char.tsv's sh_states (ps), or None without it."""
    try:
        with open(path, encoding="utf-8") as f:
            rows = [l.rstrip("\n").split("\t") for l in f]
    except OSError as e:
        raise UserError(f"{path}: {e.strerror}")
    head = rows[0]
    if "sh_states" not in head:
        return None
    ci, ki, si = head.index("cell"), head.index("corner"), head.index("sh_states")
    for ln, r in enumerate(rows[1:], 2):
        if len(r) > si and r[ci] == cell and r[ki] == corner:
            vals = []
            for item in filter(None, r[si].split(";")):
                m = re.fullmatch(r"\s*([A-Za-z0-9_]+)(\[[^\]]*\])?=([^,]+),([^,]+),([^,]+),([^,]+)\s*", item)
                if not m:
                    raise UserError(f"{path}:{ln}: sh_states item '{item}' not understood")
                if m.group(1) == pin:
                    vals.append(float(m.group(3 if edge == "rise" else 4)))
            if not vals:
                raise UserError(f"{path}:{ln}: sh_states has no state of pin {pin}")
            return min(vals)
    raise UserError(f"{path}: no row for {cell} {corner}")


def main(argv):
    ap = argparse.ArgumentParser(description=__doc__.split("\n\n")[0], formatter_class=argparse.RawDescriptionHelpFormatter)
    ap.add_argument("--lib", required=True)
    ap.add_argument("--out", required=True)
    ap.add_argument("what", choices=["swap-hold", "setup-min", "flip-hold"])
    ap.add_argument("--cell", required=True)
    ap.add_argument("--pin")
    ap.add_argument("--edge", choices=["rise", "fall"])
    ap.add_argument("--value", type=float, help="setup-min: the smaller value in ps")
    ap.add_argument("--char-tsv")
    ap.add_argument("--corner")
    a = ap.parse_args(argv)
    try:
        if os.path.abspath(a.out) == os.path.abspath(a.lib):
            raise UserError("--out must not be the input file")
        if "build" not in os.path.abspath(os.path.dirname(os.path.abspath(a.out))).split(os.sep):
            raise UserError(f"--out {a.out}: a damaged copy is a build product, write it under build/")
        lib = parse_liberty(a.lib)
        scale = time_scale(lib, a.lib) / 1e-12       # library time unit in ps
        with open(a.lib, encoding="utf-8") as f:
            lines = f.read().split("\n")
        edits = {}      # line number -> new value text
        notes = []

        def fmt(v):
            return f"{v:.6f}"

        if a.what == "swap-hold":
            cells = [g.args[0] for g in lib.sub("cell") if g.args and g.sub("ff")] if a.cell == "all" else [a.cell]
            for cell in cells:
                for pin in ([a.pin] if a.pin else data_pins(lib, cell)):
                    c = constraint_lines(lib, cell, pin, "hold")
                    (lr, vr), (lf, vf) = c["rise"], c["fall"]
                    edits[lr], edits[lf] = fmt(vf), fmt(vr)
                    notes.append(f"{cell} {pin} hold: rise {vr:g} <-> fall {vf:g} (lines {lr}, {lf})")
        else:
            if not a.pin or not a.edge:
                raise UserError(f"{a.what} needs --pin and --edge")
            check = "setup" if a.what == "setup-min" else "hold"
            ln, v = constraint_lines(lib, a.cell, a.pin, check)[a.edge]
            if a.what == "flip-hold":
                if v == 0:
                    raise UserError(f"{a.cell} {a.pin} hold {a.edge} is 0: flipping its sign changes nothing")
                edits[ln] = fmt(-v)
                notes.append(f"{a.cell} {a.pin} hold {a.edge}: {v:g} -> {-v:g} (line {ln})")
            else:
                new_ps = None
                if a.char_tsv:
                    if not a.corner:
                        raise UserError("--char-tsv needs --corner")
                    new_ps = sh_states_min(a.char_tsv, a.cell, a.corner, a.pin, a.edge)
                    src = f"{a.char_tsv} sh_states, minimum over states"
                if new_ps is None:
                    if a.value is None:
                        raise UserError("setup-min: no sh_states column in --char-tsv and no --value given")
                    new_ps, src = a.value, "--value"
                new = new_ps / scale
                if not new < v:
                    raise UserError(f"{a.cell} {a.pin} setup {a.edge}: {new_ps:g} ps ({src}) is not smaller than "
                                    f"the file's {v * scale:g} ps: not a damage")
                edits[ln] = fmt(new)
                notes.append(f"{a.cell} {a.pin} setup {a.edge}: {v:g} -> {new:g} (line {ln}; {src})")
        for ln, txt in edits.items():
            s = lines[ln - 1]
            if len(VAL.findall(s)) != 1:
                raise UserError(f"{a.lib}:{ln}: expected one values(\"...\") on this line")
            lines[ln - 1] = VAL.sub(lambda m: m.group(1) + txt + m.group(3), s)
    except UserError as e:
        print(f"damage_lib: error: {e}", file=sys.stderr)
        return 2
    head = f"/* DAMAGED COPY of {a.lib} ({a.what}; line numbers of that file):\n   " + "\n   ".join(notes) + " */"
    os.makedirs(os.path.dirname(os.path.abspath(a.out)), exist_ok=True)
    with open(a.out + ".tmp", "w", encoding="utf-8") as f:
        f.write(head + "\n" + "\n".join(lines))
    os.replace(a.out + ".tmp", a.out)
    for n in notes:
        print(f"damage_lib {a.what}: {n}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
