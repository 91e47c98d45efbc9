library (reference_no_sense) {
  time_unit : "1ps";
  cell (INVx1_T) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_type : combinational;
      }
    }
    pin (A) {
      direction : input;
    }
  }
}
