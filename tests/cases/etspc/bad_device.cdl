* expect-error: bad_device.cdl:4: unknown device 'Q1'
.SUBCKT broken D CK Q VDD VSS
MP1 Q D VDD VDD sg13_lv_pmos w=1u l=0.13u
Q1 Q D VSS npn
.ENDS
