.SUBCKT evf_etspcxor_1 A B CK Q VDD VSS
*.PININFO A:I B:I CK:I Q:O VDD:B VSS:B
* evf_etspcxor_1 -- E-TSPC rising-edge flop of N-MOS-like latches (evf_etspc_1) with the
* logic merged into the N-MOS-like p-latch: its single data NMOS becomes an n-logic
* network (E-TSPC paper sec. 2.1: blocks with logic; Razavi Fig. 7(c)): Q <= A xor B.
* Hand-written LVS reference (not derived from layout).
* The p-latch node is x here (a in evf_etspc): net names are case-blind and A is a pin.
* Table 1 conditions as evf_etspc: N-MOS-like p-latch, CK=0: x low when the n-logic
*   conducts -> NMOS dominant; N-MOS-like n-latch, CK=1: qb high when MP (y) conducts.
* Composition rules: XOR and MUX are binate (they need an input in both polarities), and
* every TSPC block is one inverting CMOS stage, so the master's p-latch alone can only make
* negative-unate functions of the pins. An inverter after a latch is no way out (it turns
* the latch's hold-time fall into a rise at the n-dynamic stage's input: the race the rules
* forbid). The nearest correct form keeps the one unavoidable inversion as a static gate
* in front of the merged p-latch (the NAND n = !(A&B)). Definition 1 starts the p-chain
* past that gate (a gate in front of a flop, its delay in the setup time), so r1 holds;
* `make rules-check` expects PASS (argument: tests/cases/rules/expected.tsv).
* x = !(n & (A|B)) = !(A^B) (CK=0, n = !(A&B): XOR = NAND & OR), y = !x, qb = !y,
* Q = !qb = A^B. One static NAND instead of two input inverters.
* static NAND n = !(A&B): drives one 1.0u NMOS gate; NMOS two high 0.84u each (as an
* inverter of n 0.42u), PMOS 0.64u each
MN0 n A nn VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MN1 nn B VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u ng=1
MP0 n A VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MP1 n B VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
* N-MOS-like OAI21 p-latch: n-logic n in series with (A || B), two high, must win
* against MP (CK) and keep x below Vtn of stage 2: 1.0u each (0.5u effective, the
* NMOS limit) against p 0.3u
MP2 x CK VDD VDD sg13_lv_pmos m=1 w=0.3u l=0.13u ng=1
MN2 x n n1 VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
MN3 n1 A VSS VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
MN4 n1 B VSS VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=1
* n-dynamic stage (as evf_etspc): precharge p 0.64u, evaluation stack 0.74u each
MP3 y CK VDD VDD sg13_lv_pmos m=1 w=0.64u l=0.13u ng=1
MN5 y x y1 VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MN6 y1 CK VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
* N-MOS-like n-latch (as evf_etspc): MP (y) 1.5u must win against MN (CK) 0.3u
MP4 qb y VDD VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=1
MN7 qb CK VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u ng=1
* output inverter: drive 1 = sg13g2_inv_1 strength (n 0.74u / p 1.12u)
MN8 Q qb VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP5 Q qb VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
