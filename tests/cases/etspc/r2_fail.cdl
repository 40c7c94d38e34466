* An n-latch drives an n-dynamic block directly: r2.
* expect: FAIL
* expect-class: l=n-latch y=n-dynamic qb=n-latch
* expect-violation: r2 l y
.SUBCKT r2_fail D CK Q VDD VSS
MPl l D VDD VDD sg13_lv_pmos w=1u l=0.13u
MNla l CK l_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNlb l_f D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPy y CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MNya y l y_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNyb y_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPqb qb y VDD VDD sg13_lv_pmos w=1u l=0.13u
MNqba qb CK qb_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNqbb qb_f y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPQ Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MNQ Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
