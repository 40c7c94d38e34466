.SUBCKT evf_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
* evf_inv_1 -- clock inverter, hand-written LVS reference (not derived from layout).
* same strength as sg13g2_inv_1 (n 0.74u / p 1.12u, p/n = 1.5 for a roughly
* symmetric switching point at 1.2 V): drives a clock net of a few flop inputs
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
