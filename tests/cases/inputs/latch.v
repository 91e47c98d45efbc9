// A transparent latch behind a NAND.
module latch (input enable, input a, input b, output reg q);
  always @*
    if (enable) q = ~(a & b);
endmodule
