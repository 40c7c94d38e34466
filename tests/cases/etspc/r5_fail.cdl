* A single n-latch and no dynamic block, not a Fig. 3 configuration: r5.
* expect: FAIL
* expect-class: qb=n-latch Q=static
* expect-violation: r5 qb
.SUBCKT r5_fail D CK Q VDD VSS
MPqb qb D VDD VDD sg13_lv_pmos w=1u l=0.13u
MNqba qb CK qb_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNqbb qb_f D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPQ Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MNQ Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
