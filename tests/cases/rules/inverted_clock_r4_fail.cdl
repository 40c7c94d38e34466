* inverted_clock_ok with X1 replaced by a stage whose n-latch follows the n-dynamic block through
* one static inverter (odd inversions): r4 in the inverted-clock domain is still flagged.
* expect: FAIL
* expect-class: X1/y=n-dynamic X1/qb=n-latch
* expect-violation: r4 X1/y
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
.SUBCKT bad4 D CK Q VDD VSS
MPy y CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MNya y D y_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNyb y_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPyi yi y VDD VDD sg13_lv_pmos w=1u l=0.13u
MNyi yi y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPqb qb yi VDD VDD sg13_lv_pmos w=1u l=0.13u
MNqba qb CK qb_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNqbb qb_f yi VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPQ Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MNQ Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
.SUBCKT inverted_clock_r4_fail DIN CK Q VDD VSS
Xi CK CKB VDD VSS inv
X0 DIN CK q0 VDD VSS tspc
X1 q0 CKB Q VDD VSS bad4
.ENDS
