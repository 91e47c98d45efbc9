/* Stand-in for a shipped file: kit conditions carry output literals in their own order */
library (kit_power_kit) {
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
      value : 0;
      when : "(A * !Y)";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 1000;
      when : "(!A * Y)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "(!A * Y)";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 1000;
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      related_pg_pin : VSS;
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
  cell (AO21_T) {
    leakage_power () {
      value : 1000;
      when : "(B * A2 * !A1 * Y)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "(B * A2 * !A1 * Y)";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 400;
      when : "(!B * A1 * Y * A2)";
      related_pg_pin : VDD;
    }
    leakage_power () {
      value : 0;
      when : "(!B * A1 * Y * A2)";
      related_pg_pin : VSS;
    }
    leakage_power () {
      value : 700;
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
        when : "(A2 * !A1)";
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
      }
      internal_power () {
        related_pin : "A1";
        related_pg_pin : VDD;
        rise_power (power_2x2) {
          values ("2, 4", "6, 8");
        }
        fall_power (power_2x2) {
          values ("1, 1", "1, 1");
        }
      }
      internal_power () {
        related_pin : "B";
        when : "(A2 * !A1)";
        related_pg_pin : VDD;
        rise_power (power_2x2) {
          values ("1, 1", "1, 1");
        }
        fall_power (power_2x2) {
          values ("2, 2", "2, 2");
        }
      }
    }
    pin (A1) {
      direction : input;
      internal_power () {
        when : "(B * Y)";
        related_pg_pin : VSS;
        rise_power (passive_2) {
          values ("0.05, 0.06");
        }
        fall_power (passive_2) {
          values ("-0.04, -0.04");
        }
      }
      internal_power () {
        when : "(!B * !A2 * !Y)";
        related_pg_pin : VSS;
        rise_power (passive_2) {
          values ("0.02, 0.02");
        }
        fall_power (passive_2) {
          values ("0.01, 0.01");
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
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        related_pg_pin : VDD;
        rise_power (power_2x2) {
          values ("1, 1", "1, 1");
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        related_pg_pin : VDD;
        rise_power (power_2x2) {
          values ("1, 1", "1, 1");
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
  cell (BUF_T) {
    leakage_power () {
      value : 500;
      when : "(A * Y)";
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
        rise_power (power_2x2) {
          values ("1, 0", "1, 1");
        }
      }
    }
    pin (A) {
      direction : input;
    }
  }
}
