# Parasitic extraction and the post-layout functional check

(To be merged into the project README.)

## Extraction (`make pex`)

`flow/magic/extract.sh GDS CELL OUTDIR` runs `flow/magic/extract.tcl` in Magic batch mode with the
kit's `libs.tech/magic/ihp-sg13g2.magicrc`: `gds read`, `load`, `extract all`, `ext2spice lvs`,
`ext2spice cthresh 0` (after `lvs`, which sets it to infinity), `ext2spice format ngspice`,
`ext2spice -o`. The result is `build/pex/<cell>.spice`: one flat subcircuit, every device an
`X... sg13_lv_nmos|sg13_lv_pmos` call with w, l, ad, as, pd, ps, plus every ground and coupling
capacitance Magic finds (C-only; no `extresist`). Our cells come from `build/gds/<cell>.gds`
(`make cells`), the kit's `sg13g2_dfrbpq_1` and `sg13g2_dfrbp_1` from the kit GDS at run time, with
the same script. `build/reports/pex.tsv` lists MOSFETs, capacitors and extraction seconds per cell.

Magic's port order differs from the CDL (e.g. `sg13g2_dfrbpq_1 VDD D Q CLK VSS RESET_B`), so the
benches bind ports by name from the `.subckt` line.

## `pre_layout`: 0 on extracted netlists

The kit's `sg13_lv_nmos`/`sg13_lv_pmos` subcircuits default to `pre_layout=1`; in
`sg13g2_moslv_parm.lib` it enters as `lov = 2.9423e-08 - (1-pre_layout)*9e-09` (and similar for
`dlq`, pmos likewise): with `pre_layout=1` the gate overlap length is 9 nm longer (about
0.14 fF per um of width per side with tox 2.24 nm), an estimate of the gate-to-contact/M1
parasitics that a schematic does not have. An extracted netlist is a post-layout netlist: Magic
adds the wiring capacitance itself, including Metal1-to-gate-poly coupling (its extract rules
count FET gate poly as a target for the layers above). We therefore set **`pre_layout=0` on every
device of every Magic-extracted netlist** (the deck writer appends it to each MOSFET call of its
copy `dut.spice`), for our cells and the kit flops alike; schematic netlists (the kit drivers and
loads in the benches) keep the kit default `pre_layout=1`.

Check against the kit's own timing (sg13g2_dfrbpq_1, CLK->Q at 50 %, tt 1.20 V 25 C, ideal CLK
ramp of 18.6 ps 20-80 %, load 1 fF / 23.4 fF; `typ_1p20V_25C.lib` first table entries):

| netlist                        | rise 1 fF | fall 1 fF | rise 23.4 fF | fall 23.4 fF |
|--------------------------------|-----------|-----------|--------------|--------------|
| kit Liberty                    | 156.3 ps  | 154.3 ps  | 221.6 ps     | 208.9 ps     |
| kit schematic (pre_layout=1)   | 146.4     | 141.8     | 211.7        | 195.9        |
| Magic extraction, pre_layout=0 | 134.7     | 145.9     | 198.8        | 199.1        |
| Magic extraction, pre_layout=1 | 169.1     | 178.4     | 234.7        | 233.4        |

pre_layout=0 is 5-14 % faster than the kit Liberty (mean -8.6 %), pre_layout=1 is 6-16 % slower
(mean +10.4 %); the switch alone moves clock-to-Q by 16-25 %. Magic does not extract the
contact-bar-to-gate capacitance (contacts have no sidewall capacitance in its rules), which is
the likely rest of the gap at pre_layout=0; we accept this small, known underestimate rather than
double-counting the gate coupling Magic does extract. Because the kit flops go through the same
extraction and the same setting, every comparison stays like against like.

## Functional check (`make postlayout`)

Rust crate `charz` (`charz::postlayout::run`, binary `charz-postlayout`). Per flop (library cells
whose CDL has a CK pin, plus the two kit flops) and corner (`mos_tt` 1.20 V 25 C; `mos_ss` 1.08 V
125 C), one ngspice transient on the extracted netlist:

- clock 500 MHz (2 ns) at both corners; 80 active edges, the first at 2 ns; the fall-edge cells
  `evf_etspcf_*` have a falling active edge;
- D: 80 bits of a 16-bit LFSR (x^16+x^14+x^13+x^11+1, seed 0xACE1) written to
  `build/postlayout/stim.txt`, which both the Icarus bench (`$readmemb`) and the deck writer read;
  bit k is applied T/4 after active edge k-1 (setup 3T/4, hold T/4);
- D and CK are ideal 40 ps ramps into one kit `sg13g2_inv_1` each (kit schematic netlist), whose
  outputs drive the pins; kit flops' RESET_B is tied to VDD;
- Q (and QN/Q_N) each drive one kit `sg13g2_inv_1` input plus 2 fF wire;
- `.tran 50p` with a largest internal step of 200 ps and Gear integration (`[bench.postlayout]` of
  spec/evalflop.toml, which gives the convergence comparison), ngspice 1 thread per deck
  (`set num_threads=1` in the `.spiceinit` copy beside each deck), one deck per core;
- outputs are sampled T/10 (200 ps) before every active edge, 81 samples; sample k shows the bit
  taken at edge k-1; it is correct only when within 10 % of VDD of the rail the Verilog model gives;
- the expected sequence is the cell's Verilog model (`verilog/evalflop.v`; kit flops: the kit's
  module copied out of `sg13g2_stdcell.v` at run time, plus `sg13g2_udp.v`) simulated in Icarus on
  the same stimulus and timing; leading samples where Verilog gives X are skipped (1: the sample
  before the first edge), so 80 cycles are compared;
- swing: min and max of each output after the first edge within 10 % of VSS and VDD.

Report: `build/reports/postlayout.tsv` (cell, corner, cycles, skipped, mismatches, output
min/max, ngspice seconds, result), per run `build/postlayout/<cell>/<corner>/report.txt` (cycle by
cycle), and one result `postlayout <cell>-<corner>` each.
