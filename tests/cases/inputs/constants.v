// Outputs tied to constants.
module constants (input a, output y, output z);
  assign y = 1'b1;
  assign z = 1'b0;
endmodule
