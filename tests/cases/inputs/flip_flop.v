// A NAND registered on the rising clock edge.
module flip_flop (input clock, input a, input b, output reg q);
  always @(posedge clock) q <= ~(a & b);
endmodule
