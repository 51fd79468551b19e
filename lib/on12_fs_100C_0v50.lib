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
  cell (on12_gdimux2_1) {
    area : 26.2752;
    cell_leakage_power : 1172.65;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 250.981;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 252.489;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 251.058;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 1745.29;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 2749;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 251.811;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 2748.97;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 1131.59;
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
      /* rise_capacitance with !A1&!S, fall_capacitance with A1&!S */
      capacitance : 9.28361;
      rise_capacitance : 9.28361;
      fall_capacitance : 7.13762;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 12.1305;
      rise_capacitance : 9.61211;
      fall_capacitance : 12.1305;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 9.28253;
      rise_capacitance : 9.14298;
      fall_capacitance : 9.28253;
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
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "102.776, 117.984, 155.305", \
            "110.914, 126.112, 163.381", \
            "146.856, 162.049, 199.294" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "28.3757, 35.3771, 52.2672", \
            "28.3382, 35.3399, 52.2039", \
            "28.3633, 35.3482, 52.2003" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "45.576, 50.2894, 71.2579", \
            "40.2995, 45.0211, 65.9698", \
            "24.7735, 29.7509, 50.8149" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "6.50726, 10.8987, 35.8479", \
            "6.58178, 10.9365, 35.8479", \
            "7.43041, 11.5668, 36.0573" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0122811, 0.0148718, 0.0967387", \
            "-0.0166391, 0.0109253, 0.0941804", \
            "-0.0485533, -0.0206395, 0.0620061" \
          );
        }
        fall_power (energy_template) {
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.9759, 1.97475, 1.94784", \
            "1.98645, 1.98484, 1.95653", \
            "2.00564, 1.99781, 1.96347" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "2033.82, 2104.32, 2320.52", \
            "1996.05, 2066.78, 2283.3", \
            "1961, 2031.54, 2247.73" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "208.365, 257.947, 390.015", \
            "208.323, 257.923, 390.025", \
            "208.749, 258.235, 390.154" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "101.592, 110.182, 135.667", \
            "189.308, 197.904, 223.388", \
            "452.827, 464.525, 494.303" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "14.881, 18.993, 40.0007", \
            "14.9439, 19.0367, 40.0132", \
            "22.3365, 26.3944, 44.7473" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.27757, 5.26628, 5.26432", \
            "5.39027, 5.38035, 5.38003", \
            "5.59, 5.57864, 5.5785" \
          );
        }
        fall_power (energy_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.03076, 2.02038, 2.00509", \
            "1.98626, 1.97375, 1.95694", \
            "1.96969, 1.94379, 1.89768" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "2053.45, 2123.91, 2340.14", \
            "2137.23, 2208.05, 2424.12", \
            "2437.2, 2507.57, 2723.87" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "208.378, 257.941, 390.018", \
            "208.341, 257.921, 390.025", \
            "208.914, 258.272, 390.203" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "97.1257, 105.721, 131.209", \
            "169.022, 177.639, 203.136", \
            "343.247, 351.287, 375.851" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "14.8844, 18.9953, 39.9967", \
            "14.9412, 19.0412, 40.0144", \
            "13.8891, 17.8782, 39.1123" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.5722, 4.56076, 4.55922", \
            "4.65831, 4.64778, 4.64698", \
            "4.82078, 4.80903, 4.80919" \
          );
        }
        fall_power (energy_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.24938, 1.22339, 1.16744", \
            "1.22732, 1.20178, 1.14626", \
            "1.29892, 1.27477, 1.21628" \
          );
        }
      }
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
      capacitance : 2.6891;
      rise_capacitance : 2.6891;
      fall_capacitance : 2.6886;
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
            "2.31538, 3.41574, 9.04275", \
            "7.67777, 10.0669, 16.0078", \
            "10.9863, 20.1049, 37.8598" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.24789, 2.70083, 10.258", \
            "4.21989, 4.65062, 10.2835", \
            "16.2346, 18.5959, 20.7754" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.757, 9.84003, 30.0992", \
            "13.3881, 17.3953, 37.7938", \
            "39.0214, 45.0297, 65.2692" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.22685, 9.14008, 34.6895", \
            "4.27021, 9.14239, 34.6901", \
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
            "0.614656, 0.618987, 0.620481", \
            "0.596557, 0.603302, 0.611637", \
            "0.607484, 0.601984, 0.59769" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0880156, -0.0681775, -0.0469999", \
            "-0.129052, -0.115201, -0.0812889", \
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
      capacitance : 6.43421;
      rise_capacitance : 6.42033;
      fall_capacitance : 6.43421;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with !A0&S, fall_capacitance with !A0&S */
      capacitance : 6.59966;
      rise_capacitance : 6.58648;
      fall_capacitance : 6.59966;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.74218;
      rise_capacitance : 5.74162;
      fall_capacitance : 5.74218;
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
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "20.1996, 22.0418, 28.1528", \
            "26.9991, 28.8442, 34.9509", \
            "53.4928, 55.3437, 61.4592" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.15426, 4.1901, 10.8502", \
            "3.17603, 4.21113, 10.8549", \
            "3.27057, 4.27797, 10.8632" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "20.2858, 24.3852, 44.8002", \
            "26.236, 30.3205, 50.6893", \
            "50.8586, 54.8571, 75.1335" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.47932, 9.36505, 34.9053", \
            "4.48967, 9.36866, 34.906", \
            "4.5717, 9.41012, 34.9101" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.154448, 0.166347, 0.180635", \
            "0.126695, 0.139234, 0.150117", \
            "0.10074, 0.109272, 0.119839" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.6135, 1.63207, 1.66126", \
            "1.59822, 1.61598, 1.64148", \
            "1.58326, 1.59338, 1.61085" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "20.6819, 22.5238, 28.6345", \
            "27.2373, 29.0795, 35.1856", \
            "53.5376, 55.3877, 61.503" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.15462, 4.19062, 10.8503", \
            "3.17461, 4.21241, 10.8554", \
            "3.27204, 4.27872, 10.8627" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "19.9411, 24.0406, 44.4544", \
            "26.0959, 30.1806, 50.5478", \
            "50.8309, 54.8297, 75.1021" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.47889, 9.36487, 34.9053", \
            "4.48309, 9.36906, 34.9059", \
            "4.57307, 9.39525, 34.907" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.327426, 0.339233, 0.353429", \
            "0.301724, 0.313728, 0.325251", \
            "0.275938, 0.284378, 0.294905" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.4422, 1.46086, 1.48989", \
            "1.4264, 1.44396, 1.46887", \
            "1.41077, 1.42138, 1.4385" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1.74527, 13.9622, 55.8487");
          index_2 ("0.5, 3, 16");
          values ( \
            "32.3168, 34.1576, 40.2644", \
            "39.7406, 41.5831, 47.6931", \
            "67.5937, 69.4347, 75.5445" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.74527, 13.9622, 55.8487");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.15518, 4.19183, 10.851", \
            "3.18685, 4.20929, 10.8562", \
            "3.18504, 4.20939, 10.8549" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.74527, 13.9622, 55.8487");
          index_2 ("0.5, 3, 16");
          values ( \
            "24.1067, 28.2072, 48.6204", \
            "31.7516, 35.8512, 56.2616", \
            "59.6112, 63.7063, 84.0926" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.74527, 13.9622, 55.8487");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.47863, 9.36482, 34.9052", \
            "4.48191, 9.36804, 34.9059", \
            "4.4986, 9.38003, 34.9086" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1.74527, 13.9622, 55.8487");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.291098, 0.303733, 0.318202", \
            "0.228233, 0.242261, 0.254006", \
            "0.219849, 0.232241, 0.24564" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.74527, 13.9622, 55.8487");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.25201, 1.27112, 1.30417", \
            "1.18412, 1.20298, 1.23781", \
            "1.16847, 1.18746, 1.21939" \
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
