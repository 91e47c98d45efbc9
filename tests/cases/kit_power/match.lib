/* AO21_T and XOR2_T against kit/: conditions without output literals, in pin order */
library (kit_power_match) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  power_lut_template (power_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 15, 20");
    index_2 ("1, 1.5, 2");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("10, 15, 20");
  }
  cell (AO21_T) {
    leakage_power () {
      value : 500;
      when : "(!A1 * A2 * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 300;
      when : "(A1 * A2 * !B)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      function : "((A1 * A2) + B)";
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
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
      internal_power () {
        related_pin : "A1";
        related_pg_pin : VDD;
        rise_power (power_3x3) {
          values ("2.2, 9, 4.4", "9, 9, 9", "6.6, 9, 8.8");
        }
        fall_power (power_3x3) {
          values ("0.9, 9, 0.9", "9, 9, 9", "0.9, 9, 0.9");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "(!A1 * A2)";
        related_pg_pin : VDD;
        rise_power (power_3x3) {
          values ("1.3, 9, 1.3", "9, 9, 9", "1.3, 9, 1.3");
        }
        fall_power (power_3x3) {
          values ("1, 9, 1", "9, 9, 9", "1, 9, 1");
        }
      }
    }
    pin (A1) {
      direction : input;
      internal_power () {
        when : "(A2 * B)";
        related_pg_pin : VSS;
        rise_power (passive_3) {
          values ("0.065, 0.5, 0.062");
        }
        fall_power (passive_3) {
          values ("-0.04, 0.5, -0.025");
        }
      }
      internal_power () {
        when : "(!A2 * B)";
        related_pg_pin : VSS;
        rise_power (passive_3) {
          values ("0.015, 0.5, 0.06");
        }
        fall_power (passive_3) {
          values ("-0.04, 0.5, -0.04");
        }
      }
      internal_power () {
        when : "(!A2 * !B)";
        related_pg_pin : VSS;
        rise_power (passive_3) {
          values ("0.02, 0.5, 0.1");
        }
        fall_power (passive_3) {
          values ("0.01, 0.5, 0.003");
        }
      }
    }
    pin (A2) {
      direction : input;
    }
    pin (B) {
      direction : input;
    }
  }
  cell (XOR2_T) {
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
      internal_power () {
        related_pin : "A";
        when : "(!B)";
        related_pg_pin : VDD;
        rise_power (power_3x3) {
          values ("1.2, 9, 1.2", "9, 9, 9", "1.2, 9, 1.2");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "(B)";
        related_pg_pin : VDD;
        rise_power (power_3x3) {
          values ("0.7, 9, 0.7", "9, 9, 9", "0.7, 9, 0.7");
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
