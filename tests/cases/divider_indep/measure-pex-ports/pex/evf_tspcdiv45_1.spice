* a netlist without the VSS port
.subckt evf_tspcdiv45_1 VDD CK MC Q
X0 Q CK VDD VDD sg13_lv_pmos w=1u l=0.13u
.ends
