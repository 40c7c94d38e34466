* A PH block whose two pc-inputs come from an n-dynamic block (y) and a p-dynamic block (z):
* it is neither an n-Dp nor a p-Dp block and must be reported as unclassifiable, naming both.
* PH block ph: !(a.c + E) with the E n-branch cut; pc-inputs y, z (the n devices).
* expect: FAIL
* expect-class: y=n-dynamic z=p-dynamic ph=unclassifiable
* expect-violation: unclassified ph
* The chains D -> y and D2 -> z stop at the unclassifiable block, so r4/r5 cannot be met on them:
* expect-violation: r4 y
* expect-violation: r4 z
* expect-violation: r5 y
* expect-violation: r5 z
.SUBCKT dp_mixed D D2 E CK Q VDD VSS
MP_y_pre y CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_y_in y D y_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_y_ck y_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MN_z_pre z CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_z_in z D2 z_f VDD sg13_lv_pmos w=1u l=0.13u
MP_z_ck z_f CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_ph_a ph y ph_m VSS sg13_lv_nmos w=0.5u l=0.13u
MN_ph_c ph_m z VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_ph_a ph_p1 y VDD VDD sg13_lv_pmos w=1u l=0.13u
MP_ph_c ph_p1 z VDD VDD sg13_lv_pmos w=1u l=0.13u
MP_ph_e ph E ph_p1 VDD sg13_lv_pmos w=1u l=0.13u
* n-latch qb and output inverter Q
MP_qb qb ph VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_qb_ck qb CK qb_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_qb_in qb_f ph VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_Q Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_Q Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
