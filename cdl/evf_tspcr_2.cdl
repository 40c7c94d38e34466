.SUBCKT evf_tspcr_2 D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B
* evf_tspcr_2 -- ratioed TSPC D flip-flop (Razavi Fig. 8 after Chang 1996; Saxena
* "TSPC using ratioed logic"), rising edge. Hand-written LVS reference (not from layout).
* Fig. 8 is a falling-edge flop with NMOS-dominant (wider pull-down) ratioed slave; to keep
* that slave and trigger on the rising edge of CK it is clocked by a local ckb = !CK.
* Master (TSPC n-latch, single clocked device, transparent ckb=1): b = !D.
* Slave stage c (ratioed, ckb=1: c forced low by the wide MN3 against MP1; ckb=0: c = !b).
* Slave stage xn (ratioed, ckb=0: MP2 on, xn = !c with MN4 dominant; ckb=1: holds).
* xn = !D after the CK rising edge; the output inverter gives Q = D, static drive, and
* isolates the ratioed/dynamic xn (so it is not offered as QN).
* local clock inverter: drives 3 gates (~1.9 um); n 0.42u / p 0.64u
MN0 ckb CK VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP0 ckb CK VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* master n-latch: single PMOS 0.64u against the 2-high NMOS stack 0.52u each
MP3 b D VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN1 b ckb b1 VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
MN2 b1 D VSS VSS sg13_lv_nmos m=1 w=0.52u l=0.13u ng=1
* slave stage c (N-MOS-like p-dynamic block): ratioed -- while ckb=1 and b=0 both conduct
* and MN3 must hold c below Vtn of MN4 (dominance): MN3 1.0u against MP1 0.42u
MP1 c b VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN3 c ckb VSS VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
* slave stage xn (N-MOS-like p-latch block): ratioed -- while ckb=0 and c=1 MN4 must pull
* xn below the output inverter threshold against MP2: MN4 0.84u against MP2 0.42u
MP2 xn ckb VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN4 xn c VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
* output inverter: drive 2 = twice sg13g2_inv_1, split into two parallel one-finger
* devices per type (2 x n 0.74u, 2 x p 1.12u), as sg13g2_inv_2 (ng=2) but one finger each
MN5 Q xn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN6 Q xn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP5 Q xn VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP6 Q xn VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
