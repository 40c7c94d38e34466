* p-data chain: PL block between two p-dynamic blocks, no inversion on either side (even, even):
* r3d satisfied. z1 precharges low (CK=1), so the PL pc-input is low while CK=1: p-Dp.
* expect: PASS
* expect-class: z1=p-dynamic pl=PL_p-Dp z2=p-dynamic x=p-latch Q=static
* expect-exceptions: 0
.SUBCKT r3d_p_ok D E CK Q VDD VSS
MN_z1_pre z1 CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_z1_in z1 D z1_f VDD sg13_lv_pmos w=1u l=0.13u
MP_z1_ck z1_f CK VDD VDD sg13_lv_pmos w=1u l=0.13u
* PL block pl: NAND(z1,E) with the p branch of E cut; pc-input z1 (on the p device)
MP_pl_pc pl z1 VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_pl_pc pl z1 pl_m VSS sg13_lv_nmos w=0.5u l=0.13u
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
