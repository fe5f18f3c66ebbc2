/* Test input written for the flip-flop reader tests. It follows the layout of
   the kits' own Liberty: outputs first, quoted directions, sdf_edges, delay
   and constraint tables that take their index from a shared template and the
   ff group last. The numbers are made up. */
library (kit_style_dff) {
  delay_model : table_lookup;
  time_unit : "10ps";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1, ff);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("1, 50");
    index_2 ("2, 40");
  }
  lu_table_template (DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 100");
    index_2 ("1, 200");
  }
  lu_table_template (mpw_CONSTRAINT_2x1) {
    variable_1 : constrained_pin_transition;
    index_1 ("1, 50");
  }
  cell (kit_dff) {
    area : 50;
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 200;
      timing () {
        related_pin : "CLK";
        sdf_edges : start_edge;
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_2x2) {
          values ("11, 13", "17, 19");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("1, 100");
          index_2 ("1, 200");
          values ("2, 5", "7, 11");
        }
        cell_fall (DELAY_2x2) {
          values ("12, 14", "18, 21");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("1, 100");
          index_2 ("1, 200");
          values ("3, 6", "8, 12");
        }
      }
      timing () {
        related_pin : "RESET_B";
        sdf_edges : start_edge;
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (DELAY_2x2) {
          values ("9, 10", "15, 16");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("1, 100");
          index_2 ("1, 200");
          values ("2.5, 4.5", "6.5, 9.5");
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
      max_capacitance : 200;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (DELAY_2x2) {
          values ("12, 15", "18, 23");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("1, 100");
          index_2 ("1, 200");
          values ("2.2, 5.2", "7.2, 11.2");
        }
        cell_fall (DELAY_2x2) {
          values ("13, 16", "19, 24");
        }
        fall_transition (DELAY_2x2) {
          index_1 ("1, 100");
          index_2 ("1, 200");
          values ("3.2, 6.2", "8.2, 12.2");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        cell_rise (DELAY_2x2) {
          values ("10, 12", "16, 18");
        }
        rise_transition (DELAY_2x2) {
          index_1 ("1, 100");
          index_2 ("1, 200");
          values ("2.7, 4.7", "6.7, 9.7");
        }
      }
    }
    pin (CLK) {
      clock : true;
      direction : "input";
      capacitance : 2.8;
      timing () {
        related_pin : "CLK";
        timing_type : min_pulse_width;
        rise_constraint (mpw_CONSTRAINT_2x1) {
          values ("15, 19");
        }
        fall_constraint (mpw_CONSTRAINT_2x1) {
          values ("14, 18");
        }
      }
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 1.5;
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("-2, -1.5", "-4, -3.5");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("-3, -2.5", "-5, -4.25");
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("6, 5", "9, 7.5");
        }
        fall_constraint (CONSTRAINT_2x2) {
          values ("8, 7", "12, 10.5");
        }
      }
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 5.1;
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : recovery_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("4, 3", "6, 5.5");
        }
      }
      timing () {
        related_pin : "CLK";
        sdf_edges : both_edges;
        timing_type : removal_rising;
        rise_constraint (CONSTRAINT_2x2) {
          values ("-1, -0.5", "-2, -1.25");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : min_pulse_width;
        fall_constraint (mpw_CONSTRAINT_2x1) {
          values ("20, 26");
        }
      }
    }
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
  }
}
