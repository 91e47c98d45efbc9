/* Stand-in for a shipped file that books NAND_T on VDD alone, INV_T per rail and MIX_T both ways */
library (kit_power_kit_vdd) {
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  power_lut_template (power_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 20");
    index_2 ("1, 2");
  }
  power_lut_template (passive_2) {
    variable_1 : input_transition_time;
    index_1 ("10, 20");
  }
  cell (INV_T) {
    leakage_power () {
      value : 1000;
      when : "(A * !Y)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 800;
      when : "(!A * Y)";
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
        rise_power (power_2x2) {
          values ("1, 1", "1, 1");
        }
        fall_power (power_2x2) {
          values ("1, 1", "1, 1");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VSS;
        rise_power (power_2x2) {
          values ("1, 1", "1, 1");
        }
        fall_power (power_2x2) {
          values ("-0.5, -0.5", "-0.5, -0.5");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
  cell (NAND_T) {
    leakage_power () {
      value : 400;
      when : "(A * B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 600;
      when : "(!A * !B)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 500;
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
        rise_power (power_2x2) {
          values ("0.60, 0.62", "0.64, 0.66");
        }
        fall_power (power_2x2) {
          values ("0.08, 0.09", "0.10, 0.12");
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_2x2) {
          values ("0.30, 0.32", "0.34, 0.36");
        }
        fall_power (power_2x2) {
          values ("0.15, 0.16", "0.17, 0.18");
        }
      }
    }
    pin (A) {
      direction : input;
      internal_power () {
        when : "!B";
        related_pg_pin : VDD;
        rise_power (passive_2) {
          values ("-0.14, -0.15");
        }
        fall_power (passive_2) {
          values ("0.15, 0.17");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_2) {
          values ("-0.5, -0.5");
        }
        fall_power (passive_2) {
          values ("0.9, 0.9");
        }
      }
    }
    pin (B) {
      direction : input;
      internal_power () {
        when : "!A";
        related_pg_pin : VDD;
        rise_power (passive_2) {
          values ("-0.23, -0.24");
        }
        fall_power (passive_2) {
          values ("0.24, 0.26");
        }
      }
      internal_power () {
        related_pg_pin : VDD;
        rise_power (passive_2) {
          values ("-0.6, -0.6");
        }
        fall_power (passive_2) {
          values ("0.8, 0.8");
        }
      }
    }
  }
  cell (MIX_T) {
    leakage_power () {
      value : 400;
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
        rise_power (power_2x2) {
          values ("0.60, 0.62", "0.64, 0.66");
        }
        fall_power (power_2x2) {
          values ("0.08, 0.09", "0.10, 0.12");
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VDD;
        rise_power (power_2x2) {
          values ("0.30, 0.32", "0.34, 0.36");
        }
        fall_power (power_2x2) {
          values ("-0.02, -0.02", "-0.02, -0.03");
        }
      }
      internal_power () {
        related_pin : "B";
        related_pg_pin : VSS;
        rise_power (power_2x2) {
          values ("-0.05, -0.05", "-0.06, -0.06");
        }
        fall_power (power_2x2) {
          values ("0.32, 0.34", "0.37, 0.40");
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
