* Two PH blocks with one inverter between (odd): r3b satisfied (y1 -> ph1 and ph2 -> y2 even: r3d).
* expect: PASS
* expect-class: y1=n-dynamic ph1=PH_n-Dp ph1b=static ph2=PH_n-Dp y2=n-dynamic qb=n-latch
* expect-exceptions: 0
.SUBCKT r3b_ok D E1 E2 CK Q VDD VSS
MP_y1_pre y1 CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_y1_in y1 D y1_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_y1_ck y1_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PH block ph1: NOR(y1,E1) with the n branch of E1 cut; pc-input y1 (on the n device)
MN_ph1_pc ph1 y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_ph1_pc ph1 y1 ph1_m VDD sg13_lv_pmos w=1u l=0.13u
MP_ph1_d ph1_m E1 VDD VDD sg13_lv_pmos w=1u l=0.13u
MP_ph1b ph1b ph1 VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_ph1b ph1b ph1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PH block ph2: NOR(ph1b,E2) with the n branch of E2 cut; pc-input ph1b (on the n device)
MN_ph2_pc ph2 ph1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_ph2_pc ph2 ph1b ph2_m VDD sg13_lv_pmos w=1u l=0.13u
MP_ph2_d ph2_m E2 VDD VDD sg13_lv_pmos w=1u l=0.13u
MP_y2_pre y2 CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_y2_in y2 ph2 y2_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_y2_ck y2_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* n-latch qb and output inverter Q
MP_qb qb y2 VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_qb_ck qb CK qb_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_qb_in qb_f y2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_Q Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_Q Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
