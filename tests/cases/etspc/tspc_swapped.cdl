* TSPC flop with CK and D swapped: must be rejected.
* expect: FAIL
.SUBCKT tspc_swapped D CK Q VDD VSS
MP1 x1 CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MP2 x D x1 VDD sg13_lv_pmos w=1u l=0.13u
MN1 x CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP3 y D VDD VDD sg13_lv_pmos w=1u l=0.13u
MN2 y x y1 VSS sg13_lv_nmos w=0.5u l=0.13u
MN3 y1 D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP4 qb y VDD VDD sg13_lv_pmos w=1u l=0.13u
MN4 qb D q1 VSS sg13_lv_nmos w=0.5u l=0.13u
MN5 q1 y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP5 Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MN6 Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
* expect-violation: unclassified y
* expect-violation: unclassified qb
* expect-violation: r4 x
* expect-violation: r5 x
