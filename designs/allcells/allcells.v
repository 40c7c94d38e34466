// allcells: every released evalflop cell at least once (the merged-logic flops in a second chain), with kit
// buffers and inverters (issue 10 item 5). The cells of views/lib/dont_use.tsv (evf_tspcs_*: E-TSPC rule r5
// violated, fails at the slow corner) are not offered for use and are left out; their own layout checks
// (alone, arrays, mixed rows with kit cells) still run.
// A shift chain through all ten released plain flops; the falling-edge cells (evf_etspcf_*) take the same clock and
// so shift on the falling edge; evf_inv_1 and kit gates sit in the data path between stages.
// This block tests the views (LEF/GDS/Liberty/CDL) in place and route + kit DRC/LVS; it has no reset.
module allcells (clk, din, sel, dout, tap);
  input clk, din, sel;
  output dout;
  output [3:0] tap;
  wire [11:0] s;
  wire [17:0] m;
  wire b0, i0, i1, i2;

  sg13g2_buf_2   u_buf_in (.A(din), .X(b0));
  evf_tspc_1   f0  (.D(b0),   .CK(clk), .Q(s[0]));
  evf_tspc_2   f1  (.D(s[0]), .CK(clk), .Q(s[1]));
  evf_inv_1    u_inv0 (.A(s[1]), .Y(i0));
  evf_tspcr_1  f4  (.D(i0),   .CK(clk), .Q(s[4]));
  evf_tspcr_2  f5  (.D(s[4]), .CK(clk), .Q(s[5]));
  sg13g2_inv_1 u_inv1 (.A(s[5]), .Y(i1));
  evf_etspc_1  f6  (.D(i1),   .CK(clk), .Q(s[6]));
  evf_etspc_2  f7  (.D(s[6]), .CK(clk), .Q(s[7]));
  evf_etspcf_1 f8  (.D(s[7]), .CK(clk), .Q(s[8]));
  evf_etspcf_2 f9  (.D(s[8]), .CK(clk), .Q(s[9]));
  sg13g2_inv_2 u_inv2 (.A(s[9]), .Y(i2));
  evf_c2mos_1  f10 (.D(i2),   .CK(clk), .Q(s[10]));
  evf_c2mos_2  f11 (.D(s[10]), .CK(clk), .Q(s[11]));
  // Merged-logic flops (issue 8): a second chain through every XOR / mux / NAND flop.
  evf_tspcxor_1    g0  (.A(s[11]), .B(s[0]), .CK(clk), .Q(m[0]));
  evf_tspcmux_1    g1  (.D0(m[0]), .D1(s[1]), .S(sel), .CK(clk), .Q(m[1]));
  evf_tspcnand_1   g2  (.A(m[1]), .B(din), .CK(clk), .Q(m[2]));
  evf_tspcxor_2    g3  (.A(m[2]), .B(s[4]), .CK(clk), .Q(m[3]));
  evf_tspcmux_2    g4  (.D0(m[3]), .D1(s[5]), .S(sel), .CK(clk), .Q(m[4]));
  evf_tspcnand_2   g5  (.A(m[4]), .B(din), .CK(clk), .Q(m[5]));
  evf_c2mosxor_1   g6  (.A(m[5]), .B(s[6]), .CK(clk), .Q(m[6]));
  evf_c2mosmux_1   g7  (.D0(m[6]), .D1(s[8]), .S(sel), .CK(clk), .Q(m[7]));
  evf_c2mosnand_1  g8  (.A(m[7]), .B(din), .CK(clk), .Q(m[8]));
  evf_c2mosxor_2   g9  (.A(m[8]), .B(s[9]), .CK(clk), .Q(m[9]));
  evf_c2mosmux_2   g10 (.D0(m[9]), .D1(s[1]), .S(sel), .CK(clk), .Q(m[10]));
  evf_c2mosnand_2  g11 (.A(m[10]), .B(din), .CK(clk), .Q(m[11]));
  evf_etspcxor_1   g12 (.A(m[11]), .B(s[10]), .CK(clk), .Q(m[12]));
  evf_etspcmux_1   g13 (.D0(m[12]), .D1(s[4]), .S(sel), .CK(clk), .Q(m[13]));
  evf_etspcnand_1  g14 (.A(m[13]), .B(din), .CK(clk), .Q(m[14]));
  evf_etspcxor_2   g15 (.A(m[14]), .B(s[5]), .CK(clk), .Q(m[15]));
  evf_etspcmux_2   g16 (.D0(m[15]), .D1(s[7]), .S(sel), .CK(clk), .Q(m[16]));
  evf_etspcnand_2  g17 (.A(m[16]), .B(din), .CK(clk), .Q(m[17]));
  sg13g2_buf_4 u_buf_out (.A(m[17]), .X(dout));
  assign tap = {s[9], s[7], s[5], s[1]};
endmodule
