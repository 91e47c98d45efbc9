// Exhaustive testbench that compares mac4 with a * b + c.
module mac4_bench;
  localparam SHOWN_MISMATCHES = 8;

  reg  [3:0] a, b;
  reg  [7:0] c;
  reg  [8:0] expected;
  wire [8:0] y;
  integer vector, vectors, mismatches;

  mac4 dut (.a(a), .b(b), .c(c), .y(y));

  initial begin
    vectors = 0;
    mismatches = 0;

    for (vector = 0; vector < 65536; vector = vector + 1) begin
      {a, b, c} = vector[15:0];
      expected = a * b + c;
      #1;
      vectors = vectors + 1;
      if (y !== expected) begin
        if (mismatches < SHOWN_MISMATCHES)
          $display("mismatch: a=%0d b=%0d c=%0d y=%0d expected=%0d", a, b, c, y, expected);
        mismatches = mismatches + 1;
      end
    end

    $display("mac4: %0d vectors, %0d mismatches", vectors, mismatches);
    $finish(0);
  end
endmodule
