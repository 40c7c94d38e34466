.SUBCKT evf_etspcnand_2 A B CK Q VDD VSS
*.PININFO A:I B:I CK:I Q:O VDD:B VSS:B
* evf_etspcnand_2 -- E-TSPC rising-edge flop of N-MOS-like latches (evf_etspc_2) with the
* logic merged into the N-MOS-like p-latch: its single data NMOS becomes an n-logic
* network (E-TSPC paper sec. 2.1: blocks with logic; Razavi Fig. 7(c)): Q <= !(A & B).
* Hand-written LVS reference (not derived from layout).
* The p-latch node is x here (a in evf_etspc): net names are case-blind and A is a pin.
* Table 1 conditions as evf_etspc: N-MOS-like p-latch, CK=0: x low when the n-logic
*   conducts -> NMOS dominant; N-MOS-like n-latch, CK=1: qb high when MP (y) conducts.
* Why one inverter more than evf_etspc: x -> y -> qb -> Q has four inversions, so a NAND
* n-logic (x = !(A&B)) gives A&B at the usual output, and a single n-logic block can only
* make negative-unate functions of A, B there: Q = !(A&B) needs one more inversion. qb
* has the NAND polarity but is ratioed/dynamic: buffered by two inverters (qb -> qi -> Q);
* 2 transistors, against 4 for inverting A and B in front of the flop.
* x = !(A&B) (CK=0), y = !x, qb = !y = !(A&B), qi = !qb, Q = !qi = !(A&B).
* N-MOS-like NAND p-latch: A, B NMOS in series (two high) must win against MP0 (CK)
* and keep x below Vtn of MN of stage 2: 1.0u each (the NMOS limit; 0.5u effective)
* against p 0.3u
MP0 x CK VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN0 x A n1 VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
* n-dynamic stage (as evf_etspc): precharge p 0.64u, evaluation stack 0.74u each
MP1 y CK VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN2 y x y1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN3 y1 CK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* N-MOS-like n-latch (as evf_etspc): MP (y) 1.5u must win against MN (CK) 0.3u
MP2 qb y VDD VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=1
MN4 qb CK VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
* polarity inverter qi = !qb: isolates the ratioed qb and drives the output inverter;
* n 0.42u / p 0.64u for the drive-2 output gates (3.72u)
MN5 qi qb VSS VSS sg13_lv_nmos m=1 w=0.42u l=0.13u ng=1
MP3 qi qb VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* output inverter: drive 2 = twice sg13g2_inv_1, split into two parallel one-finger
* devices per type (2 x n 0.74u, 2 x p 1.12u), as sg13g2_inv_2 (ng=2) but one finger each
MN6 Q qi VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN7 Q qi VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP4 Q qi VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP5 Q qi VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
