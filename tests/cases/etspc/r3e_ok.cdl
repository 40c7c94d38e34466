* PL block with one inverter on each side between n-dynamic blocks (odd, odd): r3e satisfied.
* expect: PASS
* expect-class: y1=n-dynamic y1b=static pl=PL_n-Dp plb=static y2=n-dynamic qb=n-latch
* expect-exceptions: 0
.SUBCKT r3e_ok D E CK Q VDD VSS
MP_y1_pre y1 CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_y1_in y1 D y1_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_y1_ck y1_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_y1b y1b y1 VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_y1b y1b y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PL block pl: NAND(y1b,E) with the p branch of E cut; pc-input y1b (on the p device)
MP_pl_pc pl y1b VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_pl_pc pl y1b pl_m VSS sg13_lv_nmos w=0.5u l=0.13u
MN_pl_d pl_m E VSS VSS sg13_lv_nmos w=0.5u l=0.13u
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
