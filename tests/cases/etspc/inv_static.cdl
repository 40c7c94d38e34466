* An inverter: no clock pin at all, static.
* expect: STATIC
* expect-class: Y=static
.SUBCKT inv_static A Y VDD VSS
MPY Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
MNY Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
