/* Cells for the kit comparison report tests */
library (reference_cases) {
  time_unit : "1ps";
  capacitive_load_unit (1, ff);
  cell (INVx1_T) {
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (AO21x1_T) {
    pin (Y) {
      direction : output;
      function : "((A1 * A2) + B)";
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!A1 * A2)";
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
    }
    pin (A1) {
      direction : input;
    }
    pin (A2) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
  }
  cell (XOR2x1_T) {
    pin (Y) {
      direction : output;
      function : "(A ^ B)";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "(!B)";
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "(B)";
      }
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
  }
  cell (XNOR2x1_T) {
    pin (Y) {
      direction : output;
      function : "!(A ^ B)";
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
      }
    }
    pin (A) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
  }
}
