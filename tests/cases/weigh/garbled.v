// A module cut off before its end, which Yosys must refuse.
module garbled(a, y);
  input a;
  output y;
  assign y = ~a
