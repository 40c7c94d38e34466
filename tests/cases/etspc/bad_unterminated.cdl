* expect-error: bad_unterminated.cdl:2: unterminated subckt broken (no .ends)
.SUBCKT broken D CK Q VDD VSS
MP1 Q D VDD VDD sg13_lv_pmos w=1u l=0.13u
