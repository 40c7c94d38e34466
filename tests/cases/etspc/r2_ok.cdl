* n-latches only after the dynamic block, never before one: r2 satisfied.
* expect: PASS
* expect-exceptions: 0
.SUBCKT r2_ok D CK Q VDD VSS
MPy y CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MNya y D y_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNyb y_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPl l y VDD VDD sg13_lv_pmos w=1u l=0.13u
MNla l CK l_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNlb l_f y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPa a l VDD VDD sg13_lv_pmos w=1u l=0.13u
MNa a l VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPb b a VDD VDD sg13_lv_pmos w=1u l=0.13u
MNb b a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPqb qb b VDD VDD sg13_lv_pmos w=1u l=0.13u
MNqba qb CK qb_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNqbb qb_f b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPQ Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MNQ Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
