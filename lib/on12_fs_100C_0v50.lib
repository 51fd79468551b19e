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
      capacitance : 9.28686;
      rise_capacitance : 9.28686;
      fall_capacitance : 7.13309;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 12.1677;
      rise_capacitance : 9.61362;
      fall_capacitance : 12.1677;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 9.2869;
      rise_capacitance : 9.17337;
      fall_capacitance : 9.2869;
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
            "102.558, 117.772, 155.091", \
            "110.888, 126.085, 163.362", \
            "146.856, 162.049, 199.294" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "28.3745, 35.3737, 52.2672", \
            "28.3524, 35.3492, 52.2058", \
            "28.3633, 35.3482, 52.2003" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "45.5432, 50.2613, 71.2249", \
            "40.3048, 45.0228, 65.9699", \
            "24.7735, 29.7509, 50.8149" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "6.56713, 10.9247, 35.8516", \
            "6.64061, 10.9633, 35.8484", \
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
            "-0.0131581, 0.0140107, 0.0958679", \
            "-0.0189138, 0.00899258, 0.0917779", \
            "-0.0485533, -0.0206395, 0.0620061" \
          );
        }
        fall_power (energy_template) {
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.97543, 1.97408, 1.94701", \
            "1.98625, 1.98487, 1.95653", \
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
            "2031.99, 2102.66, 2318.68", \
            "1994.85, 2065.18, 2281.41", \
            "1961, 2031.54, 2247.73" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "208.67, 258.137, 390.132", \
            "208.823, 258.244, 390.225", \
            "208.749, 258.235, 390.154" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "101.59, 110.185, 135.668", \
            "189.308, 197.904, 223.388", \
            "452.827, 464.525, 494.303" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "14.9037, 19.0139, 40.0072", \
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
            "5.27693, 5.2653, 5.26328", \
            "5.38967, 5.37831, 5.37781", \
            "5.59, 5.57864, 5.5785" \
          );
        }
        fall_power (energy_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.03144, 2.01716, 2.00181", \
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
            "2051.53, 2122.8, 2340.12", \
            "2135.9, 2206.28, 2422.83", \
            "2437.2, 2507.57, 2723.87" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "208.724, 258.167, 390.139", \
            "208.882, 258.248, 390.134", \
            "208.914, 258.272, 390.203" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "97.1171, 105.702, 131.195", \
            "169.022, 177.639, 203.136", \
            "343.247, 351.287, 375.851" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "14.9142, 19.0134, 40.0011", \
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
            "4.57323, 4.56374, 4.56374", \
            "4.65758, 4.64563, 4.6461", \
            "4.82078, 4.80903, 4.80919" \
          );
        }
        fall_power (energy_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.2498, 1.22492, 1.1687", \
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
      capacitance : 2.69086;
      rise_capacitance : 2.69032;
      fall_capacitance : 2.69086;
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
            "2.31366, 3.41301, 9.03973", \
            "7.67777, 10.0669, 16.0078", \
            "10.9863, 20.1049, 37.8598" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.24862, 2.7011, 10.2582", \
            "4.21989, 4.65062, 10.2835", \
            "16.2346, 18.5959, 20.7754" \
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
            "0.614907, 0.619137, 0.619919", \
            "0.596557, 0.603302, 0.611637", \
            "0.607484, 0.601984, 0.59769" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.088059, -0.067771, -0.0462661", \
            "-0.129009, -0.115091, -0.0813079", \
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
      capacitance : 6.4299;
      rise_capacitance : 6.41625;
      fall_capacitance : 6.4299;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with !A0&S, fall_capacitance with !A0&S */
      capacitance : 6.60274;
      rise_capacitance : 6.58342;
      fall_capacitance : 6.60274;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.73924;
      rise_capacitance : 5.73868;
      fall_capacitance : 5.73924;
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
            "20.19, 22.0337, 28.1441", \
            "26.9991, 28.8442, 34.9509", \
            "53.4928, 55.3437, 61.4592" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.15964, 4.19561, 10.8514", \
            "3.17603, 4.21113, 10.8549", \
            "3.27057, 4.27797, 10.8632" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "20.2646, 24.3647, 44.7831", \
            "26.2297, 30.3139, 50.6818", \
            "50.8586, 54.8571, 75.1335" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.48623, 9.36823, 34.9056", \
            "4.48659, 9.37136, 34.9068", \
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
            "0.155205, 0.166527, 0.180994", \
            "0.126695, 0.139234, 0.150117", \
            "0.10074, 0.109272, 0.119839" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.6133, 1.63218, 1.66155", \
            "1.59844, 1.61582, 1.64208", \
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
            "20.6729, 22.5164, 28.6279", \
            "27.2373, 29.0795, 35.1856", \
            "53.5376, 55.3877, 61.503" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.16309, 4.19618, 10.8515", \
            "3.17461, 4.21241, 10.8554", \
            "3.27204, 4.27872, 10.8627" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "19.9241, 24.0138, 44.4291", \
            "26.0914, 30.1753, 50.5406", \
            "50.8309, 54.8297, 75.1021" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.48758, 9.36581, 34.906", \
            "4.49527, 9.36924, 34.9068", \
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
            "0.32805, 0.339588, 0.353564", \
            "0.301724, 0.313728, 0.325251", \
            "0.275938, 0.284378, 0.294905" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.44239, 1.46091, 1.4907", \
            "1.42608, 1.44273, 1.46909", \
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
            "32.3005, 34.1484, 40.2565", \
            "39.7406, 41.5831, 47.6931", \
            "67.5937, 69.4347, 75.5445" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.74527, 13.9622, 55.8487");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.17106, 4.21747, 10.8546", \
            "3.18685, 4.20929, 10.8562", \
            "3.18504, 4.20939, 10.8549" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.74527, 13.9622, 55.8487");
          index_2 ("0.5, 3, 16");
          values ( \
            "24.0942, 28.1934, 48.6057", \
            "31.7498, 35.8495, 56.2581", \
            "59.6112, 63.7063, 84.0926" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.74527, 13.9622, 55.8487");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.48749, 9.36723, 34.906", \
            "4.48876, 9.36963, 34.9064", \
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
            "0.295559, 0.305726, 0.314145", \
            "0.228233, 0.242261, 0.254006", \
            "0.219849, 0.232241, 0.24564" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.74527, 13.9622, 55.8487");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.2529, 1.27433, 1.2988", \
            "1.18403, 1.20365, 1.23759", \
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
