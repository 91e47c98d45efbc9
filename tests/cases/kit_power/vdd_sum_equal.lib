/* INV_T and NAND_T per rail against kit_vdd/: NAND_T's four groups sum to the kit's VDD rise plus fall */
library (kit_power_vdd_sum_equal) {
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
  cell (INV_T) {
    leakage_power () {
      value : 900;
      when : "(A)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 600;
      when : "(!A)";
      related_pg_pin : VDD;
    }
    pin (Y) {
      direction : output;
      function : "(!A)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_3x3) {
          values ("1, 9, 1", "9, 9, 9", "1, 9, 1");
        }
        fall_power (power_3x3) {
          values ("1, 9, 1", "9, 9, 9", "1, 9, 1");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VSS;
        rise_power (power_3x3) {
          values ("1, 9, 1", "9, 9, 9", "1, 9, 1");
        }
        fall_power (power_3x3) {
          values ("-0.5, 9, -0.5", "9, 9, 9", "-0.5, 9, -0.5");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (NAND_T) {
    leakage_power () {
      value : 300;
      when : "(A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 450;
      when : "(!A * !B)";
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
      internal_power () {
        when : "(!B)";
        related_pg_pin : VDD;
        rise_power (passive_3) {
          values ("-0.05, 9, -0.05");
        }
        fall_power (passive_3) {
          values ("0.05, 9, 0.06");
        }
      }
      internal_power () {
        when : "(!B)";
        related_pg_pin : VSS;
        rise_power (passive_3) {
          values ("0.12, 9, 0.12");
        }
        fall_power (passive_3) {
          values ("-0.11, 9, -0.11");
        }
      }
    }
    pin (B) {
      direction : input;
      internal_power () {
        when : "(!A)";
        related_pg_pin : VDD;
        rise_power (passive_3) {
          values ("-0.08, 9, -0.08");
        }
        fall_power (passive_3) {
          values ("0.09, 9, 0.10");
        }
      }
      internal_power () {
        when : "(!A)";
        related_pg_pin : VSS;
        rise_power (passive_3) {
          values ("0.10, 9, 0.10");
        }
        fall_power (passive_3) {
          values ("-0.10, 9, -0.10");
        }
      }
    }
  }
}
