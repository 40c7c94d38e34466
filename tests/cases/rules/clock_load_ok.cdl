* A CTS dummy load: an inverter on the clock net whose output goes nowhere (OpenROAD's clkload
* cells). It only loads the clock: a clock load, not an unclassifiable block.
* expect: PASS
* expect-class: X0/x=p-latch (_unconnected_0)=clock-load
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
.SUBCKT clock_load_ok DIN CK Q VDD VSS
X0 DIN CK Q VDD VSS tspc
Xload CK _unconnected_0 VDD VSS inv
.ENDS
