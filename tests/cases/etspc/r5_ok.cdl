* Two n-latches with two inversions between them (even): r5b satisfied.
* expect: PASS
* expect-class: l1=n-latch l2=n-latch a=static b=static
* expect-exceptions: 0
.SUBCKT r5_ok D CK Q VDD VSS
MPl1 l1 D VDD VDD sg13_lv_pmos w=1u l=0.13u
MNl1a l1 CK l1_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNl1b l1_f D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPa a l1 VDD VDD sg13_lv_pmos w=1u l=0.13u
MNa a l1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPb b a VDD VDD sg13_lv_pmos w=1u l=0.13u
MNb b a VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPl2 l2 b VDD VDD sg13_lv_pmos w=1u l=0.13u
MNl2a l2 CK l2_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNl2b l2_f b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPQ Q l2 VDD VDD sg13_lv_pmos w=1u l=0.13u
MNQ Q l2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
