/* Made-up stand-in for a shipped library, in pF */
library (verify_shipped) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  nom_voltage : 0.7;
  cell (CAPCELL) {
    pin (A) {
      direction : input;
      capacitance : 0.00125;
      rise_capacitance : 0.00125;
      rise_capacitance_range (0.0008, 0.00125);
      fall_capacitance : 0.001;
      fall_capacitance_range (0.001, 0.001);
    }
    pin (Y) {
      direction : output;
      function : "0";
    }
  }
  cell (SPLITCELL) {
    pin (A) {
      direction : input;
      capacitance : 0.0016;
      rise_capacitance : 0.0005;
      rise_capacitance_range (0.0005, 0.001);
      fall_capacitance : 0.002;
      fall_capacitance_range (0.0016, 0.0016);
    }
    pin (Y) {
      direction : output;
      function : "1";
    }
  }
}
