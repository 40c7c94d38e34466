* One dynamic block precharged by CK and evaluated by a counter-made clock C2 (X0's Q through a
* buffer): the two clock inputs have unrelated roots, so the block has no phase to be classified in.
* expect: FAIL
* expect-violation: unclassified Xd/y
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
.SUBCKT dyn2 D CK CLK Y VDD VSS
MPy y CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MNya y D y_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNyb y_f CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPY Y y VDD VDD sg13_lv_pmos w=1u l=0.13u
MNY Y y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
.SUBCKT unrelated_clocks_fail DIN CK Q C2 VDD VSS
X0 nc2 CK C2 VDD VSS tspc
Xi C2 nc2 VDD VSS inv
Xb C2B C2 VDD VSS buf
Xd DIN CK C2B Q VDD VSS dyn2
.ENDS
