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
      capacitance : 9.84818;
      rise_capacitance : 9.84818;
      fall_capacitance : 5.92994;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 10.8724;
      rise_capacitance : 8.13922;
      fall_capacitance : 10.8724;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 9.47425;
      rise_capacitance : 9.47425;
      fall_capacitance : 9.25418;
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
            "78.176, 87.9303, 136.23", \
            "97.844, 107.594, 155.888", \
            "165.257, 174.989, 223.269" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.39812, 35.1849, 140.74");
          index_2 ("0.5, 3, 16");
          values ( \
            "12.5392, 24.0728, 87.9644", \
            "12.5666, 24.0849, 87.959", \
            "12.6519, 24.1378, 87.9679" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.39812, 35.1849, 140.74");
          index_2 ("0.5, 3, 16");
          values ( \
            "531.067, 559.261, 621.62", \
            "519.519, 547.714, 610.083", \
            "493.538, 521.676, 584.038" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.39812, 35.1849, 140.74");
          index_2 ("0.5, 3, 16");
          values ( \
            "60.8243, 70.9151, 84.7309", \
            "60.8213, 70.9173, 84.7249", \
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
            "-0.0454672, -0.0345724, -0.0116339", \
            "-0.0461849, -0.035562, -0.012494", \
            "-0.0605468, -0.050987, -0.0286669" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.39812, 35.1849, 140.74");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.89047, 2.85447, 2.79081", \
            "2.94485, 2.90887, 2.84525", \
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
            "168.354, 182.244, 233.055", \
            "160.193, 174.108, 224.919", \
            "151.174, 165.59, 216.631" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("8.4997, 67.9976, 271.99");
          index_2 ("0.5, 3, 16");
          values ( \
            "24.7945, 33.5798, 91.3197", \
            "24.8843, 33.7022, 91.3162", \
            "26.3666, 34.8739, 91.5239" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("8.4997, 67.9976, 271.99");
          index_2 ("0.5, 3, 16");
          values ( \
            "408.916, 453.595, 572.486", \
            "408.481, 452.513, 570.173", \
            "521.617, 565.508, 682.756" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("8.4997, 67.9976, 271.99");
          index_2 ("0.5, 3, 16");
          values ( \
            "93.5338, 119.81, 169.983", \
            "92.3671, 118.34, 168.546", \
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
            "0.601789, 0.599635, 0.603021", \
            "0.58586, 0.58298, 0.58646", \
            "0.555596, 0.551665, 0.551241" \
          );
        }
        fall_power (energy_template) {
          index_1 ("8.4997, 67.9976, 271.99");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.27633, 2.21943, 2.1072", \
            "2.25078, 2.19448, 2.08453", \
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
            "176.493, 190.368, 241.183", \
            "207.564, 221.483, 272.298", \
            "321.933, 335.991, 386.797" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "24.7505, 33.5502, 91.3244", \
            "24.9141, 33.6852, 91.3208", \
            "25.3686, 34.0335, 91.3043" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "518.183, 546.375, 608.735", \
            "548.922, 577.113, 639.466", \
            "659.893, 688.057, 750.404" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "60.8265, 70.9181, 84.734", \
            "60.8152, 70.9284, 84.7301", \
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
            "0.14039, 0.138061, 0.140702", \
            "0.0753666, 0.0721355, 0.0744857", \
            "0.0474185, 0.0455683, 0.0444922" \
          );
        }
        fall_power (energy_template) {
          index_1 ("8.40325, 67.226, 268.904");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.31942, 3.28457, 3.22348", \
            "3.39068, 3.35585, 3.29478", \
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
      capacitance : 2.63702;
      rise_capacitance : 2.63618;
      fall_capacitance : 2.63702;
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
            "12.7388, 22.2911, 70.5846", \
            "30.4425, 39.6923, 87.7205", \
            "77.4278, 97.6819, 149.397" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.37761, 35.0209, 140.084");
          index_2 ("0.5, 3, 16");
          values ( \
            "10.8226, 23.1981, 87.5518", \
            "12.4814, 23.2234, 87.5525", \
            "36.807, 43.7225, 88.7554" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.37761, 35.0209, 140.084");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.28034, 3.83973, 6.34936", \
            "12.7896, 16.7031, 24.4105", \
            "21.419, 35.289, 63.3709" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.37761, 35.0209, 140.084");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.87468, 1.27844, 4.3674", \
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
            "0.528077, 0.542291, 0.564761", \
            "0.515633, 0.519967, 0.534108", \
            "0.564458, 0.554213, 0.540785" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.37761, 35.0209, 140.084");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0160549, -0.0102714, -0.00536159", \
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
      capacitance : 6.23893;
      rise_capacitance : 6.23893;
      fall_capacitance : 6.22367;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 6.40508;
      rise_capacitance : 6.40508;
      fall_capacitance : 6.39223;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.71007;
      rise_capacitance : 5.70566;
      fall_capacitance : 5.71007;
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
            "60.0141, 69.4776, 117.608", \
            "70.2439, 79.6877, 127.788", \
            "115.591, 125.131, 172.878" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "11.509, 23.6, 87.6998", \
            "11.5609, 23.6193, 87.7037", \
            "14.5772, 24.6423, 87.7959" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "34.4393, 37.0801, 42.8162", \
            "52.2269, 54.8568, 60.595", \
            "113.356, 116.555, 122.791" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.0601, 5.86611, 8.20392", \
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
            "0.108897, 0.118146, 0.135933", \
            "0.0971524, 0.104988, 0.12175", \
            "0.154329, 0.156372, 0.163545" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.38503, 35.0802, 140.321");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.64903, 1.66215, 1.67701", \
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
            "62.014, 71.4763, 119.603", \
            "70.9898, 80.4377, 128.536", \
            "116.322, 125.852, 173.594" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "11.5129, 23.6016, 87.7005", \
            "11.5662, 23.6214, 87.7038", \
            "14.4902, 24.6439, 87.7916" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "33.5641, 36.2049, 41.9402", \
            "51.9356, 54.5664, 60.3046", \
            "113.21, 116.417, 122.666" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.05926, 5.8659, 8.2042", \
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
            "0.304952, 0.314128, 0.331795", \
            "0.295955, 0.304446, 0.320943", \
            "0.35466, 0.357486, 0.363745" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.3851, 35.0808, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.45544, 1.46855, 1.48325", \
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
            "91.3466, 100.807, 148.928", \
            "108.345, 117.8, 165.924", \
            "169.886, 179.353, 227.453" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "11.522, 23.6049, 87.7013", \
            "11.538, 23.6106, 87.702", \
            "11.6005, 23.6378, 87.706" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "60.113, 62.7483, 68.4821", \
            "77.4899, 80.1257, 85.8611", \
            "137.952, 140.585, 146.32" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.06083, 5.86835, 8.2068", \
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
            "1.32304, 1.33185, 1.34957", \
            "1.294, 1.30266, 1.32062", \
            "1.32982, 1.33911, 1.35644" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.38509, 35.0807, 140.323");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.45503, 2.46867, 2.4822", \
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
