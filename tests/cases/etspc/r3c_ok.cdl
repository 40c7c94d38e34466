* PH block drives a PL block's pc-input directly (even): r3c satisfied; pl -> y2 through one
* inverter (r3e, odd).
* expect: PASS
* expect-class: y1=n-dynamic ph=PH_n-Dp pl=PL_n-Dp plb=static y2=n-dynamic qb=n-latch
* expect-exceptions: 0
.SUBCKT r3c_ok D E1 E2 CK Q VDD VSS
MP_y1_pre y1 CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_y1_in y1 D y1_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_y1_ck y1_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PH block ph: NOR(y1,E1) with the n branch of E1 cut; pc-input y1 (on the n device)
MN_ph_pc ph y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_ph_pc ph y1 ph_m VDD sg13_lv_pmos w=1u l=0.13u
MP_ph_d ph_m E1 VDD VDD sg13_lv_pmos w=1u l=0.13u
* PL block pl: NAND(ph,E2) with the p branch of E2 cut; pc-input ph (on the p device)
MP_pl_pc pl ph VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_pl_pc pl ph pl_m VSS sg13_lv_nmos w=0.5u l=0.13u
MN_pl_d pl_m E2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_plb plb pl VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_plb plb pl VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_y2_pre y2 CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_y2_in y2 plb y2_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_y2_ck y2_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* n-latch qb and output inverter Q
MP_qb qb y2 VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_qb_ck qb CK qb_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_qb_in qb_f y2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_Q Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_Q Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
