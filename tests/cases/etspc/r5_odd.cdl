* Two n-latches with one inversion between them (odd) and no dynamic block: r5.
* expect: FAIL
* expect-violation: r5 l1 l2
.SUBCKT r5_odd D CK Q VDD VSS
MPl1 l1 D VDD VDD sg13_lv_pmos w=1u l=0.13u
MNl1a l1 CK l1_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNl1b l1_f D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPa a l1 VDD VDD sg13_lv_pmos w=1u l=0.13u
MNa a l1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPl2 l2 a VDD VDD sg13_lv_pmos w=1u l=0.13u
MNl2a l2 CK l2_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNl2b l2_f a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPQ Q l2 VDD VDD sg13_lv_pmos w=1u l=0.13u
MNQ Q l2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
