/* Cases of flow/liberty/sta_tran_test.py and of flow/gate_cases.sh (damage_lib.py): two flops with
   setup/hold constraint tables. demo_dff: a 3x3 template; demo_mux: its own indices (two clock
   transitions, its clock pin's max_transition lower) and a template whose variable_1 is the clock; its
   D1 hold rise has equal entries at its (min,min) and (max,max) corners. */
library (tables_demo) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  lu_table_template (demo_constraint_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.174, 0.6408");
    index_2 ("0.0186, 0.174, 0.6408");
  }
  lu_table_template (demo_constraint_ck_first) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.174");
    index_2 ("0.0186, 0.174, 0.6408");
  }
  cell (demo_dff) {
    ff (IQ,IQN) {
      clocked_on : "CK";
      next_state : "D";
    }
    pin (CK) {
      clock : true;
      direction : "input";
      max_transition : 0.6408;
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 0.6408;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (demo_constraint_3x3) {
          values ( \
            "0.040000, 0.050000, 0.060000", \
            "0.080000, 0.090000, 0.100000", \
            "0.230000, 0.240000, 0.250000" \
          );
        }
        fall_constraint (demo_constraint_3x3) {
          values ( \
            "0.076000, 0.120000, 0.200000", \
            "0.120000, 0.160000, 0.240000", \
            "0.200000, 0.240000, 0.280000" \
          );
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (demo_constraint_3x3) {
          values ( \
            "0.039000, 0.060000, 0.120000", \
            "0.020000, 0.040000, 0.100000", \
            "-0.050000, -0.030000, 0.030000" \
          );
        }
        fall_constraint (demo_constraint_3x3) {
          values ( \
            "-0.045000, -0.030000, 0.020000", \
            "-0.060000, -0.045000, 0.000000", \
            "-0.120000, -0.100000, -0.050000" \
          );
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
  }
  cell (demo_mux) {
    ff (IQ,IQN) {
      clocked_on : "CK";
      next_state : "(S&D1) | (!S&D0)";
    }
    pin (CK) {
      clock : true;
      direction : "input";
      max_transition : 0.174;
    }
    pin (D0) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 0.6408;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (demo_constraint_3x3) {
          index_2 ("0.0186, 0.174");
          values ("0.040, 0.050", "0.080, 0.090", "0.230, 0.240");
        }
        fall_constraint (demo_constraint_ck_first) {
          values ("0.131, 0.150, 0.300", "0.171, 0.190, 0.340");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (demo_constraint_3x3) {
          index_2 ("0.0186, 0.174");
          values ("0.025, 0.030", "0.020, 0.025", "0.010, 0.015");
        }
        fall_constraint (demo_constraint_3x3) {
          index_2 ("0.0186, 0.174");
          values ("-0.084, -0.080", "-0.090, -0.085", "-0.100, -0.095");
        }
      }
    }
    pin (D1) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 0.6408;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (demo_constraint_3x3) {
          index_2 ("0.0186, 0.174");
          values ("0.020, 0.030", "0.060, 0.070", "0.200, 0.210");
        }
        fall_constraint (demo_constraint_3x3) {
          index_2 ("0.0186, 0.174");
          values ("0.140, 0.150", "0.180, 0.190", "0.320, 0.330");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (demo_constraint_3x3) {
          index_2 ("0.0186, 0.174");
          values ("0.039, 0.040", "0.030, 0.035", "0.020, 0.039");
        }
        fall_constraint (demo_constraint_3x3) {
          index_2 ("0.0186, 0.174");
          values ("-0.083, -0.080", "-0.090, -0.085", "-0.100, -0.095");
        }
      }
    }
    pin (S) {
      direction : "input";
      nextstate_type : "data";
      max_transition : 0.6408;
      timing () {
        related_pin : "CK";
        timing_type : setup_rising;
        rise_constraint (demo_constraint_3x3) {
          index_2 ("0.0186, 0.174");
          values ("0.231, 0.240", "0.280, 0.290", "0.420, 0.430");
        }
        fall_constraint (demo_constraint_3x3) {
          index_2 ("0.0186, 0.174");
          values ("0.167, 0.170", "0.210, 0.220", "0.350, 0.360");
        }
      }
      timing () {
        related_pin : "CK";
        timing_type : hold_rising;
        rise_constraint (demo_constraint_3x3) {
          index_2 ("0.0186, 0.174");
          values ("0.034, 0.040", "0.030, 0.035", "0.020, 0.025");
        }
        fall_constraint (demo_constraint_3x3) {
          index_2 ("0.0186, 0.174");
          values ("-0.026, -0.020", "-0.030, -0.025", "-0.040, -0.035");
        }
      }
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
  }
}
