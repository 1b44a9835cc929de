/* Made-up library for the characteriser tests */
library (made_up_cells) {
  comment : "made up";
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 80");
    index_2 ("1, 2");
  }
  cell (CAP1F) {
    area : 0.5;
    cell_leakage_power : 1.5;
    pin (A) {
      direction : input;
      capacitance : 0.9;
      rise_capacitance : 0.9;
      rise_capacitance_range (0.8, 0.9);
      fall_capacitance : 0.85;
      fall_capacitance_range (0.8, 0.85);
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "0";
      max_capacitance : 46.08;
    }
  }
  cell (ASYMMETRIC) {
    area : 0.5;
    pin (A) {
      direction : input;
      capacitance : 1.6;
      rise_capacitance : 1.0;
      rise_capacitance_range (1.0, 1.0);
      fall_capacitance : 1.6;
      fall_capacitance_range (1.6, 1.6);
      max_transition : 320;
    }
    pin (Y) {
      direction : output;
      function : "0";
      max_capacitance : 46.08;
    }
  }
}
