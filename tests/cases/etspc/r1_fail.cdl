* The n-chain input enters a static inverter before the dynamic block: r1.
* expect: FAIL
* expect-class: db=static y=n-dynamic qb=n-latch
* expect-violation: r1 db
.SUBCKT r1_fail D CK Q VDD VSS
MPdb db D VDD VDD sg13_lv_pmos w=1u l=0.13u
MNdb db D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPy y CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MNya y db y_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNyb y_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPqb qb y VDD VDD sg13_lv_pmos w=1u l=0.13u
MNqba qb CK qb_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNqbb qb_f y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPQ Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MNQ Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
