// allcells: every evalflop cell at least once, with kit buffers and inverters (issue 10 item 5).
// A shift chain through all twelve flops; the falling-edge cells (evf_etspcf_*) take the same clock and
// so shift on the falling edge; evf_inv_1 and kit gates sit in the data path between stages.
// This block tests the views (LEF/GDS/Liberty/CDL) in place and route + kit DRC/LVS; it has no reset.
module allcells (clk, din, dout, tap);
  input clk, din;
  output dout;
  output [3:0] tap;
  wire [13:0] s;
  wire b0, i0, i1, i2;

  sg13g2_buf_2   u_buf_in (.A(din), .X(b0));
  evf_tspc_1   f0  (.D(b0),   .CK(clk), .Q(s[0]));
  evf_tspc_2   f1  (.D(s[0]), .CK(clk), .Q(s[1]));
  evf_tspcs_1  f2  (.D(s[1]), .CK(clk), .Q(s[2]));
  evf_tspcs_2  f3  (.D(s[2]), .CK(clk), .Q(s[3]));
  evf_inv_1    u_inv0 (.A(s[3]), .Y(i0));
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
  sg13g2_buf_4 u_buf_out (.A(s[11]), .X(dout));
  assign tap = {s[9], s[7], s[5], s[3]};
endmodule
