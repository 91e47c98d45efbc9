// Three INVx8 stages in a chain, each stage's output also an output port.
module three_inverters(a, y1, y2, y);
  input a;
  output y1, y2, y;
  INVx8_ASAP7_75t_L u1 (.A(a), .Y(y1));
  INVx8_ASAP7_75t_L u2 (.A(y1), .Y(y2));
  INVx8_ASAP7_75t_L u3 (.A(y2), .Y(y));
endmodule
