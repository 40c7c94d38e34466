.SUBCKT evf_c2mos_2 D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B
* evf_c2mos_2 -- static C2MOS master-slave D flip-flop, rising edge, no reset.
* Hand-written LVS reference (not derived from layout). Master transparent while CK=0,
* slave transparent while CK=1; both latches keep a clocked feedback inverter (static).
* Nets: ckb = local inverted clock; mb = master node (=!D while CK=0); m = !mb;
*       s = slave node (=!m); sb = !s (slave keeper input); Q = !s.
* local clock inverter: drives 4 gates (~2.1 um of gate); n 0.50u / p 0.75u keeps
* ckb edges close to CK so the CK/ckb overlap seen by the C2MOS stages stays short
MN0 ckb CK VSS VSS sg13_lv_nmos m=1 w=0.5u l=0.13u ng=1
MP0 ckb CK VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.13u ng=1
* master C2MOS input inverter (on while CK=0): two-high stacks, n 0.42u / p 0.64u as the
* kit's dfrbp latch devices (p wider for the weaker hole mobility); clock devices next to mb
MN1 mn1 D VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN2 mb ckb mn1 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP1 mp1 D VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP2 mb CK mp1 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* master forward inverter mb -> m: drives slave input stack and master keeper, n 0.42u / p 0.64u
MN3 m mb VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP3 m mb VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* master keeper, clocked inverter m -> mb (on while CK=1): only holds the node, so
* small (0.3u) to load mb lightly and never fight the input stage (it is off then)
MN4 mn4 m VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN5 mb CK mn4 VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP4 mp4 m VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP5 mb ckb mp4 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
* slave C2MOS inverter m -> s (on while CK=1): same as the master input stage
MN6 mn6 m VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MN7 s CK mn6 VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP6 mp6 m VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP7 s ckb mp6 VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* slave feedback inverter s -> sb: drives only the keeper gates, near-minimum 0.3u / 0.42u
MN8 sb s VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP8 sb s VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
* slave keeper, clocked inverter sb -> s (on while CK=0): holding only, 0.3u
MN9 mn9 sb VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MN10 s ckb mn9 VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
MP9 mp9 sb VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MP10 s CK mp9 VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
* output inverter: drive 2 = twice sg13g2_inv_1, split into two parallel one-finger
* devices per type (2 x n 0.74u, 2 x p 1.12u), as sg13g2_inv_2 (ng=2) but one finger each
* (s = !D after the edge, so one inverter gives Q = D; it also isolates s from the load)
MN11 Q s VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN12 Q s VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP11 Q s VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP12 Q s VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
