* PH block between two n-dynamic blocks, no inversion on either side (even, even): r3d satisfied.
* y1 precharges high, so the PH pc-input is high while CK=0 (n-Dp, output low); y2 sees a low input.
* The E chain enters the PH block at its non-pc input (r1 satisfied).
* expect: PASS
* expect-class: y1=n-dynamic ph=PH_n-Dp y2=n-dynamic qb=n-latch Q=static
* expect-exceptions: 0
.SUBCKT r3d_ok D E CK Q VDD VSS
MP_y1_pre y1 CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_y1_in y1 D y1_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_y1_ck y1_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PH block ph: NOR(y1,E) with the n branch of E cut; pc-input y1 (on the n device)
MN_ph_pc ph y1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_ph_pc ph y1 ph_m VDD sg13_lv_pmos w=1u l=0.13u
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
