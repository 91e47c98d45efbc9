// Logic with no port.
module no_ports;
  wire a, b, y;
  assign y = ~(a & b);
endmodule
