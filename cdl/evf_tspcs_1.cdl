.SUBCKT evf_tspcs_1 D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B
* evf_tspcs_1 -- split-output TSPC D flip-flop with two clocked devices (Razavi Fig. 7b),
* rising edge, plus an output inverter. Hand-written LVS reference (not from layout).
* Stage 1 (clocked PMOS, transparent CK=0): a1/a2 = !D (a1 above, a2 below the clock device).
* Stage 2 (clocked NMOS, transparent CK=1): b1/b2 = !a = D (b1 above, b2 below).
* Split inverter: PMOS gate b1, NMOS gate b2 -> xn = !D. Output inverter: Q = !xn = D.
* Why the output inverter: xn has the wrong polarity and floats while CK=0 once b2 is
* discharged (dynamic), so it is not offered as QN; the inverter gives a static Q.
* stage 1: two series PMOS (D, CK) at 0.84u against one NMOS 0.42u (series-stack doubling)
MP0 a1 D VDD VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MP1 a2 CK a1 VDD sg13_lv_pmos m=1 w=0.84u l=0.13u ng=1
MN0 a2 D VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
* stage 2: pull-up gate a1 only reaches |Vtp| when low (passed through MP1), so the
* PMOS is made the widest single finger (1.5u; 1.0u failed 1 GHz at mos_ss); NMOS stack
* CK/a2 0.64u each
MP2 b1 a1 VDD VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=1
MN1 b2 CK b1 VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
MN2 b2 a2 VSS VSS sg13_lv_nmos m=1 w=0.64u l=0.13u ng=1
* split inverter: NMOS gate b2 only reaches VDD-Vtn (passed through MN1), hence the
* wide NMOS (1.0u, the NMOS maximum); PMOS 0.42u (its gate b1 swings rail to rail)
MP3 xn b1 VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN3 xn b2 VSS VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
* output inverter: drive 1 = sg13g2_inv_1 strength (n 0.74u / p 1.12u)
MN4 Q xn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP4 Q xn VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
