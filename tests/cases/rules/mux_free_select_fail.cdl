* The mux core of kit_mux_tie_ok with its two select phases brought out as independent pins S and
* SB (no inverter makes one from the other): for S = SB the core floats or holds, so it is not a
* static block and stays unclassifiable. The local-function rule only follows inputs that a static
* block makes from the block's other inputs; it does not assume select pins are complementary.
* expect: FAIL
* expect-violation: unclassified net6
.SUBCKT mux_free_select_fail A0 A1 S SB CK Q VDD VSS
MP1 net4 S VDD VDD sg13_lv_pmos w=1u l=0.13u
MP2 net6 A0 net4 VDD sg13_lv_pmos w=1u l=0.13u
MP3 net5 SB VDD VDD sg13_lv_pmos w=1u l=0.13u
MP4 net6 A1 net5 VDD sg13_lv_pmos w=1u l=0.13u
MN1 net6 A0 net1 VSS sg13_lv_nmos w=0.74u l=0.13u
MN2 net1 SB VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MN3 net6 A1 net3 VSS sg13_lv_nmos w=0.74u l=0.13u
MN4 net3 S VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP5 d net6 VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN5 d net6 VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MPy y CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MNya y d y_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNyb y_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPqb qb y VDD VDD sg13_lv_pmos w=1u l=0.13u
MNqba qb CK qb_f VSS sg13_lv_nmos w=0.5u l=0.13u
MNqbb qb_f y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPQ Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MNQ Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
