// Inputs wired straight to outputs.
module pass_through (input a, input b, output y, output z);
  assign y = a;
  assign z = b;
endmodule
