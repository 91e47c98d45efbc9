// Two NANDs, each feeding the other, as in a set-reset latch.
module cross_coupled (input set_n, input reset_n, output q, output q_n);
  assign q = ~(set_n & q_n);
  assign q_n = ~(reset_n & q);
endmodule
