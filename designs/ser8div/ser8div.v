// ser8div: the 8:1 serialiser ser8 clocked from the dual-modulus divider, every flop an evalflop cell.
// clk is the input clock (block.ser8div of spec/evalflop.toml: the divider bench's block input period). The
// divide-by-4/5 cell u_div (evf_tspcdiv45_1, instanced by hand) divides it by 4 (mc = 0) or by 5 (mc = 1);
// its Q, bclk, is the bit clock of ser8 (designs/ser8/ser8.v, read through the include below, not copied:
// instanced as u_ser, its flops EVF_FLOP as in ser8 itself). mc is sampled by the divider on the rising
// edge of clk; a change takes effect in the bit period that follows it. The divider has no reset: it
// enters its count cycle from any state within two clk edges, and ser8's counter is cleared by rst on
// bclk as in ser8. The word interface is ser8's: a new din word is taken on the rising edge of wclk and
// launched by the word source on its falling edge.
`include "ser8/ser8.v"
module ser8div (clk, mc, rst, din, dout, wclk);
  input clk, mc, rst;
  input [7:0] din;
  output dout, wclk;
  wire bclk;
  evf_tspcdiv45_1 u_div (.CK(clk), .MC(mc), .Q(bclk));
  ser8 u_ser (.clk(bclk), .rst(rst), .din(din), .dout(dout), .wclk(wclk));
endmodule
