// Gate-level bench: ser8div (ser8 clocked from the divide-by-4/5 cell) -> des8. clk is ser8div's input
// clock; the divider inside it (u_div, evf_tspcdiv45_1, its Verilog model from verilog/evalflop.v) makes the
// bit clock, which des8 takes from the divider's Q pin through the hierarchy (the block has no bit-clock
// port), so both blocks run on one bit clock as in tb_serdes. mc is held for the whole run at the value of
// +mc=0 or +mc=1 (one run per modulus). The divider has no reset: its three registers are set to 0 through
// the hierarchy at time 0 (the cell enters its count cycle from any state within two edges). Each block's
// counter is cleared by its own rst; des8's rst is released DES_DELAY bit-clock cycles after ser8div's
// (found by sweeping 0..7: one value frames the words). Checks:
//   - the bit clock: after WARM periods, every period is 4 input periods (mc = 0) or 5 (mc = 1), counted in
//     rising edges of clk, and high for 2 of them;
//   - random 8-bit words in on ser8div's word clock (launched on the falling edge of wclk, the interface of
//     block.ser8div in spec/evalflop.toml) come out of des8 bit-exact, in order, after a fixed latency.
// Prints one PASS or FAIL line naming the modulus.
`timescale 1ns/1ps
module tb_ser8div;
  parameter NWORDS = 160;              // 1280 random bits
  parameter DES_DELAY = 4;             // the one framing that works (found by sweeping 0..7)
  parameter WARM = 2;                  // bit-clock periods not judged (the divider's start)
  reg clk = 0, rst_s = 1, rst_d = 1, mc = 1'bx;
  reg [7:0] din = 0;
  wire sdata, wclk_s, wclk_d, bclk;
  wire [7:0] dout;
  ser8div u_ser (.clk(clk), .mc(mc), .rst(rst_s), .din(din), .dout(sdata), .wclk(wclk_s));
  assign bclk = u_ser.u_div.Q;
  des8 u_des (.clk(bclk), .rst(rst_d), .din(sdata), .dout(dout), .wclk(wclk_d));
  always #5 clk = ~clk;

  integer modulus = -1;
  initial begin
    if (!$value$plusargs("mc=%d", modulus) || (modulus != 0 && modulus != 1)) begin
      $display("FAIL ser8div: give +mc=0 or +mc=1 (the modulus control of the run)");
      $finish;
    end
    mc = modulus;
    u_ser.u_div.q1 = 0; u_ser.u_div.q2 = 0; u_ser.u_div.q3 = 0;
  end

  // the bit clock, counted in rising edges of clk (bclk changes on a rising edge of clk, after it is counted)
  integer nck = 0, t_rise = -1, nper = 0, bad_per = 0, bad_high = 0, per, high;
  always @(posedge clk) nck = nck + 1;
  always @(posedge bclk) begin
    if (t_rise >= 0) begin
      per = nck - t_rise;
      nper = nper + 1;
      if (nper > WARM && per != (modulus ? 5 : 4)) begin
        bad_per = bad_per + 1;
        if (bad_per < 5) $display("ser8div mc=%0d: bit-clock period %0d: %0d input periods, expected %0d", modulus, nper, per, modulus ? 5 : 4);
      end
    end
    t_rise = nck;
  end
  always @(negedge bclk) if (t_rise >= 0) begin
    high = nck - t_rise;
    if (nper >= WARM && high != 2) begin
      bad_high = bad_high + 1;
      if (bad_high < 5) $display("ser8div mc=%0d: bit clock high for %0d input periods after its rise %0d, expected 2", modulus, high, nper);
    end
  end

  reg [7:0] sent [0:NWORDS+15];
  integer ns = 0, nr = 0, lat = -1, seed = 12345, k;
  reg [7:0] got [0:NWORDS+31];
  initial begin
    wait (modulus >= 0);
    repeat (WARM + 1) @(negedge bclk);
    rst_s = 0;
    repeat (DES_DELAY) @(negedge bclk);
    @(posedge bclk) #1 rst_d = 0;       // des8's counter samples rst on falling edges: change it mid-high
  end
  // a new word on every falling edge of ser8div's word clock wclk
  always @(negedge wclk_s) if (!rst_s) begin
    din = $random(seed);
    sent[ns] = din; ns = ns + 1;
  end
  always @(posedge wclk_d) if (!rst_d) begin
    @(negedge bclk);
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
    if (lat < 0)
      for (k = 0; k < 12; k = k + 1) $display("word %0d: sent %h got %h", k, sent[k], got[k]);
    if (lat < 0 || bad_per > 0 || bad_high > 0 || nper < WARM + 8 * NWORDS)
      $display("FAIL ser8div mc=%0d: %0s; bit clock: %0d periods, %0d not of %0d input periods, %0d not high for 2 (DES_DELAY=%0d)",
               modulus, lat < 0 ? "des8 words never equal the ser8div words" : "words bit-exact",
               nper, bad_per, modulus ? 5 : 4, bad_high, DES_DELAY);
    else
      $display("PASS ser8div mc=%0d: %0d words (%0d random bits) bit-exact through ser8div -> des8, latency %0d words; bit clock %0d periods after %0d, each %0d input periods, high 2",
               modulus, NWORDS, 8 * NWORDS, lat, nper - WARM, WARM, modulus ? 5 : 4);
    $finish;
  end
endmodule
