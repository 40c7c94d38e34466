.SUBCKT evf_etspc_1 D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B
* evf_etspc_1 -- E-TSPC rising-edge D flip-flop built from N-MOS-like latch blocks
* (Navarro/Van Noije sec. 3, Fig. 4, Table 1): the conventional TSPC of Fig. 3 with its
* p-latch replaced by an N-MOS-like p-latch and its n-latch by an N-MOS-like n-latch;
* the n-dynamic stage in between stays complementary (its full-VDD precharge keeps
* MP2 off while the last stage holds). Hand-written LVS reference (not from layout).
* Table 1 conditions: N-MOS-like p-latch, CK=0: a low when the n-logic (MN0) conducts
*   -> NMOS dominant; N-MOS-like n-latch, CK=1: qb high when the p-logic (MP2) conducts
*   -> PMOS dominant.
* a = !D (CK=0), y = !a (evaluate CK=1), qb = !y = !D; output inverter Q = !qb = D: right
* polarity, static drive, isolates the ratioed/dynamic qb (not offered as QN).
* N-MOS-like p-latch: MN0 (D) must win against MP0 (CK) and keep a below Vtn of MN1:
* n 0.84u against p 0.3u
MP0 a CK VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN0 a D VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
* n-dynamic stage: precharge p 0.64u, fast evaluation stack 0.74u each (y must fall
* quickly after CK rises to shorten the dip on qb while MN3 already conducts)
MP1 y CK VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN1 y a y1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN2 y1 CK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* N-MOS-like n-latch: MP2 (y) must win against MN3 (CK) and hold qb above the output
* inverter threshold: p 1.5u (largest single finger) against n 0.3u
MP2 qb y VDD VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=1
MN3 qb CK VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
* output inverter: drive 1 = sg13g2_inv_1 strength (n 0.74u / p 1.12u)
MN4 Q qb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP4 Q qb VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
