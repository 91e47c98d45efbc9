/* gate_pass.lib with the timing group left open */
library (kit_power_garbled_syntax) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 15, 20");
    index_2 ("1, 1.5, 2");
  }
  cell (INV_T) {
    leakage_power () {
      value : 202;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 200;
      when : "(A)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_3x3) {
          values ("1.05, 9, 1.05", "9, 9, 9", "1.05, 9, 1.05");
        }
        fall_power (power_3x3) {
          values ("1.12, 9, 1.12", "9, 9, 9", "1.12, 9, 0.602");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VSS;
        rise_power (power_3x3) {
          values ("1.4002, 9, 1.5", "9, 9, 9", "1.5, 9, 1.5");
        }
        fall_power (power_3x3) {
          values ("-0.2, 9, -0.2", "9, 9, 9", "-0.2, 9, -0.2");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
}
