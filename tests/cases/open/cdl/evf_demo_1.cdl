* a cell of the scope
.SUBCKT evf_demo_1 D CK Q VDD VSS
.ENDS
