.SUBCKT evf_c2mosmux_1 D0 D1 S CK Q VDD VSS
*.PININFO D0:I D1:I S:I CK:I Q:O VDD:B VSS:B
* evf_c2mosmux_1 -- static C2MOS master-slave flop, rising edge (evf_c2mos_1), with the
* logic merged into the master's clocked input stage (a clocked complex gate): Q <= S ? D1 : D0.
* Hand-written LVS reference (not derived from layout). Master transparent while CK=0,
* slave while CK=1; both latches keep a clocked feedback inverter (static).
* Device groups are listed in the order with which the layout generator's placement
* search finds a routable placement (with Metal2 on every signal port, the order of
* evf_c2mosmux_2 does not route here).
* Slave nets are sl / slb here (not s / sb: LVS net names are case-blind, and S is a pin).
* mb = !(S&D1 | sn&D0) while CK=0 (sn = !S); m = !mb; sl = !m; Q = !sl.
* local clock inverter: drives the 4 clocked gates as in evf_c2mos; n 0.50u / p 0.75u
MN0 ckb CK VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP0 ckb CK VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
* slave C2MOS inverter m -> sl (on while CK=1): as evf_c2mos, n 0.42u / p 0.64u
MN10 sn1 m VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN11 sl CK sn1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP10 sp1 m VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP11 sl ckb sp1 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* select inverter sn = !S: static, drives one PMOS and one NMOS gate of the master
* stage; n 0.42u / p 0.64u keeps its delay (part of the setup time of S) short
MN1 sn S VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 sn S VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* master clocked AOI22 (on while CK=0), clock devices next to mb: pull-down
* (S,D1 || sn,D0) below the ckb NMOS, three high: 0.63u each; pull-up
* (S || D1) in series with (sn || D0) below the CK PMOS, three high: 0.96u each
MN2 mn1 D1 mn0 VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MN3 mn0 S VSS VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MN4 mn1 D0 mn3 VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MN5 mn3 sn VSS VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MN6 mb ckb mn1 VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MP2 mp2 S VDD VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MP3 mp2 D1 VDD VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MP4 mp1 sn mp2 VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MP5 mp1 D0 mp2 VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MP6 mb CK mp1 VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
* output inverter: drive 1 = sg13g2_inv_1 strength (n 0.74u / p 1.12u)
MN15 Q sl VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP15 Q sl VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
* slave keeper, clocked inverter slb -> sl (on while CK=0): holding only, 0.3u
MN13 sk slb VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN14 sl ckb sk VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP13 spk slb VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP14 sl CK spk VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
* slave feedback inverter sl -> slb: drives only the keeper gates, 0.3u / 0.42u
MN12 slb sl VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP12 slb sl VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* master keeper, clocked inverter m -> mb (on while CK=1): holding only, 0.3u
MN8 mk m VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN9 mb CK mk VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP8 pk m VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP9 mb ckb pk VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
* master forward inverter mb -> m: drives slave input stack and master keeper, n 0.42u / p 0.64u
MN7 m mb VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP7 m mb VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
.ENDS
