* p-data chain: an inverter between p-dynamic z1 and the PL block (odd): the pc-input is high
* while CK=1, so the PL block never precharges. Typed p-Dp from z1: r3d.
* expect: FAIL
* expect-class: z1=p-dynamic z1b=static pl=PL_p-Dp z2=p-dynamic x=p-latch
* expect-violation: r3d z1 pl
.SUBCKT r3d_p_fail D E CK Q VDD VSS
MN_z1_pre z1 CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_z1_in z1 D z1_f VDD sg13_lv_pmos w=1u l=0.13u
MP_z1_ck z1_f CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MP_z1b z1b z1 VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_z1b z1b z1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PL block pl: NAND(z1b,E) with the p branch of E cut; pc-input z1b (on the p device)
MP_pl_pc pl z1b VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_pl_pc pl z1b pl_m VSS sg13_lv_nmos w=0.5u l=0.13u
MN_pl_d pl_m E VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MN_z2_pre z2 CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_z2_in z2 pl z2_f VDD sg13_lv_pmos w=1u l=0.13u
MP_z2_ck z2_f CK VDD VDD sg13_lv_pmos w=1u l=0.13u
* p-latch x and output inverter Q
MP_x_in x z2 x_f VDD sg13_lv_pmos w=1u l=0.13u
MP_x_ck x_f CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_x x z2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_Q Q x VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_Q Q x VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
