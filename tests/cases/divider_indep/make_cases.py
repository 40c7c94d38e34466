#!/usr/bin/env python3
"""Writes the cases of the divider's independent bench comparisons (sim/divider/bench.py compare-*), run by
sim/divider/cases.sh (make divider-indep-cases): python3 tests/cases/divider_indep/make_cases.py

Each case is a folder with `cmd` (the compare command, files relative to the folder), `expect` (pass, fail or
exit 2, then texts the output must hold) and its input files; the Liberty files all cases share are in lib/.
The numbers are worked out here by hand (its own bilinear interpolation, its own farthest distance), not by the
bench: a case checks the bench against them.
  fmax-*   the highest input frequency against the characteriser's figures: the farthest distance between the
           two intervals just inside (9.99 %) and just past (10.01 %) limit.char_tolerance, on the side where
           this bench is higher (hi - value) and where it is lower (bound - lo); one modulus past in either
           order; a search without a figure; missing and garbled figure and measurement files.
  ckq-*    CK -> Q against the Liberty: one transition 9.99 % / 10.01 % above and below the table (at a grid
           corner and between the grid points); two deviations in both orders (the worse one named); the
           table halved, rise and fall swapped; a missing, garbled, other-corner, cell-less Liberty; a garbled
           and a missing measurement; a point outside the grid.
  sh-*     MC setup/hold: every case right; a safe-side case that took the wrong value; an other-side case that
           took the right one; a case placed 0.9 ps (inside) and 1.1 ps (past) from the Liberty value +/- the
           margin, both signs; a missing row; a Liberty without the MC constraints.
  measure-* the measuring commands on a missing netlist, one without the divider's ports, an unknown corner:
           stopped before any deck (exit 2, the file and line named).
The margins and tolerances are the specification's (spec/evalflop.toml) when this runs: write the cases again
when they change."""
import os
import shutil
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(os.path.dirname(os.path.dirname(HERE)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
sys.dont_write_bytecode = True
import spec  # noqa: E402

B = spec.get("bench.divider_indep")
CELL = B["cell"]
TT = spec.corner("tt")
SS = spec.corner("ss")
TOL_F = spec.get("limit.char_tolerance")
TOL_A = spec.get("limit.arc_tolerance")
M_SETUP, M_HOLD = B["setup_margin_ps"] * 1e-3, B["hold_margin_ps"] * 1e-3    # ns

# ------------------------------------------------------------------------------------------ Liberty
SLEWS = [0.02, 0.2, 0.6]
LOADS = [0.001, 0.006, 0.024, 0.064]
RISE = [[0.200, 0.220, 0.280, 0.400], [0.250, 0.270, 0.330, 0.450], [0.320, 0.340, 0.400, 0.520]]
FALL = [[0.260, 0.280, 0.330, 0.440], [0.310, 0.330, 0.380, 0.490], [0.380, 0.400, 0.450, 0.560]]
TRAN = [[0.030, 0.050, 0.110, 0.270], [0.032, 0.052, 0.112, 0.272], [0.050, 0.066, 0.120, 0.280]]
# MC constraints: (check, edge) -> 3 x 3 (MC transition x CK transition); the first entry is the one checked
CONS = {("setup", "rise"): -0.0900, ("setup", "fall"): -0.0050, ("hold", "rise"): 0.1000, ("hold", "fall"): 0.0150}


def rows(v):
    return ", \\\n".join(f'            "{", ".join(f"{x:.6f}" for x in r)}"' for r in v)


def delay_table(name, v):
    return f"""        {name} (div_delay_3x4) {{
          index_1 ("{', '.join(map(str, SLEWS))}");
          index_2 ("{', '.join(map(str, LOADS))}");
          values ( \\
{rows(v)} \\
          );
        }}
"""


def cons_table(name, first):
    v = [[first + 0.01 * i + 0.005 * j for j in range(3)] for i in range(3)]
    return f"""        {name} (div_constraint_3x3) {{
          index_1 ("{', '.join(map(str, SLEWS))}");
          index_2 ("{', '.join(map(str, SLEWS))}");
          values ( \\
{rows(v)} \\
          );
        }}
"""


def liberty(vdd=TT["vdd_v"], temp=TT["temp_c"], rise=RISE, fall=FALL, mc=True, cell=CELL, garble=False):
    mc_pin = ""
    if mc:
        mc_pin = """    pin (MC) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.002;
"""
        for check in ("setup", "hold"):
            mc_pin += f"""      timing () {{
        related_pin : "CK";
        timing_type : {check}_rising;
{cons_table("rise_constraint", CONS[(check, "rise")])}{cons_table("fall_constraint", CONS[(check, "fall")])}      }}
"""
        mc_pin += "    }\n"
    text = f"""/* a case of the divider's independent bench (tests/cases/divider_indep/make_cases.py): made-up tables */
library (divider_case) {{
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : {temp};
  nom_voltage : {vdd};
  lu_table_template (div_delay_3x4) {{
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("{', '.join(map(str, SLEWS))}");
    index_2 ("{', '.join(map(str, LOADS))}");
  }}
  lu_table_template (div_constraint_3x3) {{
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("{', '.join(map(str, SLEWS))}");
    index_2 ("{', '.join(map(str, SLEWS))}");
  }}
  cell ({cell}) {{
    area : 40.0;
    pin (CK) {{
      clock : true;
      direction : "input";
      capacitance : 0.002;
    }}
{mc_pin}    pin (Q) {{
      direction : "output";
      timing () {{
        related_pin : "CK";
        timing_type : rising_edge;
{delay_table("cell_rise", rise)}{delay_table("rise_transition", TRAN)}{delay_table("cell_fall", fall)}{delay_table("fall_transition", TRAN)}      }}
    }}
  }}
}}
"""
    if garble:
        # a group closed twice: the file ends early, the text after it is garbled
        text = text.replace("    pin (CK) {\n", "    pin (CK) {\n    }\n    }\n", 1)
    return text


def bilinear(x1, x2, v):
    """By hand: the grid cell holding the point, weights along each index."""
    i = 0 if x1 <= SLEWS[1] else 1
    j = 0 if x2 <= LOADS[1] else (1 if x2 <= LOADS[2] else 2)
    u = (x1 - SLEWS[i]) / (SLEWS[i + 1] - SLEWS[i])
    w = (x2 - LOADS[j]) / (LOADS[j + 1] - LOADS[j])
    return (v[i][j] * (1 - u) * (1 - w) + v[i + 1][j] * u * (1 - w) + v[i][j + 1] * (1 - u) * w
            + v[i + 1][j + 1] * u * w)


# ------------------------------------------------------------------------------------------- writers
CASES = []


def case(name, cmd, expect, files):
    d = os.path.join(HERE, name)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, "cmd"), "w") as f:
        f.write(cmd + "\n")
    with open(os.path.join(d, "expect"), "w") as f:
        f.write("\n".join(expect) + "\n")
    for n, t in files.items():
        with open(os.path.join(d, n), "w") as f:
            f.write(t)
    CASES.append(name)


def tsv(header, rs):
    return "\t".join(header) + "\n" + "".join("\t".join(str(x) for x in r) + "\n" for r in rs)


# --------------------------------------------------------------------------------------------- fmax
FIG_H = ("cell", "corner", "figure", "value", "bound", "note")
FMAX_H = ("cell", "corner", "modulus", "lo_hz", "hi_hz", "runs", "note")
V, STEP = 4.0e9, 32 ** (1 / 64)     # a figure and the characteriser's grid step
BND = float(f"{V * STEP:.4e}")   # as the figures file holds it
RES = 1.008                         # a bracket of this bench (hi / lo)


def figures(rows=None):
    return tsv(FIG_H, rows or [(CELL, "tt", "fmax4", f"{V:.4e}", f"{BND:.4e}", ""),
                               (CELL, "tt", "fmax5", f"{V:.4e}", f"{BND:.4e}", "")])


def above(frac):
    """A bracket whose high end is frac x the figure above it (the farthest pair: hi - value)."""
    hi = V * (1 + frac)
    return hi / RES, hi


def below(frac):
    """A bracket whose low end is frac x the figure below the bound (the farthest pair: bound - lo)."""
    lo = BND - frac * V
    return lo, lo * RES


def measured(b4, b5, note4="-"):
    return tsv(FMAX_H, [(CELL, "tt", 4, f"{b4[0]:.6e}", f"{b4[1]:.6e}", 10, note4),
                        (CELL, "tt", 5, f"{b5[0]:.6e}", f"{b5[1]:.6e}", 10, "-")])


FCMD = "compare-fmax --figures figures.tsv --measured fmax.tsv --corners tt"
IN, PAST = TOL_F - 0.0001, TOL_F + 0.0001
MID_BR = (V * 1.01, V * 1.01 * RES)   # well inside on both sides
item_f = f"{CELL}-fmax-tt"


def fmax_cases():
    case("fmax-above-inside", FCMD, ["pass", f"{item_f} pass:", f"farthest {100 * IN:.2f} %"],
         {"figures.tsv": figures(), "fmax.tsv": measured(above(IN), MID_BR)})
    case("fmax-above-past", FCMD, ["fail", f"{item_f} fail:", f"farthest {100 * PAST:.2f} %"],
         {"figures.tsv": figures(), "fmax.tsv": measured(above(PAST), MID_BR)})
    case("fmax-below-inside", FCMD, ["pass", f"{item_f} pass:", f"farthest {100 * IN:.2f} %"],
         {"figures.tsv": figures(), "fmax.tsv": measured(MID_BR, below(IN))})
    case("fmax-below-past", FCMD, ["fail", f"{item_f} fail:", f"farthest {100 * PAST:.2f} %"],
         {"figures.tsv": figures(), "fmax.tsv": measured(MID_BR, below(PAST))})
    # one modulus past, the other inside, in both orders: the corner fails either way
    case("fmax-div4-past", FCMD, ["fail", f"{item_f} fail:"],
         {"figures.tsv": figures(), "fmax.tsv": measured(below(PAST), above(IN))})
    case("fmax-div5-past", FCMD, ["fail", f"{item_f} fail:"],
         {"figures.tsv": figures(), "fmax.tsv": measured(above(IN), below(PAST))})
    case("fmax-no-figure", FCMD, ["fail", f"{item_f} fail:", "div4: no figure (the low end 1 GHz fails"],
         {"figures.tsv": figures(), "fmax.tsv": measured(MID_BR, MID_BR, note4="the low end 1 GHz fails (0 rises)")})
    case("fmax-figures-missing", FCMD, ["exit 2", "figures.tsv: cannot read"], {"fmax.tsv": measured(MID_BR, MID_BR)})
    bad = figures().replace(f"{V:.4e}\t{BND:.4e}", f"{V:.4e}GHz\t{BND:.4e}", 1)
    case("fmax-figures-garbled", FCMD, ["exit 2", "figures.tsv:2: value"], {"figures.tsv": bad,
                                                                           "fmax.tsv": measured(MID_BR, MID_BR)})
    one = figures([(CELL, "tt", "fmax4", f"{V:.4e}", f"{BND:.4e}", "")])
    case("fmax-figures-no-row", FCMD, ["exit 2", "0 rows of cell " + CELL + ", corner tt, figure fmax5"],
         {"figures.tsv": one, "fmax.tsv": measured(MID_BR, MID_BR)})
    inv = figures([(CELL, "tt", "fmax4", f"{BND:.4e}", f"{V:.4e}", ""), (CELL, "tt", "fmax5", f"{V:.4e}", f"{BND:.4e}", "")])
    case("fmax-figures-bound-below", FCMD, ["exit 2", "figures.tsv:2: value"], {"figures.tsv": inv,
                                                                               "fmax.tsv": measured(MID_BR, MID_BR)})
    case("fmax-measured-garbled", FCMD, ["exit 2", "fmax.tsv:1: header"],
         {"figures.tsv": figures(), "fmax.tsv": measured(MID_BR, MID_BR).replace("lo_hz", "lo", 1)})


# ---------------------------------------------------------------------------------------------- ckq
CKQ_H = ("cell", "corner", "point", "slew_ns", "load_pf", "mc", "edge", "ck_edge_ns", "delay_ns", "transition_ns")
PT_IN = (0.35, 0.015)       # between the grid points
PT_CORNER = (SLEWS[0], LOADS[0])


def ckq_rows(dev=None, pt=PT_IN, order=None, corner="tt"):
    """The four transitions (MC 0/1 x rise/fall) at the point, at the hand-interpolated table value times
    (1 + deviation) for those dev names: {(mc, edge): relative deviation}."""
    dev = dev or {}
    rs = []
    for mc, edge in order or ((0, "rise"), (0, "fall"), (1, "rise"), (1, "fall")):
        want = bilinear(pt[0], pt[1], RISE if edge == "rise" else FALL)
        got = want * (1 + dev.get((mc, edge), 0.0))
        name = "inside" if pt == PT_IN else "point"
        rs.append((CELL, corner, name, pt[0], pt[1], mc, edge, "10.000000", f"{got:.9f}", "0.050000"))
    return tsv(CKQ_H, rs)


CCMD = "compare-ckq --lib ../lib/tt.lib --measured ckq.tsv"
item_c = f"{CELL}-ckq-tt"


def ckq_cases():
    case("ckq-good", CCMD, ["pass", f"{item_c} pass:"], {"ckq.tsv": ckq_rows()})
    for side, sgn in (("above", 1), ("below", -1)):
        case(f"ckq-{side}-inside", CCMD, ["pass", f"{item_c} pass:", f"({100 * sgn * (TOL_A - 0.0001):+.2f} %)"],
             {"ckq.tsv": ckq_rows({(1, "fall"): sgn * (TOL_A - 0.0001)})})
        case(f"ckq-{side}-past", CCMD, ["fail", f"{item_c} fail:", f"({100 * sgn * (TOL_A + 0.0001):+.2f} %)"],
             {"ckq.tsv": ckq_rows({(1, "fall"): sgn * (TOL_A + 0.0001)})})
        # at a grid corner (the table entry itself)
        case(f"ckq-corner-{side}-past", CCMD, ["fail", f"{item_c} fail:"],
             {"ckq.tsv": ckq_rows({(0, "rise"): sgn * (TOL_A + 0.0001)}, pt=PT_CORNER)})
        case(f"ckq-corner-{side}-inside", CCMD, ["pass", f"{item_c} pass:"],
             {"ckq.tsv": ckq_rows({(0, "rise"): sgn * (TOL_A - 0.0001)}, pt=PT_CORNER)})
    # the farthest deviation is the one written, whichever row comes first; a past one fails in either order
    o1 = ((0, "rise"), (0, "fall"), (1, "rise"), (1, "fall"))
    o2 = tuple(reversed(o1))
    for tag, order in (("a", o1), ("b", o2)):
        case(f"ckq-farthest-{tag}", CCMD, ["pass", f"farthest inside MC=0 Q rise", "(-9.00 %)"],
             {"ckq.tsv": ckq_rows({(0, "rise"): -0.09, (1, "fall"): 0.08}, order=order)})
        case(f"ckq-two-past-{tag}", CCMD, ["fail", f"{item_c} fail:", "(+12.00 %)"],
             {"ckq.tsv": ckq_rows({(0, "rise"): 0.05, (1, "fall"): 0.12}, order=order)})
    half = [[x / 2 for x in r] for r in RISE], [[x / 2 for x in r] for r in FALL]
    with open(os.path.join(HERE, "lib", "halved.lib"), "w") as f:
        f.write(liberty(rise=half[0], fall=half[1]))
    case("ckq-lib-halved", CCMD.replace("tt.lib", "halved.lib"), ["fail", f"{item_c} fail:", "(+100.00 %)"],
         {"ckq.tsv": ckq_rows()})
    with open(os.path.join(HERE, "lib", "swapped.lib"), "w") as f:
        f.write(liberty(rise=FALL, fall=RISE))
    case("ckq-lib-swapped", CCMD.replace("tt.lib", "swapped.lib"), ["fail", f"{item_c} fail:"],
         {"ckq.tsv": ckq_rows(pt=PT_CORNER)})
    case("ckq-lib-missing", CCMD.replace("tt.lib", "none.lib"), ["exit 2", "none.lib: cannot read the Liberty file"],
         {"ckq.tsv": ckq_rows()})
    with open(os.path.join(HERE, "lib", "garbled.lib"), "w") as f:
        f.write(liberty(garble=True))
    case("ckq-lib-garbled", CCMD.replace("tt.lib", "garbled.lib"), ["exit 2", "garbled.lib:"], {"ckq.tsv": ckq_rows()})
    case("ckq-lib-other-corner", CCMD.replace("tt.lib", "ss.lib"), ["exit 2", "the Liberty of another corner"],
         {"ckq.tsv": ckq_rows()})
    with open(os.path.join(HERE, "lib", "nocell.lib"), "w") as f:
        f.write(liberty(cell="evf_other_1"))
    case("ckq-lib-no-cell", CCMD.replace("tt.lib", "nocell.lib"), ["exit 2", f"0 cell groups {CELL}"],
         {"ckq.tsv": ckq_rows()})
    case("ckq-measured-garbled", CCMD, ["exit 2", "ckq.tsv:3: delay_ns"],
         {"ckq.tsv": ckq_rows().replace("\tfall\t10.000000\t", "\tfall\t10.000000\t0.3x", 1)})
    case("ckq-measured-missing", CCMD, ["exit 2", "ckq.tsv: cannot read"], {})
    case("ckq-outside-grid", CCMD, ["exit 2", "outside the table's index"],
         {"ckq.tsv": ckq_rows(pt=(SLEWS[-1] * 1.01, 0.015))})


# ----------------------------------------------------------------------------------------- setup/hold
SH_H = ("cell", "corner", "check", "edge", "side", "mc_slew_ns", "ck_slew_ns", "liberty_ns", "target_ns",
        "placed_ns", "taken", "expect", "ok", "note")
RIGHT = {("setup", "rise"): 1, ("setup", "fall"): 0, ("hold", "rise"): 0, ("hold", "fall"): 1}


def sh_rows(flip=None, shift=None, drop=None):
    """Every case placed at L +/- margin, the safe side right (ok 1), the other wrong (ok 0); flip: the cases
    whose outcome is the other; shift: {case: ns added to the placement}; drop: a case left out."""
    rs = []
    for (check, edge), L in CONS.items():
        for side, sgn in (("pass", 1), ("fail", -1)):
            k = (check, edge, side)
            if k == drop:
                continue
            m = M_SETUP if check == "setup" else M_HOLD
            tgt = L + sgn * m
            placed = tgt + (shift or {}).get(k, 0.0)
            ok = (side == "pass") != (k in (flip or ()))
            right = RIGHT[(check, edge)]
            rs.append((CELL, "tt", check, edge, side, SLEWS[0], SLEWS[0], f"{L:.6f}", f"{tgt:.6f}", f"{placed:.7f}",
                       right if ok else 1 - right, right, int(ok), "-"))
    return tsv(SH_H, rs)


SCMD = "compare-setuphold --lib ../lib/tt.lib --measured setuphold.tsv"
item_s = f"{CELL}-setuphold-tt"


def sh_cases():
    case("sh-good", SCMD, ["pass", f"{item_s} pass:"], {"setuphold.tsv": sh_rows()})
    case("sh-safe-side-wrong", SCMD, ["fail", f"{item_s} fail:", "setup rise at"],
         {"setuphold.tsv": sh_rows(flip=[("setup", "rise", "pass")])})
    case("sh-other-side-right", SCMD, ["fail", f"{item_s} fail:", "hold fall at"],
         {"setuphold.tsv": sh_rows(flip=[("hold", "fall", "fail")])})
    for tag, dt, verdict in (("late-inside", 0.0009, "pass"), ("late-past", 0.0011, "fail"),
                             ("early-inside", -0.0009, "pass"), ("early-past", -0.0011, "fail")):
        exp = [verdict, f"{item_s} {verdict}:"] + (["(not placed)"] if verdict == "fail" else [])
        case(f"sh-placed-{tag}", SCMD, exp, {"setuphold.tsv": sh_rows(shift={("hold", "rise", "fail"): dt})})
    case("sh-missing-row", SCMD, ["exit 2", "0 rows of corner tt, check setup, edge fall, side pass"],
         {"setuphold.tsv": sh_rows(drop=("setup", "fall", "pass"))})
    with open(os.path.join(HERE, "lib", "nomc.lib"), "w") as f:
        f.write(liberty(mc=False))
    case("sh-lib-no-mc", SCMD.replace("tt.lib", "nomc.lib"), ["exit 2", "0 pin groups MC"],
         {"setuphold.tsv": sh_rows()})
    case("sh-measured-garbled", SCMD, ["exit 2", "setuphold.tsv:2: ok"],
         {"setuphold.tsv": sh_rows().replace("\t1\t-\n", "\tyes\t-\n", 1)})


def measure_cases():
    """The measuring commands stop before any deck when their netlist is missing or not the divider's."""
    case("measure-pex-missing", f"fmax --pex nowhere --corners tt --out out {CELL}",
         ["exit 2", f"nowhere/{CELL}.spice: cannot read the extracted netlist"], {})
    os.makedirs(os.path.join(HERE, "measure-pex-ports", "pex"))
    with open(os.path.join(HERE, "measure-pex-ports", "pex", f"{CELL}.spice"), "w") as f:
        f.write(f"* a netlist without the VSS port\n.subckt {CELL} VDD CK MC Q\n"
                "X0 Q CK VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    case("measure-pex-ports", f"ckq --pex pex --lib ../lib/tt.lib --corner tt --out out {CELL}",
         ["exit 2", f"pex/{CELL}.spice:2: ports VDD CK MC Q"], {})
    case("measure-corner-unknown", f"setuphold --lib ../lib/tt.lib --corner nokit --out out {CELL}",
         ["exit 2", "unknown corner nokit"], {})


def main():
    for n in os.listdir(HERE):
        p = os.path.join(HERE, n)
        if os.path.isdir(p):
            shutil.rmtree(p)
    os.makedirs(os.path.join(HERE, "lib"))
    with open(os.path.join(HERE, "lib", "tt.lib"), "w") as f:
        f.write(liberty())
    with open(os.path.join(HERE, "lib", "ss.lib"), "w") as f:
        f.write(liberty(vdd=SS["vdd_v"], temp=SS["temp_c"]))
    fmax_cases()
    ckq_cases()
    sh_cases()
    measure_cases()
    print(f"{len(CASES)} cases in {HERE}")


if __name__ == "__main__":
    main()
