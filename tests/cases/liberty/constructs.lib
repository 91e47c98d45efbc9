/*
 Small library exercising the Liberty constructs the shipped files use.
*/
library (constructs_lib) {
  // line comment before the units
  delay_model : table_lookup;
  time_unit : "1ps";
  capacitive_load_unit (1,ff);
  voltage_map (VDD, 0.7);
  nom_voltage : 0.7 ;
  lu_table_template (delay_template_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20");
    index_2 ("1, 2");
  }
  power_lut_template (passive_power_template_3x1) {
    variable_1 : input_transition_time;
    index_1 ("5, 10, 20");
  }
  cell (TESTx1) {
area : 0.1458
    leakage_power () {
      value : 12.5;
      when : "(A * !Y)";
      related_pg_pin : VDD;
    }
    statetable ("CLK ENA", "IQ") { \
       table : "L L : - : L , \
                H - : - : N "; }
    pin (Y) {
      direction : output; /* block comment
                             over two lines */
      function : "!A";
      timing () {
        related_pin : "A";
        cell_rise (delay_template_3x2) {
          index_1 ("5, 10, 20");
          index_2 ("1, 2");
          values ( \
            "1, 2", \
            "3, 4", \
            "5, 6" \
          );
        }
        cell_fall (delay_template_3x2) {
          values ("7, 8", "9, 10", "11, 12");
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
      rise_capacitance_range (0.25, 0.5);
      internal_power () {
        rise_power (passive_power_template_3x1) {
          values ( \
            "0.1, 0.2, 0.3" \
          );
        }
      }
    }
  }
}
