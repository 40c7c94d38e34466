// Gate-level bench for the routed prbs7 block (issue 9 check 3). No force, no $deposit: the block loads
// its seed 1111111 through the kit muxes (load=1 for one rising edge), then runs. The reference LFSR
// (x^7 + x^6 + 1, Fibonacci, seed 1111111) is computed here; the bench compares 2 x 127 output bits and
// checks that the sequence repeats with period 127 and that each period holds 64 ones.
`timescale 1ns/1ps
module tb_prbs7;
  reg clk = 0, load = 1;
  wire prbs;
  prbs7 dut (.clk(clk), .load(load), .prbs(prbs));
  always #5 clk = ~clk;   // 100 MHz: zero-delay models, the clock rate does not matter here

  reg [6:0] ref_q;
  reg [126:0] first;
  integer i, errors = 0, ones = 0, fd = 0;
  reg [1023:0] seqfile;
  // +seq=FILE: the observed output bits (one per line, 0/1/x) are written to FILE for the extracted
  // transient of the same block (flow/designs/prbs7_tran.py compares them bit by bit).
  initial begin
    if ($value$plusargs("seq=%s", seqfile)) fd = $fopen(seqfile, "w");
    @(posedge clk); @(negedge clk);      // one rising edge with load=1: seed loaded
    ref_q = 7'h7f;
    load = 0;
    for (i = 0; i < 254; i = i + 1) begin
      // sampled in the low phase, between rising edges
      if (prbs !== ref_q[6]) begin
        errors = errors + 1;
        if (errors < 10) $display("prbs7 bit %0d: got %b, expected %b", i, prbs, ref_q[6]);
      end
      if (fd != 0) $fdisplay(fd, "%b", prbs);
      if (i < 127) begin first[i] = prbs; ones = ones + (prbs === 1'b1); end
      else if (prbs !== first[i - 127]) begin
        errors = errors + 1;
        if (errors < 10) $display("prbs7 bit %0d differs from bit %0d (period not 127)", i, i - 127);
      end
      @(posedge clk); ref_q = {ref_q[5:0], ref_q[6] ^ ref_q[5]};
      @(negedge clk);
    end
    if (ones != 64) begin errors = errors + 1; $display("prbs7: %0d ones in a period, expected 64", ones); end
    if (errors == 0) $display("PASS prbs7: 254 bits (2 periods of 127) equal the reference");
    else $display("FAIL prbs7: %0d errors", errors);
    if (fd != 0) $fclose(fd);
    $finish;
  end
endmodule
