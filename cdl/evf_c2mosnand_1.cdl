.SUBCKT evf_c2mosnand_1 A B CK Q VDD VSS
*.PININFO A:I B:I CK:I Q:O VDD:B VSS:B
* evf_c2mosnand_1 -- static C2MOS master-slave flop, rising edge (evf_c2mos_1), with the
* logic merged into the master's clocked input stage (a clocked complex gate): Q <= !(A & B).
* Hand-written LVS reference (not derived from layout). Master transparent while CK=0,
* slave while CK=1; both latches keep a clocked feedback inverter (static).
* Slave nets are sl / slb here (not s / sb: LVS net names are case-blind, and S is a pin).
* mb = !(A&B) while CK=0; m = !mb; sl = !m; slb = !sl; Q = !slb = sl = !(A&B).
* The NAND polarity costs no device: the static slave has both polarities, so the
* output inverter is driven from slb (Q = !slb) instead of from sl as in evf_c2mos.
* local clock inverter: drives the 4 clocked gates as in evf_c2mos; n 0.50u / p 0.75u
MN0 ckb CK VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP0 ckb CK VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
* master clocked NAND (on while CK=0), clock devices next to mb: pull-down ckb, A, B in
* series, three high where evf_c2mos has two: 1.5 x 0.42u = 0.63u each; pull-up
* CK PMOS in series with A || B PMOS, two high as evf_c2mos: 0.64u each
MN1 mn1 B VSS VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MN2 mn2 A mn1 VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MN3 mb ckb mn2 VSS sg13_lv_nmos m=1 w=0.63u l=0.13u ng=1
MP1 mp1 A VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP2 mp1 B VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP3 mb CK mp1 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* master forward inverter mb -> m: drives slave input stack and master keeper, n 0.42u / p 0.64u
MN4 m mb VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP4 m mb VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* master keeper, clocked inverter m -> mb (on while CK=1): holding only, 0.3u
MN5 mk m VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN6 mb CK mk VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP5 pk m VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP6 mb ckb pk VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
* slave C2MOS inverter m -> sl (on while CK=1): as evf_c2mos, n 0.42u / p 0.64u
MN7 sn1 m VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN8 sl CK sn1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP7 sp1 m VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP8 sl ckb sp1 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* slave feedback inverter sl -> slb: drives the keeper gates AND the output inverter
* (1.86u of gate, 3.72u at drive 2), so wider than evf_c2mos's 0.3u / 0.42u: n 0.42u / p 0.64u
MN9 slb sl VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP9 slb sl VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* slave keeper, clocked inverter slb -> sl (on while CK=0): holding only, 0.3u
MN10 sk slb VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN11 sl ckb sk VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP10 spk slb VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP11 sl CK spk VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
* output inverter: drive 1 = sg13g2_inv_1 strength (n 0.74u / p 1.12u)
MN12 Q slb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP12 Q slb VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
