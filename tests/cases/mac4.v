// Four-by-four multiply-accumulate with a Wallace tree and a Sklansky adder.
module mac4 (
    input  [3:0] a,
    input  [3:0] b,
    input  [7:0] c,  // accumulator register output
    output [8:0] y
);
  // PARTIAL PRODUCTS
  // ppN[j] has weight N + j.
  wire [3:0] pp0, pp1, pp2, pp3;

  assign pp0 = a & {4{b[0]}};
  assign pp1 = a & {4{b[1]}};
  assign pp2 = a & {4{b[2]}};
  assign pp3 = a & {4{b[3]}};

  // WALLACE TREE
  // Wires are named by stage and weight. Every column takes as many full adders as it can in every stage, and a
  // half adder only where the column would otherwise stay above the stage's height of 4, 3 or 2 bits.
  wire sum1_1, sum1_2, sum1_3, sum1_4, sum1_5;
  wire carry1_2, carry1_3, carry1_4, carry1_5, carry1_6;
  wire sum2_2, sum2_3, sum2_4, sum2_6;
  wire carry2_3, carry2_4, carry2_5, carry2_7;
  wire sum3_3, sum3_4, sum3_5;
  wire carry3_4, carry3_5, carry3_6;

  // Stage 1, five rows to four
  full_adder fa1_1 (.a(pp0[1]), .b(pp1[0]), .carry_in(c[1]), .sum(sum1_1), .carry_out(carry1_2));
  full_adder fa1_2 (.a(pp0[2]), .b(pp1[1]), .carry_in(pp2[0]), .sum(sum1_2), .carry_out(carry1_3));
  full_adder fa1_3 (.a(pp0[3]), .b(pp1[2]), .carry_in(pp2[1]), .sum(sum1_3), .carry_out(carry1_4));
  full_adder fa1_4 (.a(pp1[3]), .b(pp2[2]), .carry_in(pp3[1]), .sum(sum1_4), .carry_out(carry1_5));
  full_adder fa1_5 (.a(pp2[3]), .b(pp3[2]), .carry_in(c[5]), .sum(sum1_5), .carry_out(carry1_6));

  // Stage 2, four rows to three
  full_adder fa2_2 (.a(sum1_2), .b(c[2]), .carry_in(carry1_2), .sum(sum2_2), .carry_out(carry2_3));
  full_adder fa2_3 (.a(sum1_3), .b(pp3[0]), .carry_in(c[3]), .sum(sum2_3), .carry_out(carry2_4));
  full_adder fa2_4 (.a(sum1_4), .b(c[4]), .carry_in(carry1_4), .sum(sum2_4), .carry_out(carry2_5));
  full_adder fa2_6 (.a(pp3[3]), .b(c[6]), .carry_in(carry1_6), .sum(sum2_6), .carry_out(carry2_7));

  // Stage 3, three rows to two
  full_adder fa3_3 (.a(sum2_3), .b(carry1_3), .carry_in(carry2_3), .sum(sum3_3), .carry_out(carry3_4));
  half_adder ha3_4 (.a(sum2_4), .b(carry2_4), .sum(sum3_4), .carry_out(carry3_5));
  full_adder fa3_5 (.a(sum1_5), .b(carry1_5), .carry_in(carry2_5), .sum(sum3_5), .carry_out(carry3_6));

  // FINAL ADDER
  wire [7:0] upper_row, lower_row;

  assign upper_row = {c[7], sum2_6, sum3_5, sum3_4, sum3_3, sum2_2, sum1_1, pp0[0]};
  assign lower_row = {carry2_7, carry3_6, carry3_5, carry3_4, 3'b000, c[0]};

  sklansky_adder8 final_adder (.x(upper_row), .z(lower_row), .sum(y));
endmodule

module full_adder (
    input  a,
    input  b,
    input  carry_in,
    output sum,
    output carry_out
);
  wire half_sum, half_carry, propagated_carry;

  assign half_sum = a ^ b;
  assign half_carry = a & b;
  assign sum = half_sum ^ carry_in;
  assign propagated_carry = half_sum & carry_in;
  assign carry_out = half_carry | propagated_carry;
endmodule

module half_adder (
    input  a,
    input  b,
    output sum,
    output carry_out
);
  assign sum = a ^ b;
  assign carry_out = a & b;
endmodule

// Eight-bit Sklansky adder with no carry in; sum[8] is the carry out.
module sklansky_adder8 (
    input  [7:0] x,
    input  [7:0] z,
    output [8:0] sum
);
  // BIT GENERATE AND PROPAGATE
  wire [7:0] bit_generate, bit_propagate;

  assign bit_generate = x & z;
  assign bit_propagate = x ^ z;

  // PREFIX TREE
  // Group signals are named by their span, g7_4 for bits 7 down to 4. Groups that reach bit 0 need no propagate,
  // so they use the gray operator.
  wire g1_0, g3_2, p3_2, g5_4, p5_4, g7_6, p7_6;
  wire g2_0, g3_0, g6_4, p6_4, g7_4, p7_4;
  wire g4_0, g5_0, g6_0, g7_0;

  // Stage 1, spans of 2
  prefix_gray   level1_1 (.g_high(bit_generate[1]), .p_high(bit_propagate[1]), .g_low(bit_generate[0]), .g(g1_0));
  prefix_black  level1_3 (.g_high(bit_generate[3]), .p_high(bit_propagate[3]), .g_low(bit_generate[2]),
                          .p_low(bit_propagate[2]), .g(g3_2), .p(p3_2));
  prefix_black  level1_5 (.g_high(bit_generate[5]), .p_high(bit_propagate[5]), .g_low(bit_generate[4]),
                          .p_low(bit_propagate[4]), .g(g5_4), .p(p5_4));
  prefix_black  level1_7 (.g_high(bit_generate[7]), .p_high(bit_propagate[7]), .g_low(bit_generate[6]),
                          .p_low(bit_propagate[6]), .g(g7_6), .p(p7_6));

  // Stage 2, spans of 4
  prefix_gray   level2_2 (.g_high(bit_generate[2]), .p_high(bit_propagate[2]), .g_low(g1_0), .g(g2_0));
  prefix_gray   level2_3 (.g_high(g3_2), .p_high(p3_2), .g_low(g1_0), .g(g3_0));
  prefix_black  level2_6 (.g_high(bit_generate[6]), .p_high(bit_propagate[6]), .g_low(g5_4), .p_low(p5_4),
                          .g(g6_4), .p(p6_4));
  prefix_black  level2_7 (.g_high(g7_6), .p_high(p7_6), .g_low(g5_4), .p_low(p5_4), .g(g7_4), .p(p7_4));

  // Stage 3, spans of 8
  prefix_gray   level3_4 (.g_high(bit_generate[4]), .p_high(bit_propagate[4]), .g_low(g3_0), .g(g4_0));
  prefix_gray   level3_5 (.g_high(g5_4), .p_high(p5_4), .g_low(g3_0), .g(g5_0));
  prefix_gray   level3_6 (.g_high(g6_4), .p_high(p6_4), .g_low(g3_0), .g(g6_0));
  prefix_gray   level3_7 (.g_high(g7_4), .p_high(p7_4), .g_low(g3_0), .g(g7_0));

  // SUM BITS
  wire [7:0] carry;  // carry into each bit

  assign carry = {g6_0, g5_0, g4_0, g3_0, g2_0, g1_0, bit_generate[0], 1'b0};
  assign sum[7:0] = bit_propagate ^ carry;
  assign sum[8] = g7_0;
endmodule

module prefix_black (
    input  g_high,
    input  p_high,
    input  g_low,
    input  p_low,
    output g,
    output p
);
  wire carried;

  assign carried = p_high & g_low;
  assign g = g_high | carried;
  assign p = p_high & p_low;
endmodule

module prefix_gray (
    input  g_high,
    input  p_high,
    input  g_low,
    output g
);
  wire carried;

  assign carried = p_high & g_low;
  assign g = g_high | carried;
endmodule
