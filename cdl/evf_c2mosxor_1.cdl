.SUBCKT evf_c2mosxor_1 A B CK Q VDD VSS
*.PININFO A:I B:I CK:I Q:O VDD:B VSS:B
* evf_c2mosxor_1 -- static C2MOS master-slave flop, rising edge (evf_c2mos_1), with the
* logic merged into the master's clocked input stage (a clocked complex gate): Q <= A xor B.
* Hand-written LVS reference (not derived from layout). Master transparent while CK=0,
* slave while CK=1; both latches keep a clocked feedback inverter (static).
* Slave nets are sl / slb here (not s / sb: LVS net names are case-blind, and S is a pin).
* mb = !(n & (A|B)) = !(A^B) while CK=0 (n = !(A&B)); m = !mb; sl = !m; Q = !sl = A^B.
* local clock inverter: drives the 4 clocked gates as in evf_c2mos; n 0.50u / p 0.75u
MN0 ckb CK VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP0 ckb CK VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
* static NAND n = !(A&B) (XOR = NAND & OR, so the master gate is an OAI21 of n, A, B:
* one static NAND instead of two input inverters and an 8-device XNOR, one net less,
* which is what lets the cell route): drives one PMOS and one NMOS gate of the master
* stage; NMOS two high 0.84u each (as an inverter of n 0.42u), PMOS 0.64u each
MN1 n A nn VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MN2 nn B VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MP1 n A VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP2 n B VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* master clocked OAI21 (on while CK=0), clock devices next to mb: pull-down (A || B) in
* series with n (n at VSS: the order that routes) below the ckb NMOS, three high: 1.5 x 0.42u = 0.63u each; pull-up
* (n || A,B in series) below the CK PMOS: three high through A,B (0.96u each), two
* high through n (0.64u as evf_c2mos)
MN3 mn1 A mn0 VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MN4 mn1 B mn0 VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MN5 mn0 n VSS VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MN6 mb ckb mn1 VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MP3 mp2 A VDD VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MP4 mp1 B mp2 VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
MP5 mp1 n VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP6 mb CK mp1 VDD sg13_lv_pmos m=1 w=0.96u l=0.13u ng=1
* master forward inverter mb -> m: drives slave input stack and master keeper, n 0.42u / p 0.64u
MN7 m mb VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP7 m mb VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* master keeper, clocked inverter m -> mb (on while CK=1): holding only, 0.3u
MN8 mk m VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN9 mb CK mk VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP8 pk m VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP9 mb ckb pk VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
* slave C2MOS inverter m -> sl (on while CK=1): as evf_c2mos, n 0.42u / p 0.64u
MN10 sn1 m VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN11 sl CK sn1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP10 sp1 m VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP11 sl ckb sp1 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* slave feedback inverter sl -> slb: drives only the keeper gates, 0.3u / 0.42u
MN12 slb sl VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP12 slb sl VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* slave keeper, clocked inverter slb -> sl (on while CK=0): holding only, 0.3u
MN13 sk slb VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN14 sl ckb sk VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP13 spk slb VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP14 sl CK spk VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
* output inverter: drive 1 = sg13g2_inv_1 strength (n 0.74u / p 1.12u)
MN15 Q sl VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP15 Q sl VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
