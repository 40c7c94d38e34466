// Reference run of a behavioural model on the schematic-bench stimulus.
// iverilog -g2012 -DCELL=evf_tspc_1 -DNEG=0 -DSTIM='"stim.txt"' -DNBITS=96 -DOUT='"exp.txt"'
// Edge k of CK (rising, or falling when NEG=1) is at (k+1)*T; D takes bit k at (k+0.5)*T.
// Writes Q one character per cycle, sampled at (k+1.95)*T (just before edge k+1).
`timescale 1ns/1ps
module tb;
  parameter real T = 2.0;
  reg D = 1'b0, CK = (`NEG) ? 1'b1 : 1'b0;
  wire Q;
  reg bits [0:`NBITS-1];
  integer k, j, fd;
  `CELL dut (.D(D), .CK(CK), .Q(Q));
  initial begin
    $readmemb(`STIM, bits);
    fd = $fopen(`OUT, "w");
    for (k = 0; k < `NBITS; k = k + 1) begin
      #(T/2) begin D = bits[k]; if (k > 0) CK = ~CK; end
      #(T/2) CK = ~CK;
    end
  end
  initial begin
    #(1.95*T);
    for (j = 0; j < `NBITS; j = j + 1) begin
      $fwrite(fd, "%b", Q);
      #(T);
    end
    $fwrite(fd, "\n"); $fclose(fd); $finish;
  end
endmodule
