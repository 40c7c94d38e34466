* The n-chain input E reaches a pc-input of a PH block: r1. E passes a static inverter first (eb):
* the chain starts past the static blocks that follow its source (Definition 1, item 2), and the
* first block it enters is the PH block at pc-input eb. The PH block ph = !(y1 & eb | G) with the G
* branch of the n network cut: pc-inputs y1 and eb (n devices), G only on p devices. y1 comes from
* an n-dynamic block, which makes ph an n-Dp block (its r3d count to y1 and to y2 is even: 0).
* (A static gate in front of a dynamic block's or latch's input is no r1 violation: see
* tests/cases/rules/input_buffer_ok.cdl.)
* expect: FAIL
* expect-class: eb=static y1=n-dynamic ph=PH_n-Dp y2=n-dynamic qb=n-latch Q=static
* expect-violation: r1 ph
.SUBCKT r1_fail D E G CK Q VDD VSS
MP_eb eb E VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_eb eb E VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_y1_pre y1 CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_y1_in y1 D y1_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_y1_ck y1_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
* PH block: n network y1 in series with eb (the parallel G branch cut); p network (y1 || eb) in series with G
MN_ph_a ph y1 ph_n VSS sg13_lv_nmos w=0.5u l=0.13u
MN_ph_b ph_n eb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_ph_a ph_p y1 VDD VDD sg13_lv_pmos w=1u l=0.13u
MP_ph_b ph_p eb VDD VDD sg13_lv_pmos w=1u l=0.13u
MP_ph_g ph G ph_p VDD sg13_lv_pmos w=1u l=0.13u
MP_y2_pre y2 CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_y2_in y2 ph y2_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_y2_ck y2_f CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_qb qb y2 VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_qb_ck qb CK qb_f VSS sg13_lv_nmos w=0.5u l=0.13u
MN_qb_in qb_f y2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP_Q Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MN_Q Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
