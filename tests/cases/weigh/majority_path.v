// A majority gate whose output an inverter drives out, for paths through each of its inputs.
module majority_path(a, b, c, y);
  input a, b, c;
  output y;
  wire n1;
  MAJx2_ASAP7_75t_L u1 (.A(a), .B(b), .C(c), .Y(n1));
  INVx8_ASAP7_75t_L u2 (.A(n1), .Y(y));
endmodule
