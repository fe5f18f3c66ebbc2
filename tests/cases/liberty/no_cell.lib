/* Test input written for the kit header reader tests: a library with no cell group. */
library (header_no_cell) {
  /* units, quoted and unquoted */
  delay_model : table_lookup;
  time_unit : 10ps;
  voltage_unit : "1mV";
  current_unit : "1uA";
  pulling_resistance_unit : 1ohm;
  capacitive_load_unit (1, FF);
  leakage_power_unit : "1nW";

  /* nested attributes must not count */
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 1.8;
    time_unit : "1ns";
    slew_derate_from_library : 3;
  }

  lu_table_template (delay_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }

  input_threshold_pct_rise : 51;
  input_threshold_pct_fall : 49.0;
  output_threshold_pct_rise : 52;
  output_threshold_pct_fall : \
      48;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 0.5;

  /* a repeat with an equal value */
  slew_derate_from_library : 0.50;

}
