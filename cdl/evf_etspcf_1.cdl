.SUBCKT evf_etspcf_1 D CK Q VDD VSS
*.PININFO D:I CK:I Q:O VDD:B VSS:B
* evf_etspcf_1 -- fall-edge E-TSPC D flip-flop (Navarro/Van Noije sec. 4, design D04,
* Fig. 6): the falling-edge Chang/Razavi-Fig.-8 flop with its master also turned into an
* N-MOS-like block, so every stage is a two-transistor N-MOS-like block (the figure is
* missing from the text extraction; this is the reconstruction from sec. 3 and Table 1).
* Hand-written LVS reference (not derived from layout).
* master  N-MOS-like n-latch   (CK=1): b high when MP0 (D) conducts -> PMOS dominant; b=!D
* stage c N-MOS-like p-dynamic (CK=1): c low independently of b     -> NMOS dominant;
*                                (CK=0): c = !b
* stage xn N-MOS-like p-latch  (CK=0): xn low when MN2 (c) conducts -> NMOS dominant; xn=!c
* xn = !D after the CK falling edge; the output inverter gives Q = D with static drive and
* isolates the ratioed/dynamic xn (not offered as QN).
* master: MP0 must win against MN0 while CK=1: p 1.5u against n 0.3u
MP0 b D VDD VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=1
MN0 b CK VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
* stage c: MN1 must hold c below Vtn of MN2 against MP1 while CK=1: n 1.0u vs p 0.42u
MP1 c b VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN1 c CK VSS VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
* stage xn: MN2 must pull xn below the output inverter threshold against MP2 while CK=0:
* n 0.84u vs p 0.42u
MP2 xn CK VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u ng=1
MN2 xn c VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
* output inverter: drive 1 = sg13g2_inv_1 strength (n 0.74u / p 1.12u)
MN3 Q xn VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP3 Q xn VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
