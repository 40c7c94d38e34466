* A derived clock: X0 is a divide-by-2 (its Q, c2, feeds back through an inverter to its D) and c2,
* through a buffer, clocks X1. c2 is data for the inverter and a clock for X1 only; X1's blocks are
* classified against its own clock (domain of X0's latch node). X2 (clocked by CK) feeds X1's D: the
* chain leaves CK's domain there and X1's p-chain starts as an input of c2's domain.
* expect: PASS
* expect-class: X0/x=p-latch X0/y=n-dynamic X0/qb=n-latch X1/x=p-latch X1/y=n-dynamic X1/qb=n-latch nc2=static Xb/n1=clock-buffer C2B=clock-buffer
* --- cells shared by the hierarchical cases (hand-written, kit-like structures) ---
.SUBCKT tspc D CK Q VDD VSS
MP1 x1 D VDD VDD sg13_lv_pmos w=1u l=0.13u
MP2 x CK x1 VDD sg13_lv_pmos w=1u l=0.13u
MN1 x D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP3 y CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MN2 y x y1 VSS sg13_lv_nmos w=0.5u l=0.13u
MN3 y1 CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP4 qb y VDD VDD sg13_lv_pmos w=1u l=0.13u
MN4 qb CK q1 VSS sg13_lv_nmos w=0.5u l=0.13u
MN5 q1 y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP5 Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MN6 Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
.SUBCKT inv A Y VDD VSS
MP0 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
MN0 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
.SUBCKT buf X A VDD VSS
MP0 n1 A VDD VDD sg13_lv_pmos w=1u l=0.13u
MN0 n1 A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP1 X n1 VDD VDD sg13_lv_pmos w=1u l=0.13u
MN1 X n1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
.SUBCKT derived_clock_ok DIN CK Q C2 VDD VSS
X0 nc2 CK C2 VDD VSS tspc
Xi C2 nc2 VDD VSS inv
Xb C2B C2 VDD VSS buf
X2 DIN CK q2 VDD VSS tspc
X1 q2 C2B Q VDD VSS tspc
.ENDS
