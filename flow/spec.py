#!/usr/bin/env python3
"""The specification (spec/evalflop.toml) for the Python flows, and the files the other flows read.

As a module (flow/ on sys.path):
    import spec
    S = spec.load()                   # the whole file (dict); exits 2 naming file and line if malformed
    spec.corner("ss")                 # {"name", "model", "process", "vdd_v", "temp_c", "liberty", "orfs", "rc"}
    spec.sec(S["bench"]["statran"]["period_ps"], "ps")   # seconds
As a program:
    flow/spec.py make OUT             Make include (SPEC_* variables)
    flow/spec.py tcl OUT              Tcl: the array evf_spec(<dotted.key>) of every scalar
    flow/spec.py sdc BLOCK OUT [--signoff|--derived] [--mode M]   the block's SDC (ORFS; --signoff adds the
                                      generated clocks and their I/O delays; --derived: those alone, for ORFS
                                      after CTS); a block with modes (block.<name>.modes) in mode M, by default
                                      its build_mode (the routed build's)
    flow/spec.py get DOTTED.KEY       one value (lists space separated)
    flow/spec.py scope                every scope item: name<TAB>release<TAB>proof items (space separated)
Each OUT is written under a temporary name and renamed, so a failed run leaves no half-written file.
"""
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PATH = os.path.join(ROOT, "spec", "evalflop.toml")
REL = "spec/evalflop.toml"
# exact conversions: dividing by an exact power of ten gives the double nearest to the literal
_SCALE = {"s": 1.0, "ns": 1e9, "ps": 1e12, "ff": 1e15, "pf": 1e12}

_cache = {}


class SpecError(Exception):
    pass


def load(path=None):
    """The parsed specification; a malformed file stops the caller with its file and line."""
    p = path or os.environ.get("EVF_SPEC") or PATH
    if p not in _cache:
        try:
            with open(p, "rb") as f:
                _cache[p] = tomllib.load(f)
        except tomllib.TOMLDecodeError as e:
            sys.exit(f"{_rel(p)}: {e}")
        except OSError as e:
            sys.exit(f"{_rel(p)}: {e.strerror}")
    return _cache[p]


def _rel(p):
    return REL if os.path.abspath(p) == PATH else p


def _where(S, pattern):
    """"file:line" of the first line of the file S was loaded from that matches the regular expression
    (the file alone when none does)."""
    p = next((k for k, v in _cache.items() if v is S), PATH)
    try:
        with open(p) as f:
            for n, line in enumerate(f, 1):
                if re.match(r"\s*" + pattern, line):
                    return f"{_rel(p)}:{n}"
    except OSError:
        pass
    return _rel(p)


def get(key, S=None):
    """Value at a dotted key ("bench.statran.period_ps"); a missing key is an error naming it."""
    v = S or load()
    for k in key.split("."):
        if not isinstance(v, dict) or k not in v:
            raise SpecError(f"{REL}: no key {key}")
        v = v[k]
    return v


def sec(value, unit):
    """A quantity in `unit` (s, ns, ps) as seconds; ff/pf as farads."""
    return value / _SCALE[unit]


def corner(name, S=None):
    S = S or load()
    c = S["corner"].get(name)
    if c is None:
        raise SpecError(f"{REL}: unknown corner {name} (known: {', '.join(S['corner'])})")
    d = {"name": name, "process": c["model"].removeprefix("mos_")}
    d.update(c)
    return d


def flow_corners(key, S=None):
    return list(get("flow." + key, S))


def num(v):
    """A number as the spec writes it (1.0 stays 1.0, 8 stays 8)."""
    return repr(v) if isinstance(v, float) else str(v)


# ------------------------------------------------------------------------------------------ scope
def cell_names(entry):
    return [f"evf_{f}_{d}" for f in entry["families"] for d in entry["drives"]]


def scope_items(S=None):
    """[(name, release, [check/item, ...])] of every promised item, proofs expanded."""
    S = S or load()
    sc, fl = S["scope"], S["flow"]
    pr = sc["proof"]
    flop = fl["block_flop"]
    flops1 = [c for e in sc["cells"] if e["kind"] == "flop" and e["release"] == 1 for c in cell_names(e)]
    blocks1 = [b["name"] for b in sc.get("blocks", []) if b["release"] == 1]

    def expand(pats, **sets):
        out = []
        for p in pats:
            combos = [{}]
            for k, vals in sets.items():
                if "{" + k + "}" in p:
                    combos = [dict(c, **{k: v}) for c in combos for v in vals]
            out += [p.format(**c) for c in combos]
        return out

    items = []
    for e in sc["cells"]:
        # every kind has the cell proofs; another kind (flop, divider) adds its own, scope.proof.<kind>
        kind = e["kind"]
        if kind != "cell" and (kind in ("block", "corner") or kind not in pr):
            where = _where(S, r'kind\s*=\s*"' + re.escape(str(kind)) + '"')
            kinds = ", ".join(["cell"] + [k for k in pr if k not in ("cell", "block", "corner")])
            raise SpecError(f"{where}: scope.cells {', '.join(e['families'])}: kind {kind!r} has no proofs "
                            f"(kinds: {kinds})")
        pats = pr["cell"] + (pr[kind] if kind != "cell" else [])
        for c in cell_names(e):
            items.append((f"cell {c}", e["release"], expand(pats, cell=[c], corner=fl["characterised"])))
    for b in sc.get("blocks", []):
        items.append((f"block {b['name']}", b["release"],
                      expand(pr["block"] + b["extra"], block=[b["name"]], flop=[flop], corner=fl["block_sta"])))
    for k in sc.get("corners", []):
        c = corner(k["name"], S)
        items.append((f"corner {k['name']}", k["release"],
                      expand(pr["corner"], corner=[k["name"]], liberty=[c["liberty"]], flopcell=flops1,
                             blk=blocks1, flop=[flop])))
    libs = [corner(k, S)["liberty"] for k in fl["characterised"]]
    for v in sc.get("views", []):
        items.append((f"view {v['name']}", v["release"], expand(v["proof"], flop=[flop], liberty=libs)))
    for d in sc.get("damaged", []):
        items.append((f"damaged copy {d['name']}", d["release"], list(d["proof"])))
    return items


# ------------------------------------------------------------------------------------------ writers
def _write(out, text):
    d = os.path.dirname(out)
    if d:
        os.makedirs(d, exist_ok=True)
    tmp = out + ".tmp"
    with open(tmp, "w") as f:
        f.write(text)
    os.replace(tmp, out)


def budget_item(stage):
    """The result item of a budget of the gate (flow/budget.py): the stage name (a pattern's `*` as "all"),
    each run of characters outside [A-Za-z0-9_.] as one '-'."""
    return re.sub(r"[^A-Za-z0-9_.]+", "-", stage.replace("*", "all")).strip("-")


def built_blocks(S=None):
    """The blocks the flows build, in scope order: every block of the scope whose constraints
    ([block.<name>]) are stated; the first release's all (a next-release block is built once its
    constraints are written)."""
    S = S or load()
    blocks = S["scope"]["blocks"]
    unstated = [b["name"] for b in blocks if b["release"] == 1 and b["name"] not in S.get("block", {})]
    if unstated:
        raise SpecError(f"{REL}: no [block.<name>] constraints for the first release's block(s) {', '.join(unstated)}")
    return [b["name"] for b in blocks if b["name"] in S.get("block", {})]


def make_text(S):
    fl, L = S["flow"], []
    add = lambda k, v: L.append(f"{k} := {v}")
    L.append(f"# written by flow/spec.py from {REL}: do not edit")
    add("SPEC_FILE", REL)
    add("SPEC_CORNERS", " ".join(S["corner"]))
    for n in S["corner"]:
        c = corner(n, S)
        for k, v in (("MODEL", c["model"]), ("VDD", num(c["vdd_v"])), ("TEMP", num(c["temp_c"])),
                     ("LIBERTY", c.get("liberty", "")), ("ORFS", c.get("orfs", ""))):
            add(f"SPEC_CORNER_{n}_{k}", v)
    for k in ("characterised", "block_sta", "schematic", "dominance_required", "dominance_reference"):
        add(f"SPEC_{k.upper()}_CORNERS", " ".join(fl[k]))
    add("SPEC_BLOCK_FLOP", fl["block_flop"])
    add("SPEC_KIT_FLOP", fl["kit_flop"])
    # the kit gates of the divider built from kit cells (bench.divider; mk/divider.mk extracts them)
    bd = S.get("bench", {}).get("divider", {})
    add("SPEC_DIVIDER_KIT_GATES", " ".join(bd[k] for k in ("kit_nor", "kit_and") if k in bd))
    add("SPEC_HOLD_REPAIR_MARGIN_NS", num(S["limit"]["hold_repair_margin_ns"]))
    blocks = S["scope"]["blocks"]
    add("SPEC_BLOCKS", " ".join(built_blocks(S)))
    add("SPEC_BLOCKS_NEXT", " ".join(b["name"] for b in blocks if b["name"] not in S.get("block", {})))
    # the PRBS generators among them (block.<name>.lfsr = [degree, tap]) and what their bench compares
    lfsr = [b["name"] for b in blocks if "lfsr" in S.get("block", {}).get(b["name"], {})]
    add("SPEC_LFSR_BLOCKS", " ".join(lfsr))
    for b in lfsr:
        B = S["block"][b]
        deg, tap = B["lfsr"]
        if not (isinstance(deg, int) and isinstance(tap, int) and 0 < tap < deg):
            raise SpecError(f"{REL}: block.{b}.lfsr = {B['lfsr']}: not [degree, tap] with 0 < tap < degree")
        if B.get("sim_full_period") == (B.get("sim_bits") is not None):
            raise SpecError(f"{REL}: block.{b}: give either sim_full_period = true or sim_bits")
        add(f"SPEC_BLOCK_{b}_LFSR", f"{deg} {tap}")
        add(f"SPEC_BLOCK_{b}_PERIOD", str((1 << deg) - 1) if B.get("sim_full_period") else "")
        add(f"SPEC_BLOCK_{b}_SIM_BITS", str((1 << deg) - 1 + deg) if B.get("sim_full_period") else str(B["sim_bits"]))
    # the blocks whose signoff STA runs in more than one mode (block.<name>.modes), and their build mode
    moded = [b for b in built_blocks(S) if block_modes(b, S)[0]]
    add("SPEC_MODED_BLOCKS", " ".join(moded))
    for b in moded:
        modes, bm = block_modes(b, S)
        add(f"SPEC_BLOCK_{b}_MODES", " ".join(modes))
        add(f"SPEC_BLOCK_{b}_BUILD_MODE", bm)
    add("SPEC_BUDGET_ITEMS", " ".join(budget_item(k) for k in S.get("budget", {}).get("stage", {})))
    return "\n".join(L) + "\n"


def tcl_text(S):
    L = [f"# written by flow/spec.py from {REL}: do not edit; evf_spec(<dotted.key>) of every scalar and list"]

    def walk(pfx, v):
        if isinstance(v, dict):
            for k, x in v.items():
                walk(f"{pfx}.{k}" if pfx else k, x)
        elif isinstance(v, list):
            if all(not isinstance(x, (dict, list)) for x in v):
                L.append(f"set {_tcl_var(pfx)} [list {' '.join(_tcl(x) for x in v)}]")
        else:
            L.append(f"set {_tcl_var(pfx)} {_tcl(v)}")
    walk("", S)
    return "\n".join(L) + "\n"


def _tcl(v):
    if isinstance(v, bool):
        return "1" if v else "0"
    if isinstance(v, (int, float)):
        return num(v)
    s = str(v)
    return "{" + s + "}" if any(ch in s for ch in " \t\n[]$;\"\\{}") else s


def _tcl_var(key):
    """The array element of a dotted key, braced where the key holds a character Tcl would split or
    substitute (the budget's stage names hold spaces and *)."""
    v = f"::evf_spec({key})"
    return "{" + v + "}" if any(ch in key for ch in " \t\n[]$;\"\\{}") else v


# a key's line (the key, then =) and an inline table after it, for _where
_EQ = r"\s*="
_TABLE = r"\s*\{"


def block_period_ns(name, S):
    """The block's stated clock period in ns: period_ns, or the value of the key period_from names (a key
    in ps or ns, e.g. bench.divider.block_input_period_ps), read there and not typed again."""
    b = S["block"][name]
    if ("period_ns" in b) == ("period_from" in b):
        raise SpecError(f"{_where(S, re.escape('[block.' + name + ']'))}: block.{name}: give either period_ns or period_from")
    if "period_ns" in b:
        return b["period_ns"]
    key = b["period_from"]
    unit = key.rsplit("_", 1)[-1]
    v = get(key, S) if isinstance(key, str) else None
    if unit not in ("ps", "ns") or isinstance(v, bool) or not isinstance(v, (int, float)) or v <= 0:
        raise SpecError(f"{_where(S, 'period_from' + _EQ)}: block.{name}.period_from = {key!r}: not a key of a "
                        f"positive time in ps or ns")
    # ps -> ns: an exact power of ten, so 500 ps is 0.5 as the literal would be
    return v / 1000 if unit == "ps" else v


def block_modes(name, S):
    """(modes, build_mode) of a block whose constraints differ between modes of operation (block.<name>.modes,
    .build_mode: one routed build in the build mode, the signoff STA in every mode); ([], None) for a block
    without. Each generated clock's edges are then either one list or a table with one list per mode."""
    b = S["block"][name]
    modes = b.get("modes")
    if modes is None:
        if "build_mode" in b:
            raise SpecError(f"{_where(S, 'build_mode' + _EQ)}: block.{name}: build_mode without modes")
        for g in b.get("generated_clocks", []):
            if isinstance(g.get("edges"), dict):
                raise SpecError(f"{REL}: block.{name}: generated clock {g.get('name')}: edges per mode, but the "
                                f"block has no modes")
        return [], None
    if (not isinstance(modes, list) or not modes or len(set(modes)) != len(modes)
            or not all(isinstance(m, str) and re.fullmatch(r"[A-Za-z0-9_]+", m) for m in modes)):
        raise SpecError(f"{_where(S, 'modes' + _EQ)}: block.{name}.modes = {modes!r}: not a list of distinct names "
                        f"(letters, digits, _)")
    bm = b.get("build_mode")
    if bm not in modes:
        raise SpecError(f"{_where(S, 'build_mode' + _EQ)}: block.{name}.build_mode = {bm!r}: not one of its modes "
                        f"({', '.join(modes)})")
    for g in b.get("generated_clocks", []):
        e = g.get("edges")
        if isinstance(e, dict) and sorted(e) != sorted(modes):
            raise SpecError(f"{_where(S, 'edges' + _EQ + _TABLE)}: block.{name}: generated clock {g.get('name')}: edges "
                            f"for {', '.join(sorted(e))}, modes {', '.join(modes)}")
    return list(modes), bm


def _ports(p):
    return f"[get_ports {{{p}}}]" if (" " in p or "[" in p) else f"[get_ports {p}]"


SDC_KINDS = ("orfs", "signoff", "derived")


def sdc_text(name, S, kind, mode=None):
    """The block's SDC. kind "orfs": the clock, the generated clocks ORFS's clock tree synthesis takes
    (before_cts = true), I/O delays, input transition, load, derates and design limits (ORFS's SDC_FILE);
    "derived": the other generated clocks and the I/O delays stated against generated clocks alone
    (ORFS reads them once the clock tree exists, flow/orfs/post_cts.tcl: its clock_tree_synthesis cannot take
    them); "signoff": the first followed by the second (the signoff STA). A block with no generated clock
    has a "derived" file of comments only. A block with modes is written in `mode` (default: its
    build_mode); a mode for a block without modes is an error."""
    b = S["block"].get(name)
    if b is None:
        raise SpecError(f"{REL}: no block.{name} (blocks: {', '.join(S['block'])})")
    if kind not in SDC_KINDS:
        raise SpecError(f"unknown SDC kind {kind} (kinds: {', '.join(SDC_KINDS)})")
    modes, build_mode = block_modes(name, S)
    if mode is not None and mode not in modes:
        raise SpecError(f"{REL}: block.{name} has no mode {mode}" +
                        (f" (modes: {', '.join(modes)})" if modes else " (it has no modes)"))
    mode = mode or build_mode
    in_mode = f", mode {mode}" + (" (the routed build's)" if mode == build_mode else "") if modes else ""
    if kind == "derived":
        L = [f"# block.{name}: the generated clocks and the I/O delays stated against them alone, read by ORFS",
             "# once the clock tree exists (flow/orfs/post_cts.tcl; its clock_tree_synthesis cannot take them)",
             f"# written by flow/spec.py from {REL} (block.{name}{in_mode}), derived: do not edit"]
    else:
        L = [f"# {ln}" for ln in b["note"].splitlines()]
        L.append(f"# written by flow/spec.py from {REL} (block.{name}{in_mode}){', signoff' if kind == 'signoff' else ', for ORFS'}: do not edit")
    if kind != "derived":
        L += _sdc_base(name, b, block_period_ns(name, S), mode)
    if kind != "orfs":
        L += _sdc_derived(b, mode)
    return "\n".join(L) + "\n"


def _sdc_base(name, b, period_ns, mode=None):
    L = [f"set clk_period {num(period_ns)}",
         f"create_clock -name {b['clock_port']} -period $clk_period {_ports(b['clock_port'])}"]
    # generated clocks ORFS's clock_tree_synthesis takes (before_cts = true: ser8div's bit clock at the divider's Q)
    L += _generated([g for g in b.get("generated_clocks", []) if g.get("before_cts")], mode)
    for i in b.get("inputs", []):
        L.append(f"set_input_delay {num(i['delay_ns'])} -clock {b['clock_port']} {_ports(i['ports'])}")
    for o in b.get("outputs", []):
        L.append(f"set_output_delay {num(o['delay_ns'])} -clock {b['clock_port']} {_ports(o['ports'])}")
    L.append(f"set_input_transition {num(b['input_transition_ns'])} [all_inputs]")
    L.append(f"set_load {num(b['output_load_pf'])} [all_outputs]")
    L.append(f"set_timing_derate -early {num(b['derate_early'])}")
    L.append(f"set_timing_derate -late {num(b['derate_late'])}")
    L.append(f"set_max_transition {num(b['max_transition_ns'])} [current_design]")
    L.append(f"set_max_capacitance {num(b['max_capacitance_pf'])} [current_design]")
    L.append(f"set_max_fanout {num(b['max_fanout'])} [current_design]")
    return L


def _generated(clocks, mode):
    L = []
    for g in clocks:
        if "edges" in g:
            e = g["edges"][mode] if isinstance(g["edges"], dict) else g["edges"]
            # from a port (the block's clock), or from the pin of another generated clock (its master)
            src = (f"-source [get_ports {g['source_port']}]" if "source_port" in g else
                   f"-source [get_pins {g['source_pin']}] -master_clock {g['master_clock']}")
            L.append(f"create_generated_clock -name {g['name']} {src} "
                     f"-edges {{{' '.join(map(str, e))}}} [get_pins {g['pin']}]")
        else:
            L.append(f"create_generated_clock -name {g['name']} -master_clock {g['master_clock']} "
                     f"-source [get_pins {g['source_pin']}] -divide_by {g['divide_by']} {_ports(g['port'])}")
    return L


def _sdc_derived(b, mode=None):
    L = _generated([g for g in b.get("generated_clocks", []) if not g.get("before_cts")], mode)
    for i in b.get("clocked_inputs", []):
        fall = " -clock_fall" if i.get("clock_fall") else ""
        L.append(f"set_input_delay -max {num(i['max_ns'])} -clock {i['clock']}{fall} {_ports(i['ports'])}")
        L.append(f"set_input_delay -min {num(i['min_ns'])} -clock {i['clock']}{fall} {_ports(i['ports'])}")
    for o in b.get("clocked_outputs", []):
        L.append(f"set_output_delay {num(o['delay_ns'])} -clock {o['clock']} {_ports(o['ports'])}")
    return L


def main(argv):
    if not argv:
        print(__doc__, file=sys.stderr)
        return 2
    S = load()
    try:
        cmd = argv[0]
        if cmd == "make" and len(argv) == 2:
            _write(argv[1], make_text(S))
        elif cmd == "tcl" and len(argv) == 2:
            _write(argv[1], tcl_text(S))
        elif cmd == "sdc" and len(argv) in (3, 4, 5, 6):
            rest, kind, mode = argv[3:], "orfs", None
            while rest:
                if rest[0] in ("--signoff", "--derived") and kind == "orfs":
                    kind, rest = rest[0][2:], rest[1:]
                elif rest[0] == "--mode" and len(rest) > 1 and mode is None:
                    mode, rest = rest[1], rest[2:]
                else:
                    print(__doc__, file=sys.stderr)
                    return 2
            _write(argv[2], sdc_text(argv[1], S, kind, mode))
        elif cmd == "get" and len(argv) == 2:
            v = get(argv[1], S)
            print(" ".join(num(x) if not isinstance(x, str) else x for x in v) if isinstance(v, list)
                  else (num(v) if not isinstance(v, str) else v))
        elif cmd == "scope" and len(argv) == 1:
            for n, r, p in scope_items(S):
                print(f"{n}\t{r}\t{' '.join(p)}")
        else:
            print(__doc__, file=sys.stderr)
            return 2
    except SpecError as e:
        print(e, file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
