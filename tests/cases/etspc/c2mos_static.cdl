* Static C2MOS master-slave flop: clocked inverters with clocked feedback (local ckb).
* Must be reported static, with no dynamic chain.
* expect: STATIC
* expect-class: ckb=clock-buffer mb=static m=static s=static sb=static Q=static
.SUBCKT c2mos_static D CK Q VDD VSS
MPckb ckb CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MNckb ckb CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPmb_Da mb_Dp D VDD VDD sg13_lv_pmos w=1u l=0.13u
MPmb_Db mb CK mb_Dp VDD sg13_lv_pmos w=1u l=0.13u
MNmb_Db mb ckb mb_Dn VSS sg13_lv_nmos w=0.5u l=0.13u
MNmb_Da mb_Dn D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPm m mb VDD VDD sg13_lv_pmos w=1u l=0.13u
MNm m mb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPmb_ma mb_mp m VDD VDD sg13_lv_pmos w=1u l=0.13u
MPmb_mb mb ckb mb_mp VDD sg13_lv_pmos w=1u l=0.13u
MNmb_mb mb CK mb_mn VSS sg13_lv_nmos w=0.5u l=0.13u
MNmb_ma mb_mn m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPs_ma s_mp m VDD VDD sg13_lv_pmos w=1u l=0.13u
MPs_mb s ckb s_mp VDD sg13_lv_pmos w=1u l=0.13u
MNs_mb s CK s_mn VSS sg13_lv_nmos w=0.5u l=0.13u
MNs_ma s_mn m VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPsb sb s VDD VDD sg13_lv_pmos w=1u l=0.13u
MNsb sb s VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPs_sba s_sbp sb VDD VDD sg13_lv_pmos w=1u l=0.13u
MPs_sbb s CK s_sbp VDD sg13_lv_pmos w=1u l=0.13u
MNs_sbb s ckb s_sbn VSS sg13_lv_nmos w=0.5u l=0.13u
MNs_sba s_sbn sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MPQ Q sb VDD VDD sg13_lv_pmos w=1u l=0.13u
MNQ Q sb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
