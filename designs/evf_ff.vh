// evalflop demonstrators: one flip-flop macro, cell chosen at build time (make FLOP=...).
//   `EVF_FF(inst, d, ck, q)
// EVF_FLOP is an evalflop cell (pins D CK Q) or the kit's sg13g2_dfrbpq_1 (pins D CLK Q RESET_B; RESET_B
// tied high so both builds have the same logic and the kit flop's reset is not used).
`ifndef EVF_FF_VH
`define EVF_FF_VH
`ifndef EVF_FLOP
`define EVF_FLOP evf_tspc_1
`endif
`ifdef EVF_KITFLOP
`define EVF_FF(inst, d, ck, q) sg13g2_dfrbpq_1 inst (.D(d), .CLK(ck), .Q(q), .RESET_B(1'b1))
`else
`define EVF_FF(inst, d, ck, q) `EVF_FLOP inst (.D(d), .CK(ck), .Q(q))
`endif
`endif
