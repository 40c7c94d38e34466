* A primary input through a static input buffer (ORFS inputN) into a TSPC flop, and a static gate
* (NAND of two inputs) in front of a second flop. Definition 1 item 2 starts a chain at the output of
* the last static block after its source; read for external inputs as for block outputs, the p-chain
* starts at the buffer's / gate's output and r1 holds (see tests/cases/rules/expected.tsv for the
* argument from Theorem 5 and hyp2).
* expect: PASS
* expect-class: Xb/n1=static din_b=static nd=static X0/x=p-latch X1/x=p-latch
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
.SUBCKT input_buffer_ok DIN A B CK Q Q1 VDD VSS
Xb din_b DIN VDD VSS buf
X0 din_b CK Q VDD VSS tspc
MPa nd A VDD VDD sg13_lv_pmos w=1u l=0.13u
MPb nd B VDD VDD sg13_lv_pmos w=1u l=0.13u
MNa nd A nd_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNb nd_f B VSS VSS sg13_lv_nmos w=0.5u l=0.13u
X1 nd CK Q1 VDD VSS tspc
.ENDS
