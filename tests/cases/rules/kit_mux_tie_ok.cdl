* A TSPC flop loaded through a kit-style mux2 (select inverter inside the cell) with a seed bit from a
* tie-high cell, and a second mux whose data input is tied low: the mux core is static once Sb is
* taken as the inverse of S that its own inverter makes (not a free input), and the tie outputs are
* constants (supplies), not unclocked holding blocks.
* expect: PASS
* expect-class: Xm/net6=static Xm/Sb=static Xf/x=p-latch Xf/y=n-dynamic Xf/qb=n-latch Xm2/net6=static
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
* 2:1 mux as the kit sg13g2_mux2_1 draws it: select inverter Sb inside, AOI-like core net6, output inverter
.SUBCKT mux2 X A0 A1 S VDD VSS
MP1 net4 S VDD VDD sg13_lv_pmos w=1u l=0.13u
MP2 net6 A0 net4 VDD sg13_lv_pmos w=1u l=0.13u
MP3 net5 Sb VDD VDD sg13_lv_pmos w=1u l=0.13u
MP4 net6 A1 net5 VDD sg13_lv_pmos w=1u l=0.13u
MN1 net6 A0 net1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 net1 Sb VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 net6 A1 net3 VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 net3 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Sb S VDD VDD sg13_lv_pmos w=0.84u l=0.13u
MN0 Sb S VSS VSS sg13_lv_nmos w=0.55u l=0.13u
MP5 X net6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN5 X net6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
* tie-high as the kit sg13g2_tiehi draws it: diode-connected n, then p, n, p
.SUBCKT tiehi L_HI VDD VSS
MN0 net1 net1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP0 net2 net1 VDD VDD sg13_lv_pmos w=0.66u l=0.13u
MN1 net3 net2 VSS VSS sg13_lv_nmos w=0.795u l=0.13u
MP1 L_HI net3 VDD VDD sg13_lv_pmos w=1.155u l=0.13u
.ENDS
* tie-low as the kit sg13g2_tielo draws it
.SUBCKT tielo L_LO VDD VSS
MP0 net2 net2 VDD VDD sg13_lv_pmos w=0.3u l=0.13u
MN0 net3 net2 VSS VSS sg13_lv_nmos w=0.385u l=0.13u
MP1 net1 net3 VDD VDD sg13_lv_pmos w=1.045u l=0.13u
MN1 L_LO net1 VSS VSS sg13_lv_nmos w=0.88u l=0.13u
.ENDS
.SUBCKT kit_mux_tie_ok DIN LOAD CK Q Q2 VDD VSS
Xt seed VDD VSS tiehi
Xl zero VDD VSS tielo
Xm d DIN seed LOAD VDD VSS mux2
Xf d CK Q VDD VSS tspc
Xm2 d2 Q zero LOAD VDD VSS mux2
Xf2 d2 CK Q2 VDD VSS tspc
.ENDS
