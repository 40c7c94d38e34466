* derived_clock_ok with X1 replaced by the r3a_fail stage (two adjacent n-dynamic blocks with no
* inversion between): the derived clock makes X1's blocks classifiable, and the r3a violation inside
* its domain is still found.
* expect: FAIL
* expect-class: X1/y1=n-dynamic X1/y2=n-dynamic X1/qb=n-latch
* expect-violation: r3a X1/y1 X1/y2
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
.SUBCKT bad D CK Q VDD VSS
MPy1 y1 CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MNy1a y1 D y1_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNy1b y1_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPy2 y2 CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MNy2a y2 y1 y2_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNy2b y2_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPqb qb y2 VDD VDD sg13_lv_pmos w=1u l=0.13u
MNqba qb CK qb_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNqbb qb_f y2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPQ Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MNQ Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
.SUBCKT derived_clock_r3a_fail DIN CK Q C2 VDD VSS
X0 nc2 CK C2 VDD VSS tspc
Xi C2 nc2 VDD VSS inv
Xb C2B C2 VDD VSS buf
X2 DIN CK q2 VDD VSS tspc
X1 q2 C2B Q VDD VSS bad
.ENDS
