* One flat cell whose n-dynamic stage is clocked by a local inverted clock ckb while its latches see
* CK: blocks of one cell share one reference (CK), so the stage is judged against CK, where it
* precharges while CK=1 and evaluates while CK=0, which is no E-TSPC block (and the p-chain through x then has no
* dynamic block to end at: r5). Inverted clocks make a
* separate domain only per flop instance (inverted_clock_ok.cdl), never inside one cell.
* expect: FAIL
* expect-violation: unclassified y
* expect-violation: r5 x
.SUBCKT mixed_local_ckb_fail D CK Q VDD VSS
MPckb ckb CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MNckb ckb CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP1 x1 D VDD VDD sg13_lv_pmos w=1u l=0.13u
MP2 x CK x1 VDD sg13_lv_pmos w=1u l=0.13u
MN1 x D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP3 y ckb VDD VDD sg13_lv_pmos w=1u l=0.13u
MN2 y x y1 VSS sg13_lv_nmos w=0.5u l=0.13u
MN3 y1 ckb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP4 qb y VDD VDD sg13_lv_pmos w=1u l=0.13u
MN4 qb CK q1 VSS sg13_lv_nmos w=0.5u l=0.13u
MN5 q1 y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP5 Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MN6 Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
