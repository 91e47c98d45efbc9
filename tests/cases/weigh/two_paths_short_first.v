// One inverter feeding a short and a long buffer path, the short one written first.
module two_paths(a, short_out, long_out);
  input a;
  output short_out, long_out;
  wire n1, n2, n3;
  INVx8_ASAP7_75t_L u1 (.A(a), .Y(n1));
  BUFx2_ASAP7_75t_L u2 (.A(n1), .Y(short_out));
  BUFx2_ASAP7_75t_L u3 (.A(n1), .Y(n2));
  BUFx2_ASAP7_75t_L u4 (.A(n2), .Y(n3));
  BUFx2_ASAP7_75t_L u5 (.A(n3), .Y(long_out));
endmodule
