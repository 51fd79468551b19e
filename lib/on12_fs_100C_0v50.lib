/* on12_fs_100C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_fs_100C_0v50) {
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 100;
  nom_voltage : 0.5;
  operating_conditions (fs_100C_0v50) {
    process : 1;
    temperature : 100;
    voltage : 0.5;
  }
  default_operating_conditions : fs_100C_0v50;
  voltage_map (VPWR, 0.5);
  voltage_map (VGND, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0;
  default_input_pin_cap : 0;
  default_output_pin_cap : 0;
  default_max_capacitance : 16;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  cell (on12_fill_1) {
    area : 1.8768;
    dont_touch : true;
    dont_use : true;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
  }
  cell (on12_fill_2) {
    area : 3.7536;
    dont_touch : true;
    dont_use : true;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
  }
  cell (on12_inv_1) {
    area : 5.6304;
    cell_leakage_power : 123.85;
    leakage_power () {
      when : "!A";
      value : 1.60146;
    }
    leakage_power () {
      when : "A";
      value : 246.099;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A) {
      direction : input;
      capacitance : 2.69054;
      rise_capacitance : 2.69054;
      fall_capacitance : 2.68963;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 16;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.31242, 3.41241, 9.03753", \
            "7.66347, 10.0502, 16.0004", \
            "10.9713, 20.0865, 37.8477" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.25758, 2.71378, 10.2604", \
            "4.23969, 4.67095, 10.2902", \
            "16.2568, 18.6153, 20.7945" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.73691, 9.81486, 30.0708", \
            "13.3865, 17.3919, 37.7876", \
            "39.0214, 45.0297, 65.2692" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.2317, 9.14342, 34.69", \
            "4.27658, 9.14619, 34.6909", \
            "10.4317, 12.2388, 34.6927" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.614915, 0.621667, 0.617626", \
            "0.595764, 0.60199, 0.608055", \
            "0.607631, 0.602577, 0.59352" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.088091, -0.0677921, -0.0462484", \
            "-0.12901, -0.115091, -0.0813079", \
            "-0.119384, -0.119083, -0.106466" \
          );
        }
      }
    }
  }
  cell (on12_mux2_1) {
    area : 20.6448;
    cell_leakage_power : 372.366;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 250.537;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 495.034;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 250.068;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 495.053;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 250.555;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 494.566;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 249.306;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 493.804;
    }
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
    pin (A0) {
      direction : input;
      /* rise_capacitance with !A1&!S, fall_capacitance with !A1&!S */
      capacitance : 6.43372;
      rise_capacitance : 6.42279;
      fall_capacitance : 6.43372;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with !A0&S, fall_capacitance with !A0&S */
      capacitance : 6.59895;
      rise_capacitance : 6.5906;
      fall_capacitance : 6.59895;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.74496;
      rise_capacitance : 5.7387;
      fall_capacitance : 5.74496;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (X) {
      direction : output;
      function : "(A0&!S)|(A1&S)";
      max_capacitance : 16;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
      timing () {
        related_pin : "A0";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1.74529, 13.9623, 55.8494");
          index_2 ("0.5, 3, 16");
          values ( \
            "20.1827, 22.0316, 28.1432", \
            "26.9921, 28.8391, 34.9479", \
            "53.4765, 55.3296, 61.4561" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.74529, 13.9623, 55.8494");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.16971, 4.21099, 10.8554", \
            "3.18477, 4.22941, 10.8612", \
            "3.27946, 4.31494, 10.8808" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.74529, 13.9623, 55.8494");
          index_2 ("0.5, 3, 16");
          values ( \
            "20.2714, 24.3689, 44.7831", \
            "26.2303, 30.3137, 50.6823", \
            "50.8596, 54.8554, 75.1333" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.74529, 13.9623, 55.8494");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.48741, 9.36823, 34.9056", \
            "4.49468, 9.37119, 34.9065", \
            "4.57066, 9.40595, 34.91" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1.74529, 13.9623, 55.8494");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.154484, 0.166269, 0.178229", \
            "0.126947, 0.139281, 0.150156", \
            "0.0998024, 0.106874, 0.119554" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.74529, 13.9623, 55.8494");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.61351, 1.63214, 1.66157", \
            "1.59842, 1.61607, 1.64094", \
            "1.5832, 1.59242, 1.61083" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8496");
          index_2 ("0.5, 3, 16");
          values ( \
            "20.665, 22.5132, 28.6267", \
            "27.23, 29.074, 35.1822", \
            "53.4967, 55.3788, 61.4993" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8496");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.17885, 4.21031, 10.8548", \
            "3.18802, 4.23014, 10.8594", \
            "3.28893, 4.30003, 10.8728" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8496");
          index_2 ("0.5, 3, 16");
          values ( \
            "19.9246, 24.023, 44.4338", \
            "26.0882, 30.1745, 50.5398", \
            "50.8305, 54.829, 75.1021" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8496");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.48744, 9.36704, 34.906", \
            "4.4914, 9.36698, 34.9068", \
            "4.57573, 9.41312, 34.9082" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1.7453, 13.9624, 55.8496");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.326633, 0.339893, 0.350763", \
            "0.302248, 0.314143, 0.325183", \
            "0.274998, 0.282003, 0.295588" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.7453, 13.9624, 55.8496");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.44238, 1.46096, 1.4903", \
            "1.42631, 1.44336, 1.46845", \
            "1.4107, 1.42039, 1.43841" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "32.304, 34.147, 40.2562", \
            "39.7338, 41.584, 47.6936", \
            "67.5487, 69.4339, 75.5467" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.18762, 4.21936, 10.8557", \
            "3.19865, 4.23333, 10.8607", \
            "3.19501, 4.24176, 10.8697" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "24.0943, 28.193, 48.6062", \
            "31.7501, 35.8497, 56.2582", \
            "59.6118, 63.7069, 84.0931" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.48259, 9.36805, 34.906", \
            "4.48226, 9.36975, 34.9064", \
            "4.49856, 9.38002, 34.9086" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.292493, 0.307994, 0.313956", \
            "0.229615, 0.24343, 0.254762", \
            "0.220608, 0.231623, 0.249231" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.25285, 1.27686, 1.30255", \
            "1.18405, 1.20363, 1.23733", \
            "1.16846, 1.18745, 1.21966" \
          );
        }
      }
    }
  }
  cell (on12_tap_1) {
    area : 1.8768;
    dont_touch : true;
    dont_use : true;
    pg_pin (VPWR) {
      pg_type : primary_power;
      voltage_name : VPWR;
    }
    pg_pin (VGND) {
      pg_type : primary_ground;
      voltage_name : VGND;
    }
  }
}
