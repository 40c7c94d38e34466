* expect-error: bad_pins.cdl:7: instance X1 of inv has 3 pins, subckt has 4
.SUBCKT inv A Y VDD VSS
MP1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u
MN1 Y A VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
.SUBCKT top D CK Q VDD VSS
X1 D Q VDD inv
.ENDS
