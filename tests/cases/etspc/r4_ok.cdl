* Two inversions between the n-dynamic block and the n-latch (even): r4 satisfied.
* expect: PASS
* expect-exceptions: 0
.SUBCKT r4_ok D CK Q VDD VSS
MPy y CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MNya y D y_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNyb y_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPyb yb y VDD VDD sg13_lv_pmos w=1u l=0.13u
MNyb yb y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPybb ybb yb VDD VDD sg13_lv_pmos w=1u l=0.13u
MNybb ybb yb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPqb qb ybb VDD VDD sg13_lv_pmos w=1u l=0.13u
MNqba qb CK qb_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNqbb qb_f ybb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPQ Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MNQ Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
