// A NAND whose output feeds back into its own input.
module loop (input b, output y);
  wire a;
  assign a = ~(a & b);
  assign y = a;
endmodule
