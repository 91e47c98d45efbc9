/* BUF_T against the kit/ table that holds a zero entry */
library (kit_power_zero_kit) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 15, 20");
    index_2 ("1, 1.5, 2");
  }
  cell (BUF_T) {
    leakage_power () {
      value : 400;
      when : "(A)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_3x3) {
          values ("1, 1, 1", "1, 1, 1", "1, 1, 1");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
}
