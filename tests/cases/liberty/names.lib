/* Made-up cells whose functions name pins. The first five name what their cell does not declare */
library (names) {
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
  type (bus4) {
    base_type : array;
    data_type : bit;
    bit_width : 4;
    bit_from : 0;
    bit_to : 3;
  }
  cell (and_b) {
    area : 0.125;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "A * B";
    }
  }
  cell (tristate_c) {
    area : 0.125;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      three_state : "EN";
    }
  }
  cell (bundle_d) {
    area : 0.125;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    bundle (Y) {
      direction : output;
    }
  }
  cell (bus_e) {
    area : 0.125;
    bus (D) {
      bus_type : bus4;
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "D[4]";
    }
  }
  cell (node_f) {
    area : 0.125;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "A * IQ";
    }
  }
  cell (bus_g) {
    area : 0.125;
    bus (D) {
      bus_type : bus4;
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "D[3] * !D[0]";
    }
  }
  cell (bundle_h) {
    area : 0.125;
    bundle (D) {
      members (D0, D1);
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "D0 + D1";
    }
  }
  cell (flop_i) {
    area : 0.25;
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.5;
    }
    pin (D) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
    }
  }
  cell (table_j) {
    area : 0.125;
    statetable ("A", "N") {
      table : "H : - : H, L : - : L";
    }
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "N";
    }
  }
  cell (tristate_k) {
    area : 0.125;
    pin (A) {
      direction : input;
      capacitance : 0.5;
    }
    pin (EN) {
      direction : input;
      capacitance : 0.5;
    }
    pin (Y) {
      direction : output;
      function : "A";
      three_state : "!EN";
    }
  }
}
