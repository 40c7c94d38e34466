.SUBCKT evf_tspc_1 D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B
* evf_tspc_1 -- conventional rising-edge 9-transistor TSPC D flip-flop (Yuan/Svensson;
* E-TSPC paper Fig. 3, Razavi Fig. 6) plus an output inverter.
* Hand-written LVS reference (not derived from layout).
* Stage 1 p-latch (transparent CK=0): x = !D.  Stage 2 n-dynamic (precharge CK=0,
* evaluate CK=1): y = !x.  Stage 3 n-latch (transparent CK=1): qb = !y = !D.
* Why the output inverter: the 9T cascade ends in qb = !D, the wrong polarity for Q, and
* qb is a dynamic node (floating while CK=0); the inverter gives Q = D with a static,
* sized driver and keeps output load/noise off the storage node. qb is not offered as
* QN because it is dynamic and weak.
* stage 1, p-latch: two PMOS in series (D, CK) need 2x the width of the single NMOS
* to pull x up as fast as MN0 pulls it down: p 0.84u each, n 0.42u
MP0 x1 D VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP1 x CK x1 VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN0 x D VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* stage 2, n-dynamic: precharge p 0.64u; evaluation stack made strong (0.74u each) so y
* falls quickly after CK rises -- this limits the race glitch on qb (Razavi Fig. 9)
MP2 y CK VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN1 y x y1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 y1 CK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* stage 3, n-latch: pull-up p 0.84u; the NMOS stack is kept weaker (0.52u) than stage 2
* for the same race reason (qb must not dip while y is still falling)
MP3 qb y VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN3 qb CK q1 VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MN4 q1 y VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
* output inverter: drive 1 = sg13g2_inv_1 strength (n 0.74u / p 1.12u)
MN5 Q qb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP5 Q qb VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
