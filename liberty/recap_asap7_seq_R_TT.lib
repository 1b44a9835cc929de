/*
BSD 3-Clause License

Copyright 2020 Lawrence T. Clark, Vinay Vashishtha, or Arizona State
University

Redistribution and use in source and binary forms, with or without
modification, are permitted provided that the following conditions are met:

1. Redistributions of source code must retain the above copyright notice,
this list of conditions and the following disclaimer.

2. Redistributions in binary form must reproduce the above copyright
notice, this list of conditions and the following disclaimer in the
documentation and/or other materials provided with the distribution.

3. Neither the name of the copyright holder nor the names of its
contributors may be used to endorse or promote products derived from this
software without specific prior written permission.

THIS SOFTWARE IS PROVIDED BY THE COPYRIGHT HOLDERS AND CONTRIBUTORS "AS IS"
AND ANY EXPRESS OR IMPLIED WARRANTIES, INCLUDING, BUT NOT LIMITED TO, THE
IMPLIED WARRANTIES OF MERCHANTABILITY AND FITNESS FOR A PARTICULAR PURPOSE
ARE DISCLAIMED. IN NO EVENT SHALL THE COPYRIGHT HOLDER OR CONTRIBUTORS BE
LIABLE FOR ANY DIRECT, INDIRECT, INCIDENTAL, SPECIAL, EXEMPLARY, OR
CONSEQUENTIAL DAMAGES (INCLUDING, BUT NOT LIMITED TO, PROCUREMENT OF
SUBSTITUTE GOODS OR SERVICES; LOSS OF USE, DATA, OR PROFITS; OR BUSINESS
INTERRUPTION) HOWEVER CAUSED AND ON ANY THEORY OF LIABILITY, WHETHER IN
CONTRACT, STRICT LIABILITY, OR TORT (INCLUDING NEGLIGENCE OR OTHERWISE)
ARISING IN ANY WAY OUT OF THE USE OF THIS SOFTWARE, EVEN IF ADVISED OF THE
POSSIBILITY OF SUCH DAMAGE.
*/

library (recap_asap7_seq_R_TT) {
  delay_model : table_lookup;
  capacitive_load_unit (1, ff);
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (VDD, 0.7);
  voltage_map (VSS, 0);
  voltage_map (GND, 0);
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_max_transition : 320;
  default_output_pin_cap : 0;
  in_place_swap_mode : match_footprint;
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
  operating_conditions (PVT_0P7V_25C) {
    process : 1;
    temperature : 25;
    voltage : 0.7;
  }
  default_operating_conditions : PVT_0P7V_25C;
  lu_table_template (constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (delay_template_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
    index_2 ("0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08");
  }
  lu_table_template (mpw_constraint_template_7x7) {
    variable_1 : constrained_pin_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  lu_table_template (recap_receiver_slew) {
    variable_1 : input_net_transition;
    index_1 ("5, 10, 20, 40, 80, 160, 320");
  }
  input_voltage (default_VDD_VSS_input) {
    vil : 0;
    vih : 0.7;
    vimin : 0;
    vimax : 0.7;
  }
  output_voltage (default_VDD_VSS_output) {
    vol : 0;
    voh : 0.7;
    vomin : 0;
    vomax : 0.7;
  }
  cell (ICGx2_ASAP7_75t_R) {
    area : 0.27702;
    clock_gating_integrated_cell : latch_posedge_precontrol;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    statetable ("CLK ENA SE", "IQ") {
      table : "L L L : - : L , \
                L L H : - : H ,\
                L H L : - : H ,\
                L H H : - : H ,\
                H - - : - : N ";
    }
    pin (IQ) {
      direction : internal;
      internal_node : "IQ";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      power_down_function : "(!VDD) + (VSS)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      state_function : "CLK & IQ";
      max_capacitance : 92.16;
      output_voltage : default_VDD_VSS_output;
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      capacitance : 2.1097;
      rise_capacitance : 2.0981;
      rise_capacitance_range (1.3569, 2.0981);
      fall_capacitance : 2.1097;
      fall_capacitance_range (1.3431, 2.1097);
      input_voltage : default_VDD_VSS_input;
      receiver_capacitance () {
        receiver_capacitance1_rise (recap_receiver_slew) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 160, 320");
          values ( \
            "1.2916, 1.3607, 1.4127, 1.4337, 1.445, 1.4575, 1.4645, 1.4809, 1.493" \
          );
        }
        receiver_capacitance2_rise (recap_receiver_slew) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 160, 320");
          values ( \
            "1.4265, 1.5848, 1.7736, 1.7802, 1.7706, 1.7611, 1.7564, 1.7494, 1.7397" \
          );
        }
        receiver_capacitance1_fall (recap_receiver_slew) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 160, 320");
          values ( \
            "1.1985, 1.2601, 1.3063, 1.3271, 1.3409, 1.3488, 1.3677, 1.392, 1.4074" \
          );
        }
        receiver_capacitance2_fall (recap_receiver_slew) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 160, 320");
          values ( \
            "1.4878, 1.6354, 1.8341, 1.8913, 1.8933, 1.8819, 1.8746, 1.8594, 1.8449" \
          );
        }
      }
    }
    pin (ENA) {
      clock_gate_enable_pin : true;
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      capacitance : 0.42152;
      rise_capacitance : 0.42152;
      rise_capacitance_range (0.25022, 0.42152);
      fall_capacitance : 0.42045;
      fall_capacitance_range (0.25119, 0.42045);
      input_voltage : default_VDD_VSS_input;
      receiver_capacitance () {
        receiver_capacitance1_rise (recap_receiver_slew) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 160, 320");
          values ( \
            "0.27993, 0.2883, 0.29727, 0.30285, 0.30678, 0.31208, 0.31566, 0.32493, 0.33388" \
          );
        }
        receiver_capacitance2_rise (recap_receiver_slew) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 160, 320");
          values ( \
            "0.33721, 0.38169, 0.46447, 0.51417, 0.5279, 0.52775, 0.52472, 0.51685, 0.50915" \
          );
        }
        receiver_capacitance1_fall (recap_receiver_slew) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 160, 320");
          values ( \
            "0.29007, 0.29779, 0.30156, 0.30458, 0.30918, 0.30932, 0.31359, 0.31828, 0.32163" \
          );
        }
        receiver_capacitance2_fall (recap_receiver_slew) {
          index_1 ("5, 10, 20, 30, 40, 60, 80, 160, 320");
          values ( \
            "0.26658, 0.28598, 0.32824, 0.37225, 0.41489, 0.48156, 0.50981, 0.52137, 0.51927" \
          );
        }
      }
    }
    pin (SE) {
      clock_gate_test_pin : true;
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      capacitance : 0.41268;
      rise_capacitance : 0.41233;
      rise_capacitance_range (0.32249, 0.41233);
      fall_capacitance : 0.41268;
      fall_capacitance_range (0.32118, 0.41268);
      input_voltage : default_VDD_VSS_input;
      receiver_capacitance () {
        receiver_capacitance1_rise (recap_receiver_slew) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.31565, 0.31926, 0.3231, 0.32749, 0.33231, 0.33837, 0.34447" \
          );
        }
        receiver_capacitance2_rise (recap_receiver_slew) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.33666, 0.36741, 0.42457, 0.48176, 0.48636, 0.48336, 0.48019" \
          );
        }
        receiver_capacitance1_fall (recap_receiver_slew) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.31049, 0.31493, 0.32024, 0.32883, 0.33826, 0.34394, 0.34969" \
          );
        }
        receiver_capacitance2_fall (recap_receiver_slew) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.35387, 0.36917, 0.3955, 0.44614, 0.47968, 0.47886, 0.47566" \
          );
        }
      }
    }
  }
  cell (DFFHQNx2_ASAP7_75t_R) {
    area : 0.30618;
    pg_pin (VDD) {
      pg_type : primary_power;
      voltage_name : "VDD";
    }
    pg_pin (VSS) {
      pg_type : primary_ground;
      voltage_name : "VSS";
    }
    pin (QN) {
      direction : output;
      function : "IQN";
      power_down_function : "(!VDD) + (VSS)";
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_capacitance : 92.16;
      output_voltage : default_VDD_VSS_output;
    }
    pin (CLK) {
      clock : true;
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      capacitance : 0.47054;
      rise_capacitance : 0.47054;
      rise_capacitance_range (0.33724, 0.47054);
      fall_capacitance : 0.46907;
      fall_capacitance_range (0.33415, 0.46907);
      input_voltage : default_VDD_VSS_input;
      receiver_capacitance () {
        receiver_capacitance1_rise (recap_receiver_slew) {
          index_1 ("5, 10, 20, 30, 40, 80, 160, 320");
          values ( \
            "0.32089, 0.32633, 0.33231, 0.33601, 0.33865, 0.34495, 0.35239, 0.35986" \
          );
        }
        receiver_capacitance2_rise (recap_receiver_slew) {
          index_1 ("5, 10, 20, 30, 40, 80, 160, 320");
          values ( \
            "0.35519, 0.39392, 0.4675, 0.5279, 0.56159, 0.58446, 0.58538, 0.57767" \
          );
        }
        receiver_capacitance1_fall (recap_receiver_slew) {
          index_1 ("5, 10, 20, 30, 40, 80, 160, 320");
          values ( \
            "0.32299, 0.32936, 0.33543, 0.3388, 0.3411, 0.34629, 0.35224, 0.3578" \
          );
        }
        receiver_capacitance2_fall (recap_receiver_slew) {
          index_1 ("5, 10, 20, 30, 40, 80, 160, 320");
          values ( \
            "0.34701, 0.38058, 0.44257, 0.49428, 0.52934, 0.57061, 0.58532, 0.58027" \
          );
        }
      }
    }
    pin (D) {
      direction : input;
      input_signal_level : VDD;
      related_ground_pin : VSS;
      related_power_pin : VDD;
      max_transition : 320;
      capacitance : 0.54552;
      rise_capacitance : 0.54552;
      rise_capacitance_range (0.42211, 0.54552);
      fall_capacitance : 0.5404;
      fall_capacitance_range (0.42308, 0.5404);
      input_voltage : default_VDD_VSS_input;
      receiver_capacitance () {
        receiver_capacitance1_rise (recap_receiver_slew) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.41529, 0.42454, 0.4328, 0.44267, 0.45796, 0.48248, 0.49683" \
          );
        }
        receiver_capacitance2_rise (recap_receiver_slew) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.52635, 0.56133, 0.59863, 0.62547, 0.62366, 0.60426, 0.59421" \
          );
        }
        receiver_capacitance1_fall (recap_receiver_slew) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.41238, 0.42056, 0.43062, 0.44888, 0.46926, 0.4791, 0.48468" \
          );
        }
        receiver_capacitance2_fall (recap_receiver_slew) {
          index_1 ("5, 10, 20, 40, 80, 160, 320");
          values ( \
            "0.51128, 0.53277, 0.56567, 0.60549, 0.60215, 0.59751, 0.59612" \
          );
        }
      }
    }
    ff (IQN, IQNN) {
      clocked_on : "CLK";
      next_state : "!D";
      power_down_function : "(!VDD) + (VSS)";
    }
  }
}
