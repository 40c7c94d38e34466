// prbs7: x^7 + x^6 + 1 PRBS generator (period 127), every flop an evalflop cell (`EVF_FLOP, make FLOP=).
// Known start without simulator force: the library has no reset or mux flop yet, so the seed is loaded
// THROUGH D. Each flop's D comes from a kit 2:1 mux (sg13g2_mux2_1): load=1 selects the seed (all ones,
// from a kit tie cell), load=0 the LFSR next state. Holding load high for one rising clk edge puts
// 1111111 into the register; the sequence then starts from that state on the next edges.
// Fibonacci form: q[0] <= q[6] ^ q[5]; q[i] <= q[i-1]; output prbs = q[6].
`include "evf_ff.vh"
module prbs7 (clk, load, prbs);
  input clk, load;
  output prbs;
  wire [6:0] q, nxt, d;
  wire fb;
  sg13g2_xor2_1 u_fb (.A(q[6]), .B(q[5]), .X(fb));
  assign nxt = {q[5:0], fb};
  genvar i;
  generate
    for (i = 0; i < 7; i = i + 1) begin : st
      sg13g2_mux2_1 u_seed (.A0(nxt[i]), .A1(1'b1), .S(load), .X(d[i]));
      `EVF_FF(u_ff, d[i], clk, q[i]);
    end
  endgenerate
  assign prbs = q[6];
endmodule
