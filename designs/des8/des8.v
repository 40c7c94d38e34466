// des8: 1:8 deserialiser, every flop an evalflop cell. clk is the bit clock; din is shifted into an
// 8-flop register on clk (sr[0] newest). A 3-bit synchronous counter (sync clear by rst, kit gates) runs
// on the FALLING edge of clk (clkb from the library's evf_inv_1) and gives the word clock c8 = n[2]
// (clk/8); the word register takes sr on its rising edge, half a bit period away from every sr change,
// so the capture has the same meaning in zero-delay gate simulation and in silicon.
// Word framing: the word boundary is set by when rst is released (the counter starts at 0).
`include "evf_ff.vh"
module des8 (clk, rst, din, dout, wclk);
  input clk, rst, din;
  output [7:0] dout;
  output wclk;
  wire [2:0] n, nd;
  assign nd[0] = ~rst & ~n[0];
  assign nd[1] = ~rst & (n[1] ^ n[0]);
  assign nd[2] = ~rst & (n[2] ^ (n[1] & n[0]));
  wire clkb;
  evf_inv_1 u_clkb (.A(clk), .Y(clkb));
  `EVF_FF(u_cnt0, nd[0], clkb, n[0]);
  `EVF_FF(u_cnt1, nd[1], clkb, n[1]);
  `EVF_FF(u_cnt2, nd[2], clkb, n[2]);
  wire c8 = n[2];

  wire [7:0] sr;
  wire [7:0] sin = {sr[6:0], din};
  genvar k;
  generate
    for (k = 0; k < 8; k = k + 1) begin : sh
      `EVF_FF(u_sr, sin[k], clk, sr[k]);
      `EVF_FF(u_w, sr[k], c8, dout[k]);
    end
  endgenerate
  assign wclk = c8;
endmodule
