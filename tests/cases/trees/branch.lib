/* Made-up library for the tree_pin tests */
library (tree_cases) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_voltage : 0.7;
  nom_temperature : 25;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  lu_table_template (recap_receiver_slew) {
    variable_1 : input_net_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  cell (BRANCHCELL) {
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (A) {
      direction : input;
      capacitance : 1;
      rise_capacitance : 1;
      rise_capacitance_range (1, 1);
      fall_capacitance : 1;
      fall_capacitance_range (1, 1);
      receiver_capacitance () {
        receiver_capacitance1_rise (recap_receiver_slew) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1, 1, 1, 1, 1, 1, 1");
        }
        receiver_capacitance2_rise (recap_receiver_slew) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1, 1, 1, 1, 1, 1, 1");
        }
        receiver_capacitance1_fall (recap_receiver_slew) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1, 1, 1, 1, 1, 1, 1");
        }
        receiver_capacitance2_fall (recap_receiver_slew) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ("1, 1, 1, 1, 1, 1, 1");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "0";
    }
  }
}
