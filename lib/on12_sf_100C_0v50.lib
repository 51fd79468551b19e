/* on12_sf_100C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_sf_100C_0v50) {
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
  operating_conditions (sf_100C_0v50) {
    process : 1;
    temperature : 100;
    voltage : 0.5;
  }
  default_operating_conditions : sf_100C_0v50;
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
  cell (on12_gdimux2_1) {
    area : 26.2752;
    cell_leakage_power : 57.9364;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 29.9639;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 44.1271;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 61.6445;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 51.7925;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 93.5655;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 43.4303;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 93.4715;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 45.4955;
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
      capacitance : 9.83944;
      rise_capacitance : 9.83944;
      fall_capacitance : 5.92501;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 10.9005;
      rise_capacitance : 8.06544;
      fall_capacitance : 10.9005;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 9.42632;
      rise_capacitance : 9.42632;
      fall_capacitance : 9.2455;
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
          index_1 ("4.39812, 35.1849, 140.74");
          index_2 ("0.5, 3, 16");
          values ( \
            "78.0784, 87.83, 136.124", \
            "97.8398, 107.589, 155.877", \
            "165.257, 174.989, 223.269" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.39812, 35.1849, 140.74");
          index_2 ("0.5, 3, 16");
          values ( \
            "12.5751, 24.0831, 87.9544", \
            "12.5885, 24.0929, 87.9549", \
            "12.6519, 24.1378, 87.9679" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.39812, 35.1849, 140.74");
          index_2 ("0.5, 3, 16");
          values ( \
            "530.827, 558.976, 621.352", \
            "519.442, 547.614, 609.961", \
            "493.538, 521.676, 584.038" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.39812, 35.1849, 140.74");
          index_2 ("0.5, 3, 16");
          values ( \
            "60.8393, 70.9464, 84.7842", \
            "60.8498, 70.9507, 84.7862", \
            "60.8662, 70.9921, 84.7705" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("4.39812, 35.1849, 140.74");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0474254, -0.0363138, -0.0119", \
            "-0.0461842, -0.0356573, -0.0124146", \
            "-0.0605468, -0.050987, -0.0286669" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.39812, 35.1849, 140.74");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.89027, 2.85386, 2.79028", \
            "2.94458, 2.90843, 2.84469", \
            "3.10839, 3.07208, 3.00818" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("8.4997, 67.9976, 271.99");
          index_2 ("0.5, 3, 16");
          values ( \
            "168.046, 181.97, 232.849", \
            "160.167, 174.09, 224.908", \
            "151.174, 165.59, 216.631" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("8.4997, 67.9976, 271.99");
          index_2 ("0.5, 3, 16");
          values ( \
            "24.8571, 33.6606, 91.3217", \
            "24.9733, 33.702, 91.3285", \
            "26.3666, 34.8739, 91.5239" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("8.4997, 67.9976, 271.99");
          index_2 ("0.5, 3, 16");
          values ( \
            "406.816, 457.226, 575.335", \
            "408.492, 452.56, 570.256", \
            "521.617, 565.508, 682.756" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("8.4997, 67.9976, 271.99");
          index_2 ("0.5, 3, 16");
          values ( \
            "93.5457, 120, 170.062", \
            "92.4381, 118.427, 168.632", \
            "92.1648, 117.979, 168.213" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("8.4997, 67.9976, 271.99");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.606337, 0.601077, 0.603345", \
            "0.58492, 0.582945, 0.58619", \
            "0.555596, 0.551665, 0.551241" \
          );
        }
        fall_power (energy_template) {
          index_1 ("8.4997, 67.9976, 271.99");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.26531, 2.21948, 2.10599", \
            "2.23533, 2.17898, 2.06933", \
            "2.2468, 2.19126, 2.08229" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "176.29, 190.182, 241.019", \
            "207.519, 221.457, 272.285", \
            "321.933, 335.991, 386.797" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "24.84, 33.6221, 91.3172", \
            "24.9386, 33.7584, 91.3291", \
            "25.3686, 34.0335, 91.3043" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "518.174, 545.863, 608.221", \
            "548.869, 577.039, 639.375", \
            "659.893, 688.057, 750.404" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "60.8389, 70.9793, 84.7613", \
            "60.8423, 70.9622, 84.7821", \
            "60.8233, 70.9403, 84.7813" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.141593, 0.139102, 0.141514", \
            "0.0744115, 0.0721458, 0.0741708", \
            "0.0474185, 0.0455683, 0.0444922" \
          );
        }
        fall_power (energy_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.31997, 3.28459, 3.22351", \
            "3.39079, 3.35561, 3.29449", \
            "3.62357, 3.58845, 3.52713" \
          );
        }
      }
    }
  }
  cell (on12_inv_1) {
    area : 5.6304;
    cell_leakage_power : 14.4199;
    leakage_power () {
      when : "!A";
      value : 21.5127;
    }
    leakage_power () {
      when : "A";
      value : 7.3271;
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
      capacitance : 2.63791;
      rise_capacitance : 2.63738;
      fall_capacitance : 2.63791;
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
          index_1 ("4.37761, 35.0209, 140.084");
          index_2 ("0.5, 3, 16");
          values ( \
            "12.7172, 22.2597, 70.5285", \
            "30.4355, 39.6834, 87.7098", \
            "77.4278, 97.6819, 149.397" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.37761, 35.0209, 140.084");
          index_2 ("0.5, 3, 16");
          values ( \
            "10.8329, 23.2014, 87.5529", \
            "12.5042, 23.239, 87.5529", \
            "36.807, 43.7225, 88.7554" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.37761, 35.0209, 140.084");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.27673, 3.83878, 6.34823", \
            "12.7896, 16.7031, 24.4105", \
            "21.419, 35.289, 63.3709" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.37761, 35.0209, 140.084");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.870956, 1.28071, 4.36871", \
            "6.71984, 7.48697, 8.90096", \
            "24.8342, 28.2135, 32.3905" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("4.37761, 35.0209, 140.084");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.528172, 0.54185, 0.564226", \
            "0.515338, 0.520097, 0.533808", \
            "0.564458, 0.554213, 0.540785" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.37761, 35.0209, 140.084");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0169648, -0.00912911, -0.00589801", \
            "-0.035521, -0.0280072, -0.0140686", \
            "0.00201604, -0.00659937, -0.0135455" \
          );
        }
      }
    }
  }
  cell (on12_mux2_1) {
    area : 20.6448;
    cell_leakage_power : 43.8833;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 51.59;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 37.4046;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 51.1155;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 36.6599;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 50.8455;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 36.9299;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 50.3535;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 36.1676;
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
      /* rise_capacitance with A1&!S, fall_capacitance with A1&!S */
      capacitance : 6.23872;
      rise_capacitance : 6.23872;
      fall_capacitance : 6.23197;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 6.4069;
      rise_capacitance : 6.4069;
      fall_capacitance : 6.39313;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.70954;
      rise_capacitance : 5.70954;
      fall_capacitance : 5.708;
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
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "59.9375, 69.4025, 117.551", \
            "70.2258, 79.6733, 127.767", \
            "115.591, 125.131, 172.878" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "11.5203, 23.6, 87.7004", \
            "11.5811, 23.6167, 87.7024", \
            "14.5772, 24.6423, 87.7959" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "34.4288, 37.071, 42.8087", \
            "52.2269, 54.8568, 60.595", \
            "113.356, 116.555, 122.791" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.06557, 5.87128, 8.21074", \
            "5.07106, 5.88301, 8.21644", \
            "6.75668, 7.14246, 8.63979" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.109162, 0.118026, 0.136222", \
            "0.0963075, 0.104633, 0.12155", \
            "0.154329, 0.156372, 0.163545" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.65029, 1.66322, 1.67793", \
            "1.62203, 1.63383, 1.64824", \
            "1.61618, 1.62206, 1.6361" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "61.954, 71.4268, 119.558", \
            "70.9748, 80.4197, 128.515", \
            "116.322, 125.852, 173.594" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "11.5298, 23.6067, 87.7004", \
            "11.5837, 23.6243, 87.7044", \
            "14.4902, 24.6439, 87.7916" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "33.5592, 36.1991, 41.9348", \
            "51.9356, 54.5664, 60.3046", \
            "113.21, 116.417, 122.666" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.06797, 5.87106, 8.20958", \
            "5.07165, 5.88346, 8.21316", \
            "6.77768, 7.16148, 8.64765" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.304794, 0.313823, 0.331544", \
            "0.295999, 0.304701, 0.320918", \
            "0.35466, 0.357486, 0.363745" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.45579, 1.46871, 1.48333", \
            "1.42425, 1.43582, 1.45035", \
            "1.41742, 1.42317, 1.43712" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "91.3259, 100.781, 148.907", \
            "108.345, 117.8, 165.917", \
            "169.886, 179.353, 227.453" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "11.539, 23.6104, 87.7024", \
            "11.5513, 23.6121, 87.7015", \
            "11.6005, 23.6378, 87.706" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "60.0996, 62.7356, 68.4709", \
            "77.4899, 80.1257, 85.8611", \
            "137.952, 140.585, 146.32" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.06901, 5.87619, 8.21129", \
            "5.06907, 5.87596, 8.21243", \
            "5.06716, 5.87873, 8.21434" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.32258, 1.33137, 1.35119", \
            "1.29406, 1.30286, 1.32072", \
            "1.32982, 1.33911, 1.35644" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.45576, 2.46929, 2.48287", \
            "2.42824, 2.44063, 2.45505", \
            "2.45968, 2.47199, 2.4862" \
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
