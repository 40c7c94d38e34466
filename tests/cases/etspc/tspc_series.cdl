* Two TSPC flops in series (the paper's Fig. 3): the p-chains through each master latch hold a
* single p-latch (r5), accepted under the exception rule re, which must be reported twice.
* expect: PASS
* expect-class: X1/x=p-latch X1/y=n-dynamic X1/qb=n-latch Q1=static X2/x=p-latch X2/y=n-dynamic X2/qb=n-latch Q=static
* expect-exceptions: 2
.SUBCKT tspc D CK Q VDD VSS
MP1 x1 D VDD VDD sg13_lv_pmos w=1u l=0.13u
MP2 x CK x1 VDD sg13_lv_pmos w=1u l=0.13u
MN1 x D VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP3 y CK VDD VDD sg13_lv_pmos w=1u l=0.13u
MN2 y x y1 VSS sg13_lv_nmos w=0.5u l=0.13u
MN3 y1 CK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP4 qb y VDD VDD sg13_lv_pmos w=1u l=0.13u
MN4 qb CK q1 VSS sg13_lv_nmos w=0.5u l=0.13u
MN5 q1 y VSS VSS sg13_lv_nmos w=0.5u l=0.13u
MP5 Q qb VDD VDD sg13_lv_pmos w=1u l=0.13u
MN6 Q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS
.SUBCKT tspc_series D CK Q VDD VSS
X1 D CK Q1 VDD VSS tspc
X2 Q1 CK Q VDD VSS tspc
.ENDS
