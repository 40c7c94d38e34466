.SUBCKT evf_tspcnand_1 A B CK Q VDD VSS
*.PININFO A:I B:I CK:I Q:O VDD:B VSS:B
* evf_tspcnand_1 -- rising-edge TSPC flop (evf_tspc_1) with the logic merged into the
* master's first stage (Razavi Fig. 7(c): the latch's input devices replaced by dual
* logic blocks; Saxena, TSPC div-2 with a NAND in the master latch): Q <= !(A & B).
* Hand-written LVS reference (not derived from layout).
* Why one inverter more than evf_tspc: the TSPC path x -> y -> qb -> Q has four
* inversions, so a NAND in stage 1 (x = !(A&B)) gives Q = A&B at the usual output,
* and every function a single CMOS stage 1 can make of A, B is negative-unate there:
* Q = !(A&B) is out of reach without one more inversion. qb carries the NAND polarity
* but is dynamic, so it is buffered by two inverters (qb -> qi -> Q) instead of one;
* this costs 2 transistors, inverting A and B in front of the flop would cost 4.
* Stage 1 p-latch NAND (transparent CK=0): x = !(A&B). Stage 2 n-dynamic: y = !x = A&B.
* Stage 3 n-latch: qb = !y = !(A&B). qi = !qb; Q = !qi = !(A&B).
* stage 1, NAND p-latch: pull-up = CK PMOS in series with A || B PMOS (two high, as
* evf_tspc: p 0.84u each); pull-down = A, B NMOS in series, two high where evf_tspc has
* one: 2 x 0.42u = 0.84u each
MP0 x1 A VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP1 x1 B VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP2 x CK x1 VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN0 x A n1 VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
* stage 2, n-dynamic (as evf_tspc): precharge p 0.64u; evaluation stack 0.74u each so y
* falls quickly after CK rises (limits the race glitch on qb, Razavi Fig. 9); x now has
* more drain capacitance, the stack is unchanged
MP3 y CK VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN2 y x y1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 y1 CK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* stage 3, n-latch (as evf_tspc): pull-up p 0.84u; NMOS stack kept weaker (0.52u) than
* stage 2 for the same race reason
MP4 qb y VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN4 qb CK q1 VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MN5 q1 y VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
* polarity inverter qi = !qb: only isolates the dynamic qb and drives the output
* inverter's gates (1.86u); n 0.3u / p 0.42u keeps the load on qb as small as evf_tspc's
MN6 qi qb VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP5 qi qb VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* output inverter: drive 1 = sg13g2_inv_1 strength (n 0.74u / p 1.12u)
MN7 Q qi VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP6 Q qi VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
