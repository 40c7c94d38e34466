// Two kit flops and a buffer between them: the smallest block that has a setup and a hold check, a driven
// net and a fanout, for the STA gate's own cases (flow/orfs/sta_gate_cases.sh).
module tiny (clk, rst_n, d, q);
  input clk, rst_n, d;
  output q;
  wire n1, n2;
  sg13g2_dfrbpq_1 f1 (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(n1));
  sg13g2_buf_1 u1 (.A(n1), .X(n2));
  sg13g2_dfrbpq_1 f2 (.CLK(clk), .D(n2), .RESET_B(rst_n), .Q(q));
endmodule
