/* Made-up library for the toolkit tests; every table's corners differ */
library (toolkit) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  default_max_transition : 320;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (typical) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : typical;
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 4, 16");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 40");
    index_2 ("10, 40");
  }
  lu_table_template (receiver_3) {
    variable_1 : input_net_transition;
    index_1 ("10, 40, 160");
  }
  power_lut_template (power_2x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 4, 16");
  }
  cell (buf_a) {
    area : 0.125;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    leakage_power () {
      value : 12.5;
      related_pg_pin : VDD;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 160;
      capacitance : 0.8125;
      rise_capacitance : 0.8;
      rise_capacitance_range (0.6875, 0.8);
      fall_capacitance : 0.8125;
      fall_capacitance_range (0.7, 0.8125);
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_3) {
          index_1 ("10, 40, 160");
          values ("0.71, 0.74, 0.79");
        }
        receiver_capacitance1_fall (receiver_3) {
          index_1 ("10, 40, 160");
          values ("0.72, 0.75, 0.83");
        }
        receiver_capacitance2_rise (receiver_3) {
          index_1 ("10, 40, 160");
          values ("0.78, 0.8, 0.81");
        }
        receiver_capacitance2_fall (receiver_3) {
          index_1 ("10, 40, 160");
          values ("0.79, 0.82, 0.86");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "A";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 16;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 4, 16");
          values ("11.5, 14.25, 25.5", "15.75, 18.5, 30.125");
        }
        cell_fall (delay_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 4, 16");
          values ("10.5, 13.25, 23.75", "14.5, 17.125, 28.25");
        }
        rise_transition (delay_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 4, 16");
          values ("6.5, 12.25, 35.5", "9.75, 15.5, 38.125");
        }
        fall_transition (delay_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 4, 16");
          values ("5.5, 10.25, 30.75", "8.5, 13.125, 33.25");
        }
      }
      internal_power () {
        related_pin : "A";
        related_pg_pin : VDD;
        rise_power (power_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 4, 16");
          values ("0.25, 0.375, 0.875", "0.3125, 0.4375, 0.9375");
        }
        fall_power (power_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 4, 16");
          values ("0.1875, 0.3, 0.8", "0.25, 0.36, 0.86");
        }
      }
    }
  }
  include_file (included_latch.lib);
}
