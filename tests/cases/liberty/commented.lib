/* Made-up library whose cells, pins and timing groups each carry comments of their own */

library (commented) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  time_unit : "1ps";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.7;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 10;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 90;
  slew_upper_threshold_pct_rise : 90;
  /* one grid for every delay table */
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("10, 40");
    index_2 ("1, 4");
  }
  /* an inverter of two tracks */
  cell (inv_a) {
    area : 0.125; /* two tracks */
    /* the input of the inverter */
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "!A"; /* inverting */
      /* from A, the only input */
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ( \
            "10.5, 13.25", \
            "14.5, 17.125" \
          );
        }
      }
    }
  }
  /* a buffer */
  /* of four tracks */
  cell (buf_b) {
    area : 0.25;
    /* the input */
    pin (A) {
      direction : input;
      capacitance : 0.75;
    }
    /* the output */
    pin (Y) {
      direction : output;
      function : "A";
    }
  }
  /* a two-input nand */
  cell (nand_d) {
    area : 0.1875;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (B) {
      direction : input;
      capacitance : 0.5625;
    }
    pin (Y) {
      direction : output;
      function : "!(A * B)";
      /* from A */
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ( \
            "12.5, 15.25", \
            "16.5, 19.125" \
          );
        }
      }
      /* from B, the slower input */
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_fall (delay_2x2) {
          index_1 ("10, 40");
          index_2 ("1, 4");
          values ( \
            "13.5, 16.75", \
            "17.25, 20.5" \
          );
        }
      }
    }
  }
  /* a divider whose output clock is inverted */
  cell (div_c) { /* the divider */
    area : 0.5;
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.625;
    }
    pin (Y) {
      direction : output;
      function : "!CLK";
    }
    generated_clock (clock_out) {
      clock_pin : "Y";
      master_pin : "CLK";
      divided_by : 1;
      invert : true; /* inverted duty cycle */
    }
  }
  /* end of the cells */
} /* end of the library */
