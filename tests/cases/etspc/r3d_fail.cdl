* An inverter between n-dynamic y1 and the PH block (odd): the pc-input is low while CK=0,
* so the PH block never precharges. It is typed n-Dp from y1 (the nearest dynamic block feeding
* its pc-input), and the wrong count is reported as r3d. ph -> y2 is even (correct).
* expect: FAIL
* expect-class: y1=n-dynamic y1b=static ph=PH_n-Dp y2=n-dynamic qb=n-latch
* expect-violation: r3d y1 ph
.SUBCKT r3d_fail D E CK Q VDD VSS
MP_y1_pre y1 CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_y1_in y1 D y1_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_y1_ck y1_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_y1b y1b y1 VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_y1b y1b y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PH block ph: NOR(y1b,E) with the n branch of E cut; pc-input y1b (on the n device)
MN_ph_pc ph y1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_ph_pc ph y1b ph_m VDD sg13_lv_pmos w=1u l=0.13u
MP_ph_d ph_m E VDD VDD sg13_lv_pmos w=1u l=0.13u
MP_y2_pre y2 CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_y2_in y2 ph y2_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_y2_ck y2_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* n-latch qb and output inverter Q
MP_qb qb y2 VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_qb_ck qb CK qb_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_qb_in qb_f y2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_Q Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_Q Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
