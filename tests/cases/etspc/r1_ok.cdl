* The n-chain input enters the dynamic block directly: r1 satisfied (also clean for r2, r4).
* expect: PASS
* expect-class: y=n-dynamic qb=n-latch Q=static
* expect-exceptions: 0
.SUBCKT r1_ok D CK Q VDD VSS
MPy y CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MNya y D y_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNyb y_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPqb qb y VDD VDD sg13_lv_pmos w=1u l=0.13u
MNqba qb CK qb_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNqbb qb_f y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPQ Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MNQ Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
