/* MIX_T per rail against kit_vdd/, which has a VSS group on its B arc and none on its A arc */
library (kit_power_vdd_sum_mixed) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 15, 20");
    index_2 ("1, 1.5, 2");
  }
  cell (MIX_T) {
    leakage_power () {
      value : 300;
      when : "(A * B)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      function : "(!(A * B))";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_3x3) {
          values ("0.37, 9, 0.38", "9, 9, 9", "0.40, 9, 0.41");
        }
        fall_power (power_3x3) {
          values ("-0.03, 9, -0.03", "9, 9, 9", "-0.04, 9, -0.04");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VSS;
        rise_power (power_3x3) {
          values ("-0.10, 9, -0.09", "9, 9, 9", "-0.08, 9, -0.07");
        }
        fall_power (power_3x3) {
          values ("0.44, 9, 0.45", "9, 9, 9", "0.46, 9, 0.48");
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_3x3) {
          values ("0.20, 9, 0.21", "9, 9, 9", "0.22, 9, 0.23");
        }
        fall_power (power_3x3) {
          values ("-0.02, 9, -0.02", "9, 9, 9", "-0.02, 9, -0.03");
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VSS;
        rise_power (power_3x3) {
          values ("-0.05, 9, -0.05", "9, 9, 9", "-0.06, 9, -0.06");
        }
        fall_power (power_3x3) {
          values ("0.32, 9, 0.34", "9, 9, 9", "0.37, 9, 0.40");
        }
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
