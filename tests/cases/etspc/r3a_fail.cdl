* Two adjacent n-dynamic blocks with no inversion between (even): r3a.
* expect: FAIL
* expect-class: y1=n-dynamic y2=n-dynamic qb=n-latch Q=static
* expect-violation: r3a y1 y2
.SUBCKT r3a_fail D CK Q VDD VSS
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
