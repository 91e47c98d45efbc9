// One inverter driving three cells, so that every path's deck loads its first stage with two copies.
module fanout(a, y, z1, z2);
  input a;
  output y, z1, z2;
  wire n1;
  INVx8_ASAP7_75t_L u1 (.A(a), .Y(n1));
  INVx8_ASAP7_75t_L u2 (.A(n1), .Y(y));
  INVx8_ASAP7_75t_L u3 (.A(n1), .Y(z1));
  BUFx2_ASAP7_75t_L u4 (.A(n1), .Y(z2));
endmodule
