* des8's counter form: X1 is clocked by an inverter cell's output (a falling-edge flop built from
* the rising-edge cell). Its blocks are classified against the inverted clock (p-latch, n-dynamic,
* n-latch); X0 (clocked by CK) feeds it, and that chain ends where the inverted-clock domain begins.
* expect: PASS
* expect-class: X0/x=p-latch X1/x=p-latch X1/y=n-dynamic X1/qb=n-latch CKB=clock-buffer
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
.SUBCKT inverted_clock_ok DIN CK Q VDD VSS
Xi CK CKB VDD VSS inv
X0 DIN CK q0 VDD VSS tspc
X1 q0 CKB Q VDD VSS tspc
.ENDS
