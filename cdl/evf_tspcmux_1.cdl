.SUBCKT evf_tspcmux_1 D0 D1 S CK Q VDD VSS
*.PININFO D0:I D1:I S:I CK:I Q:O VDD:B VSS:B
* evf_tspcmux_1 -- rising-edge TSPC flop (evf_tspc_1) with the logic merged into the
* master's first stage (Razavi Fig. 7(c): the latch's input devices replaced by dual
* logic blocks; Saxena, TSPC div-2 with a NAND in the master latch): Q <= S ? D1 : D0.
* Hand-written LVS reference (not derived from layout).
* Composition rules: XOR and MUX are binate (they need an input in both polarities), and
* every TSPC block is one inverting CMOS stage, so the master's p-latch alone can only make
* negative-unate functions of the pins. An inverter after a latch is no way out (it turns
* the latch's hold-time fall into a rise at the n-dynamic stage's input: the race the rules
* forbid). The nearest correct form keeps the one unavoidable inversion as a static gate
* in front of the merged p-latch (sn = !S). Definition 1 starts the p-chain
* past that gate (a gate in front of a flop, its delay in the setup time), so r1 holds;
* `make rules-check` expects PASS (argument: tests/cases/rules/expected.tsv).
* Stage 1 p-latch AOI22 (transparent CK=0): x = !(S&D1 | sn&D0), sn = !S.
* Stage 2 n-dynamic: y = !x; stage 3 n-latch: qb = !y; output inverter Q = !qb.
* select inverter sn = !S: static, unclocked, drives one PMOS and one NMOS gate of
* stage 1; n 0.42u / p 0.64u keeps its delay (which adds to the setup time of S) short
MN0 sn S VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 sn S VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* stage 1, AOI22 p-latch: pull-up = (S || D1 PMOS) in series with (sn || D0 PMOS) in
* series with the CK PMOS next to x: three high, 1.5 x 0.84u = 1.26u each
MP1 p1 S VDD VDD sg13_lv_pmos m=1 w=1.26u l=0.13u ng=1
MP2 p1 D1 VDD VDD sg13_lv_pmos m=1 w=1.26u l=0.13u ng=1
MP3 x1 sn p1 VDD sg13_lv_pmos m=1 w=1.26u l=0.13u ng=1
MP4 x1 D0 p1 VDD sg13_lv_pmos m=1 w=1.26u l=0.13u ng=1
MP5 x CK x1 VDD sg13_lv_pmos m=1 w=1.26u l=0.13u ng=1
* pull-down = (S,D1 NMOS in series || sn,D0 NMOS in series): two high, 0.84u each
MN1 x D1 n1 VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MN2 n1 S VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MN3 x D0 n2 VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MN4 n2 sn VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
* stage 2, n-dynamic (as evf_tspc): precharge p 0.64u; evaluation stack 0.74u each so y
* falls quickly after CK rises (limits the race glitch on qb, Razavi Fig. 9); x now has
* more drain capacitance, the stack is unchanged
MP6 y CK VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN5 y x y1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN6 y1 CK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* stage 3, n-latch (as evf_tspc): pull-up p 0.84u; NMOS stack kept weaker (0.52u) than
* stage 2 for the same race reason
MP7 qb y VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN7 qb CK q1 VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MN8 q1 y VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
* output inverter: drive 1 = sg13g2_inv_1 strength (n 0.74u / p 1.12u)
MN9 Q qb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP8 Q qb VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
