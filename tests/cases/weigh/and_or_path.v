// An AND-OR gate whose output an inverter drives out: A1 and A2 have one arc each, B one per state.
module and_or_path(a1, a2, b, y);
  input a1, a2, b;
  output y;
  wire n1;
  AO21x1_ASAP7_75t_L u1 (.A1(a1), .A2(a2), .B(b), .Y(n1));
  INVx8_ASAP7_75t_L u2 (.A(n1), .Y(y));
endmodule
