/* Made-up library for the reader tests */
library (cases) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  voltage_map (VDD, 0.75);
  voltage_map (VSS, 0);
  nom_voltage : 0.75;
  lu_table_template (receiver_template_3) {
    variable_1 : input_net_transition;
    index_1 ("4, 16, 64");
  }
  cell (buf_a) {
    area : 0.125;
    pin (A) {
      direction : input;
      capacitance : 0.8125;
      rise_capacitance : 0.8;
      rise_capacitance_range (0.6875, 0.8);
      fall_capacitance : "0.8125";
      fall_capacitance_range (0.7, 0.8125);
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_template_3) {
          index_1 ("4, 16, 64");
          values ("0.71, 0.74, 0.79");
        }
        receiver_capacitance1_fall (receiver_template_3) {
          index_1 ("4, 16, 64");
          values ("0.72, 0.75, 0.83");
        }
        receiver_capacitance2_rise (receiver_template_3) {
          index_1 ("4, 16, 64");
          values ("0.78, 0.8, 0.81");
        }
        receiver_capacitance2_fall (receiver_template_3) {
          index_1 ("4, 16, 64");
          values ("0.79, 0.82, 0.86");
        }
      }
    }
    pin (Y) {
      direction : output;
      function : "A";
      max_capacitance : 24;
    }
  }
}
