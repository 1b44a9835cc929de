  cell (latch_a) {
    area : 0.25;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    latch (IQ, IQN) {
      enable : "G";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.5;
      rise_capacitance : 0.5;
      fall_capacitance : 0.4875;
      timing () {
        related_pin : "G";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("8.5, 9.25", "12.75, 13.5");
        }
        fall_constraint (constraint_2x2) {
          index_1 ("10, 40");
          index_2 ("10, 40");
          values ("9.5, 10.25", "13.75, 14.625");
        }
      }
    }
    pin (G) {
      direction : input;
      clock : true;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.625;
      rise_capacitance : 0.625;
      fall_capacitance : 0.6;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 16;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "G";
        sdf_cond : "G == 1'b1";
        cell_rise (delay_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 4, 16");
          values ("21.5, 24.25, 35.5", "25.75, 28.5, 40.125");
        }
        cell_fall (delay_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 4, 16");
          values ("20.5, 23.25, 33.75", "24.5, 27.125, 38.25");
        }
        rise_transition (delay_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 4, 16");
          values ("7.5, 13.25, 36.5", "10.75, 16.5, 39.125");
        }
        fall_transition (delay_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 4, 16");
          values ("6.5, 11.25, 31.75", "9.5, 14.125, 34.25");
        }
      }
      timing () {
        related_pin : "G";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 4, 16");
          values ("31.5, 34.25, 45.5", "35.75, 38.5, 50.125");
        }
        cell_fall (delay_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 4, 16");
          values ("30.5, 33.25, 43.75", "34.5, 37.125, 48.25");
        }
        rise_transition (delay_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 4, 16");
          values ("8.5, 14.25, 37.5", "11.75, 17.5, 40.125");
        }
        fall_transition (delay_2x3) {
          index_1 ("10, 40");
          index_2 ("1, 4, 16");
          values ("7.5, 12.25, 32.75", "10.5, 15.125, 35.25");
        }
      }
    }
  }
