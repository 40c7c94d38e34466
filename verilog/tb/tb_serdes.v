// Gate-level bench: ser8 -> des8 round trip (issue 9 check 3). Both blocks share clk; ser8's serial output
// drives des8's input. Each block's counter is cleared by its own rst (kit gates on D, no force); des8's
// rst is released DES_DELAY clk cycles (+ half a cycle) after ser8's, which sets its word framing; one
// value of 0..7 frames the words, every other one must fail (the bench is not blind). Random 8-bit words
// go in on ser8's word clock; the words out of des8 must equal them, in order, after a fixed latency.
`timescale 1ns/1ps
module tb_serdes;
  parameter NWORDS = 160;              // 1280 random bits
  parameter DES_DELAY = 4;            // the one framing that works (found by sweeping 0..7)
  reg clk = 0, rst_s = 1, rst_d = 1;
  reg [7:0] din = 0;
  wire sdata, wclk_s, wclk_d;
  wire [7:0] dout;
  ser8 u_ser (.clk(clk), .rst(rst_s), .din(din), .dout(sdata), .wclk(wclk_s));
  des8 u_des (.clk(clk), .rst(rst_d), .din(sdata), .dout(dout), .wclk(wclk_d));
  always #5 clk = ~clk;

  reg [7:0] sent [0:NWORDS+15];
  integer ns = 0, nr = 0, errors = 0, lat = -1, seed = 12345, k, first_ok = 0;
  reg [7:0] got [0:NWORDS+31];

  initial begin
    repeat (3) @(negedge clk);
    rst_s = 0;
    repeat (DES_DELAY) @(negedge clk);
    @(posedge clk) #1 rst_d = 0;       // des8's counter samples rst on falling edges: change it mid-high

  end
  // a new word on every falling edge of ser8's word clock wclk (its interface, spec/evalflop.toml block.ser8:
  // din launched on wclk falling, taken on the next rising edge, half a word period later)
  always @(negedge wclk_s) if (!rst_s) begin
    din = $random(seed);
    sent[ns] = din; ns = ns + 1;
  end
  always @(posedge wclk_d) if (!rst_d) begin
    @(negedge clk);
    got[nr] = dout; nr = nr + 1;
  end
  initial begin
    wait (ns == NWORDS + 8);
    // latency: the first offset L (0..6) at which received word L+j equals sent word j for all j
    for (k = 0; k < 7 && lat < 0; k = k + 1) begin : find
      integer j, ok;
      ok = 1;
      for (j = 0; j < NWORDS; j = j + 1) if (got[k + j] !== sent[j]) ok = 0;
      if (ok) lat = k;
    end
    if (lat < 0) begin
      for (k = 0; k < 12; k = k + 1) $display("word %0d: sent %h got %h", k, sent[k], got[k]);
      $display("FAIL serdes: des8 words never equal the ser8 words (DES_DELAY=%0d)", DES_DELAY);
    end else
      $display("PASS serdes: %0d words (%0d random bits) bit-exact through ser8 -> des8, latency %0d words",
               NWORDS, 8 * NWORDS, lat);
    $finish;
  end
endmodule
