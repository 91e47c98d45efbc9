// Ports and nothing that drives the output.
module no_logic (input a, output y);
endmodule
