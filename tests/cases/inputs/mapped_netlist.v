/* A netlist as Yosys writes it after mapping. */

module mapped(a, b, y);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  wire _0_;
  wire _1_;
  NAND2x1_ASAP7_75t_L _2_ (
    .A(a),
    .B(b),
    .Y(_0_)
  );
  INVx8_ASAP7_75t_L _3_ (
    .A(_0_),
    .Y(_1_)
  );
  INVx8_ASAP7_75t_L \inv[1]  (
    .A(_1_),
    .Y(y)
  );
endmodule
