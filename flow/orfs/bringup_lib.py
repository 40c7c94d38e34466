#!/usr/bin/env python3
"""TEMPORARY bring-up Liberty for the demonstrator flow, used only until crates/charz writes
views/lib/evalflop_{typ_1p20V_25C,slow_1p08V_125C}.lib. Output goes under build/ and is never committed.

Numbers: clock-to-Q (rise/fall) per flop and corner from build/reports/char.tsv (extracted-netlist
ngspice runs by charz); everything else is a placeholder, NOT characterised: delay slope 4 ns/pF at
drive 1 (2 at drive 2), output transition, setup 80 ps, hold 30 ps, pin capacitances 2-3 fF, no power.
Area from the LEF SIZE. usage: bringup_lib.py CHAR_TSV LEF CORNER(tt|ss) OUT.lib
"""
import re
import sys

char_tsv, lef, corner, out = sys.argv[1:5]
name = {"tt": "evalflop_typ_1p20V_25C", "ss": "evalflop_slow_1p08V_125C"}[corner]
volt, temp = {"tt": (1.2, 25), "ss": (1.08, 125)}[corner]
derate = 1.0 if corner == "tt" else 1.6

sizes = {}
cur = None
for line in open(lef):
    m = re.match(r"MACRO (\S+)", line)
    if m:
        cur = m.group(1)
    m = re.match(r"\s+SIZE ([\d.]+) BY ([\d.]+)", line)
    if m and cur:
        sizes[cur] = float(m.group(1)) * float(m.group(2))

tcq = {}
hdr = None
for line in open(char_tsv):
    t = line.rstrip("\n").split("\t")
    if hdr is None:
        hdr = t
        continue
    r = dict(zip(hdr, t))
    if r["corner"] == corner and r["cell"].startswith("evf_"):
        tcq[r["cell"]] = (float(r["tcq_r_ps"]) / 1000, float(r["tcq_f_ps"]) / 1000)

SLEW = (0.01, 0.5)
LOAD = (0.001, 0.1)


def table(kind, base, k):
    vals = ", ".join('"%s"' % ", ".join("%.4f" % (base + k * (c - LOAD[0]) + 0.1 * s) for c in LOAD) for s in SLEW)
    return "        %s (tmpl_2x2) {\n          index_1 (\"%s\");\n          index_2 (\"%s\");\n          values (%s);\n        }\n" % (
        kind, ", ".join(map(str, SLEW)), ", ".join(map(str, LOAD)), vals)


def scalar(kind, v):
    return "        %s (scalar) { values (\"%.4f\"); }\n" % (kind, v)


o = []
o.append("""/* TEMPORARY bring-up Liberty written by flow/orfs/bringup_lib.py -- NOT a characterised library.
   clock-to-Q from build/reports/char.tsv (%s); slopes, transitions, setup/hold, caps are placeholders. */
library (%s) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 2.5;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_temperature : %d;
  nom_voltage : %g;
  operating_conditions (%s) { process : 1; temperature : %d; voltage : %g; }
  default_operating_conditions : %s;
  voltage_map (VDD, %g);
  voltage_map (VSS, 0);
  lu_table_template (tmpl_2x2) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5"); index_2 ("0.001, 0.1"); }
""" % (corner, name, temp, volt, name, temp, volt, name, volt))


def pg():
    return ("    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }\n"
            "    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }\n")


for cell in sorted(sizes):
    drive = 2 if cell.endswith("_2") else 1
    k = (4.0 / drive) * derate
    o.append("  cell (%s) {\n    area : %.4f;\n" % (cell, sizes[cell]))
    o.append(pg())
    if cell.startswith("evf_inv"):
        d = 0.02 * derate
        o.append("    pin (A) { direction : input; capacitance : 0.002; related_power_pin : VDD; related_ground_pin : VSS; }\n")
        o.append("    pin (Y) { direction : output; function : \"!A\"; max_capacitance : 0.1; related_power_pin : VDD; related_ground_pin : VSS;\n")
        o.append("      timing () { related_pin : \"A\"; timing_sense : negative_unate;\n")
        for kind in ("cell_rise", "cell_fall"):
            o.append(table(kind, d, k))
        for kind in ("rise_transition", "fall_transition"):
            o.append(table(kind, 0.03, 1.5 * k))
        o.append("      }\n    }\n  }\n")
        continue
    if cell not in tcq:
        # not characterised yet (e.g. a new cell with other pins): left out, said loudly
        print("bringup_lib: WARNING %s left out (no clock-to-Q in %s)" % (cell, char_tsv), file=sys.stderr)
        o.pop()
        o.pop()
        continue
    fall = "etspcf" in cell
    edge = "falling" if fall else "rising"
    o.append("    ff (IQ, IQN) { next_state : \"D\"; clocked_on : \"%sCK\"; }\n" % ("!" if fall else ""))
    o.append("    pin (CK) { direction : input; clock : true; capacitance : 0.003; related_power_pin : VDD; related_ground_pin : VSS; }\n")
    o.append("    pin (D) { direction : input; capacitance : 0.002; related_power_pin : VDD; related_ground_pin : VSS;\n")
    o.append("      timing () { related_pin : \"CK\"; timing_type : setup_%s;\n" % edge)
    o.append(scalar("rise_constraint", 0.08 * derate) + scalar("fall_constraint", 0.08 * derate) + "      }\n")
    o.append("      timing () { related_pin : \"CK\"; timing_type : hold_%s;\n" % edge)
    o.append(scalar("rise_constraint", 0.03 * derate) + scalar("fall_constraint", 0.03 * derate) + "      }\n    }\n")
    o.append("    pin (Q) { direction : output; function : \"IQ\"; max_capacitance : 0.1; related_power_pin : VDD; related_ground_pin : VSS;\n")
    o.append("      timing () { related_pin : \"CK\"; timing_type : %s_edge; timing_sense : non_unate;\n" % edge)
    r, f = tcq[cell]
    o.append(table("cell_rise", r, k) + table("cell_fall", f, k))
    o.append(table("rise_transition", 0.03, 1.5 * k) + table("fall_transition", 0.03, 1.5 * k))
    o.append("      }\n    }\n  }\n")
o.append("}\n")
open(out, "w").write("".join(o))
print("bringup_lib: wrote TEMPORARY %s (corner %s)" % (out, corner))
