/* a case of the divider's independent bench (tests/cases/divider_indep/make_cases.py): made-up tables */
library (divider_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (div_delay_3x4) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 0.6");
    index_2 ("0.001, 0.006, 0.024, 0.064");
  }
  lu_table_template (div_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.02, 0.2, 0.6");
    index_2 ("0.02, 0.2, 0.6");
  }
  cell (evf_tspcdiv45_1) {
    area : 40.0;
    pin (CK) {
      clock : true;
      direction : "input";
      capacitance : 0.002;
    }
    pin (MC) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.002;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (div_constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
            "-0.090000, -0.085000, -0.080000", \
            "-0.080000, -0.075000, -0.070000", \
            "-0.070000, -0.065000, -0.060000" \
          );
        }
        fall_constraint (div_constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
            "-0.005000, 0.000000, 0.005000", \
            "0.005000, 0.010000, 0.015000", \
            "0.015000, 0.020000, 0.025000" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (div_constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
            "0.100000, 0.105000, 0.110000", \
            "0.110000, 0.115000, 0.120000", \
            "0.120000, 0.125000, 0.130000" \
          );
        }
        fall_constraint (div_constraint_3x3) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.02, 0.2, 0.6");
          values ( \
            "0.015000, 0.020000, 0.025000", \
            "0.025000, 0.030000, 0.035000", \
            "0.035000, 0.040000, 0.045000" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      timing () {
        related_pin : "CK";
        timing_type : rising_edge;
        cell_rise (div_delay_3x4) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.001, 0.006, 0.024, 0.064");
          values ( \
            "0.100000, 0.110000, 0.140000, 0.200000", \
            "0.125000, 0.135000, 0.165000, 0.225000", \
            "0.160000, 0.170000, 0.200000, 0.260000" \
          );
        }
        rise_transition (div_delay_3x4) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.001, 0.006, 0.024, 0.064");
          values ( \
            "0.030000, 0.050000, 0.110000, 0.270000", \
            "0.032000, 0.052000, 0.112000, 0.272000", \
            "0.050000, 0.066000, 0.120000, 0.280000" \
          );
        }
        cell_fall (div_delay_3x4) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.001, 0.006, 0.024, 0.064");
          values ( \
            "0.130000, 0.140000, 0.165000, 0.220000", \
            "0.155000, 0.165000, 0.190000, 0.245000", \
            "0.190000, 0.200000, 0.225000, 0.280000" \
          );
        }
        fall_transition (div_delay_3x4) {
          index_1 ("0.02, 0.2, 0.6");
          index_2 ("0.001, 0.006, 0.024, 0.064");
          values ( \
            "0.030000, 0.050000, 0.110000, 0.270000", \
            "0.032000, 0.052000, 0.112000, 0.272000", \
            "0.050000, 0.066000, 0.120000, 0.280000" \
          );
        }
      }
    }
  }
}
