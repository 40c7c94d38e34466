// ser8: 8:1 serialiser, a tree of 2:1 stages with clock division, every flop an evalflop cell.
// clk is the bit clock. A 3-bit synchronous counter on clk (sync clear by rst through kit gates, since
// the flops have no reset) gives c2 = n[0], c4 = n[1], c8 = n[2] (clk/2, /4, /8); they clock the tree:
//   L4  r4[k] @c8 <= din[rev(k)]                    (8 flops, the word register; rev = 3-bit reversal)
//   L3  r3[j] @c4 <= c8 ? r4[2j+1] : r4[2j]         (4 flops)
//   L2  r2[i] @c2 <= c4 ? r3[2i+1] : r3[2i]         (2 flops)
//   L1  dout  @clk <= c2 ? r2[1] : r2[0]            (1 flop)
// A 2:1 tree emits r4 in bit-reversed index order (7,3,5,1,6,2,4,0); wiring r4[k] from din[rev(k)]
// makes dout MSB first: din[7], din[6], ..., din[0].
// Each stage's data was launched at least one clk period before its capturing edge (block.ser8 in spec/evalflop.toml).
// wclk = c8, the word clock: a new din word is taken on its rising edge; the word source launches din on
// its falling edge, half a word period earlier (the interface stated in block.ser8 of the spec, signoff STA).
`include "evf_ff.vh"
module ser8 (clk, rst, din, dout, wclk);
  input clk, rst;
  input [7:0] din;
  output dout, wclk;
  wire [2:0] n, nd;
  assign nd[0] = ~rst & ~n[0];
  assign nd[1] = ~rst & (n[1] ^ n[0]);
  assign nd[2] = ~rst & (n[2] ^ (n[1] & n[0]));
  `EVF_FF(u_cnt0, nd[0], clk, n[0]);
  `EVF_FF(u_cnt1, nd[1], clk, n[1]);
  `EVF_FF(u_cnt2, nd[2], clk, n[2]);
  wire c2 = n[0], c4 = n[1], c8 = n[2];

  wire [7:0] r4;
  wire [3:0] m3, r3;
  wire [1:0] m2, r2;
  wire m1;
  genvar k;
  generate
    for (k = 0; k < 8; k = k + 1) begin : l4
      `EVF_FF(u_ff, din[((k & 1) << 2) | (k & 2) | ((k >> 2) & 1)], c8, r4[k]);
    end
    for (k = 0; k < 4; k = k + 1) begin : l3
      sg13g2_mux2_1 u_mux (.A0(r4[2*k]), .A1(r4[2*k+1]), .S(c8), .X(m3[k]));
      `EVF_FF(u_ff, m3[k], c4, r3[k]);
    end
    for (k = 0; k < 2; k = k + 1) begin : l2
      sg13g2_mux2_1 u_mux (.A0(r3[2*k]), .A1(r3[2*k+1]), .S(c4), .X(m2[k]));
      `EVF_FF(u_ff, m2[k], c2, r2[k]);
    end
  endgenerate
  sg13g2_mux2_1 u_mux1 (.A0(r2[0]), .A1(r2[1]), .S(c2), .X(m1));
  `EVF_FF(u_out, m1, clk, dout);
  assign wclk = c8;
endmodule
