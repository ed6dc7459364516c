library (kit_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (vdd, 1.2);
  voltage_map (iovdd, 3.3);
  input_threshold_pct_fall : 40;
  input_threshold_pct_rise : 60;
  output_threshold_pct_fall : 45;
  output_threshold_pct_rise : 55;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 70;
  slew_upper_threshold_pct_rise : 80;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("7, 8, 9");
  }
  cell (small_pad) {
    pin (pad) {
      direction : "output";
      function : "c2p";
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x3) {
          index_1 ("10, 20");
          index_2 ("100, 200, 300");
          values ( \
            "9001, 9002, 9003", \
            "9004, 9005, 9006" \
          );
        }
      }
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("10, 20");
          index_2 ("100, 200, 300");
          values ( \
            "101.5, 102.25, 103.125", \
            "104, 105, 106" \
          );
        }
        rise_transition (delay_2x3) {
          index_1 ("10, 20");
          index_2 ("100, 200, 300");
          values ( \
            "201, 202, 203", \
            "204, 205, 206" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("10, 20");
          index_2 ("100, 200, 300");
          values ( \
            "301, 302, 303", \
            "304, 305, 306.0625" \
          );
        }
      }
    }
    pin (c2p) {
      direction : "input";
    }
  }
}
