/* on12_tt_025C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_tt_025C_0v50) {
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.5;
  operating_conditions (tt_025C_0v50) {
    process : 1;
    temperature : 25;
    voltage : 0.5;
  }
  default_operating_conditions : tt_025C_0v50;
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
    cell_leakage_power : 1.07137;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.212664;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.303794;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.332587;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.99568;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 2.82668;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.303488;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 2.82658;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.76945;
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
      capacitance : 9.279;
      rise_capacitance : 9.279;
      fall_capacitance : 5.3219;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 7.76021;
      rise_capacitance : 6.91768;
      fall_capacitance : 7.76021;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 8.5752;
      rise_capacitance : 8.5752;
      fall_capacitance : 8.41667;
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
          index_1 ("28.1768, 84.5305, 225.415, 450.829, 901.659");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "503.509, 521.658, 564.88, 658.68, 868.04", \
            "539.177, 557.062, 600.302, 694.078, 903.851", \
            "634.596, 652.534, 695.657, 789.407, 999.056", \
            "784.699, 802.866, 845.99, 939.836, 1149.33", \
            "1083.7, 1101.95, 1144.98, 1238.98, 1448.14" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.1768, 84.5305, 225.415, 450.829, 901.659");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "83.4793, 102.831, 154.858, 278.286, 563.428", \
            "84.0584, 102.027, 154.651, 278.257, 563.5", \
            "83.6439, 102.298, 155.342, 278.143, 563.518", \
            "83.651, 102.781, 155.548, 278.406, 563.551", \
            "83.5721, 102.769, 155.749, 278.457, 563.612" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.1768, 84.5305, 225.415, 450.829, 901.659");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3917.02, 3992.16, 4129.92, 4316.02, 4544.71", \
            "3894.79, 3969.82, 4107.47, 4293.66, 4522.49", \
            "3844.12, 3918.9, 4056.63, 4243.09, 4471.7", \
            "3777.27, 3852.4, 3990.1, 4176.58, 4405.19", \
            "3678.05, 3752.79, 3890.65, 4077.47, 4306.01" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("28.1768, 84.5305, 225.415, 450.829, 901.659");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "451.386, 468.405, 494.75, 524.21, 556.497", \
            "451.528, 468.359, 494.951, 524.481, 556.594", \
            "451.611, 468.534, 495.034, 524.561, 556.713", \
            "451.391, 468.925, 495.366, 524.437, 557.108", \
            "452.609, 469.695, 496.019, 525.555, 557.757" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("28.1768, 84.5305, 225.415, 450.829, 901.659");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "-0.0261011, -0.0231477, -0.0123197, 0.00237551, -0.00382722", \
            "-0.0203631, -0.0172768, -0.00975531, -0.00417518, 0.00197817", \
            "-0.0244327, -0.0218848, -0.0112216, -0.00860654, -0.00211852", \
            "-0.0217517, -0.0202887, -0.0109165, -0.00910621, -0.000133577", \
            "-0.0452639, -0.0313642, -0.0427007, -0.0235, -0.0189283" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.1768, 84.5305, 225.415, 450.829, 901.659");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.86853, 1.86597, 1.86208, 1.85961, 1.85938", \
            "1.87388, 1.87139, 1.86785, 1.86509, 1.86493", \
            "1.88399, 1.88191, 1.87875, 1.87555, 1.87554", \
            "1.90134, 1.89874, 1.89515, 1.89365, 1.89279", \
            "1.93351, 1.93025, 1.92723, 1.92487, 1.92456" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("53.76, 161.28, 430.08, 860.161, 1720.32");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "5607.09, 5728.77, 5959.46, 6285.46, 6714.26", \
            "5569.78, 5692.12, 5919.06, 6246.98, 6676.18", \
            "5502.59, 5624.18, 5854.22, 6180.82, 6608.7", \
            "5424.21, 5544.82, 5775.24, 6101.7, 6530.18", \
            "5310.41, 5431.36, 5661.42, 5989.02, 6416.9" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("53.76, 161.28, 430.08, 860.161, 1720.32");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "723.111, 766.317, 837.451, 927.373, 1074.48", \
            "724.105, 766.502, 837.699, 928.127, 1075.27", \
            "723.999, 766.081, 838.161, 928.587, 1075.22", \
            "724.569, 766.704, 838.156, 929.069, 1076.16", \
            "726.68, 768.906, 840.235, 929.86, 1076.35" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("53.76, 161.28, 430.08, 860.161, 1720.32");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3125.1, 3246.34, 3478, 3786.24, 4159.73", \
            "3190.19, 3316.69, 3544.03, 3847.62, 4216.75", \
            "3369.58, 3492.48, 3717.43, 4028.71, 4399.99", \
            "3645.35, 3767.75, 3995.81, 4305.06, 4675.57", \
            "4200.47, 4323.03, 4550.58, 4859.19, 5230.48" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("53.76, 161.28, 430.08, 860.161, 1720.32");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "699.405, 739.826, 796.141, 840.386, 875.081", \
            "698.686, 739.581, 795.304, 840.485, 875.33", \
            "698.838, 739.894, 795.911, 840.606, 874.981", \
            "699.297, 739.649, 796.205, 840.981, 875.149", \
            "699.981, 741.22, 796.608, 841.795, 875.356" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("53.76, 161.28, 430.08, 860.161, 1720.32");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.650932, 0.649766, 0.645546, 0.642542, 0.634868", \
            "0.648792, 0.644436, 0.641908, 0.63668, 0.631532", \
            "0.643013, 0.639147, 0.634151, 0.630712, 0.629923", \
            "0.634859, 0.630223, 0.626057, 0.627848, 0.617474", \
            "0.622017, 0.615795, 0.61595, 0.604386, 0.602387" \
          );
        }
        fall_power (energy_template) {
          index_1 ("53.76, 161.28, 430.08, 860.161, 1720.32");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.63224, 1.64087, 1.63689, 1.62856, 1.63018", \
            "1.64437, 1.64097, 1.6344, 1.63067, 1.62756", \
            "1.61545, 1.6384, 1.63366, 1.62408, 1.61974", \
            "1.63276, 1.62983, 1.62571, 1.61838, 1.6216", \
            "1.6551, 1.64503, 1.64032, 1.63549, 1.63195" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("53.6815, 161.044, 429.452, 858.904, 1717.81");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "5814.34, 5935.08, 6164.84, 6491.15, 6921.53", \
            "5821.21, 5941.83, 6172.08, 6497.63, 6924.79", \
            "5938.49, 6059.65, 6289.64, 6615.98, 7043.83", \
            "6186.31, 6307.05, 6537.24, 6863.61, 7292.18", \
            "6720.52, 6842.33, 7072.3, 7398.81, 7827.97" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("53.6815, 161.044, 429.452, 858.904, 1717.81");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "721.797, 764.524, 835.884, 926.5, 1073.37", \
            "722.043, 765.321, 836.125, 926.941, 1074.34", \
            "722.673, 766.022, 837.541, 927.847, 1074.94", \
            "723.694, 766.178, 838.176, 928.836, 1075.37", \
            "725.273, 767.959, 838.486, 929.03, 1077.18" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("53.6815, 161.044, 429.452, 858.904, 1717.81");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2791.48, 2835.31, 3095.65, 3404.23, 3774.8", \
            "2737, 2856.44, 3090.65, 3387.11, 3755.28", \
            "2828.66, 2948.33, 3172.2, 3476.8, 3846.18", \
            "2953.59, 3072.7, 3296.45, 3600, 3969.27", \
            "3172.57, 3276.27, 3498.81, 3801.61, 4169.69" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("53.6815, 161.044, 429.452, 858.904, 1717.81");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "684.615, 722.678, 781.884, 830.263, 869.236", \
            "680.433, 721.718, 780.414, 829.566, 869.012", \
            "678.991, 720.507, 778.748, 828.628, 868.445", \
            "676.665, 718.209, 776.743, 827.424, 867.818", \
            "439.174, 713.107, 772.748, 824.455, 866.399" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("53.6815, 161.044, 429.452, 858.904, 1717.81");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.161621, 0.157299, 0.153125, 0.146806, 0.145866", \
            "0.137221, 0.133628, 0.129542, 0.122728, 0.120776", \
            "0.115764, 0.112124, 0.107478, 0.101999, 0.0997929", \
            "0.0983968, 0.0939148, 0.089989, 0.0911654, 0.0797746", \
            "0.0808405, 0.0794523, 0.0771377, 0.0671192, 0.0649438" \
          );
        }
        fall_power (energy_template) {
          index_1 ("53.6815, 161.044, 429.452, 858.904, 1717.81");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.40877, 1.40062, 1.38728, 1.38282, 1.36226", \
            "1.3573, 1.3528, 1.34978, 1.3426, 1.33941", \
            "1.34126, 1.33737, 1.33153, 1.32631, 1.32389", \
            "1.32204, 1.31819, 1.31254, 1.30755, 1.30515", \
            "2.21598, 1.31735, 1.31099, 1.30664, 1.30399" \
          );
        }
      }
    }
  }
  cell (on12_inv_1) {
    area : 5.6304;
    cell_leakage_power : 0.0941847;
    leakage_power () {
      when : "!A";
      value : 0.0883825;
    }
    leakage_power () {
      when : "A";
      value : 0.099987;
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
      capacitance : 2.4539;
      rise_capacitance : 2.4539;
      fall_capacitance : 2.44936;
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
          index_1 ("28.016, 84.0481, 224.128, 448.256, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "78.6711, 95.4543, 138.093, 231.915, 441.427", \
            "112.288, 128.953, 171.462, 265.158, 474.814", \
            "198.958, 215.447, 257.693, 351.12, 560.607", \
            "328.701, 352.288, 397.065, 490.208, 699.431", \
            "531.921, 576.625, 658.574, 769.582, 978.27" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.256, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "67.8328, 90.0964, 147.252, 274.36, 560.324", \
            "67.8686, 90.0423, 147.27, 274.36, 560.324", \
            "75.1224, 93.0913, 147.269, 274.38, 560.324", \
            "120.282, 128.733, 164.358, 275.166, 560.323", \
            "231.955, 241.87, 257.87, 321.518, 562.56" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.256, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "23.0104, 23.9464, 26.2867, 31.4629, 43.0335", \
            "55.8566, 58.4748, 63.3966, 70.0966, 81.653", \
            "119.412, 126.404, 139.055, 156.26, 176.929", \
            "198.925, 212.805, 237.947, 271.295, 311.653", \
            "321.793, 349.238, 398.506, 464.131, 542.486" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.256, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "4.43121, 5.23436, 7.81014, 14.2747, 29.3031", \
            "12.595, 13.3907, 14.5442, 17.3643, 29.6101", \
            "33.8264, 35.582, 37.7671, 40.643, 44.2578", \
            "68.5852, 70.7683, 74.7768, 79.22, 83.8929", \
            "136.38, 141.094, 147.524, 154.976, 162.915" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.256, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.519937, 0.523472, 0.529266, 0.536025, 0.542828", \
            "0.511345, 0.513864, 0.518539, 0.524608, 0.531995", \
            "0.504416, 0.506666, 0.51074, 0.515419, 0.522402", \
            "0.502166, 0.503591, 0.50723, 0.511189, 0.516232", \
            "0.504328, 0.504752, 0.505881, 0.508745, 0.512042" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.256, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "-0.0348356, -0.0328514, -0.0303638, -0.0285124, -0.0267758", \
            "-0.0443374, -0.0412978, -0.036558, -0.0322579, -0.0292473", \
            "-0.0535467, -0.0506241, -0.0454304, -0.039206, -0.0336414", \
            "-0.0580703, -0.0559486, -0.0518413, -0.0458226, -0.0390592", \
            "-0.0582354, -0.0573956, -0.0547525, -0.0506463, -0.0441843" \
          );
        }
      }
    }
  }
  cell (on12_mux2_1) {
    area : 20.6448;
    cell_leakage_power : 0.282818;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.277288;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.28889;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.277081;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.288565;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.276954;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.288669;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.276745;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.288347;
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
      capacitance : 5.87289;
      rise_capacitance : 5.872;
      fall_capacitance : 5.87289;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 6.03994;
      rise_capacitance : 6.03741;
      fall_capacitance : 6.03994;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.39026;
      rise_capacitance : 5.39026;
      fall_capacitance : 5.38894;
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
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "318.089, 334.837, 377.025, 470.88, 680.573", \
            "343.122, 359.808, 402.301, 495.854, 705.404", \
            "423.062, 439.74, 482.19, 575.725, 785.259", \
            "562.268, 578.974, 621.353, 714.897, 924.396", \
            "848.575, 865.209, 907.476, 1000.91, 1210.29" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "68.7273, 90.8009, 147.797, 274.795, 560.722", \
            "68.7213, 90.8359, 147.821, 274.796, 560.727", \
            "68.7819, 90.8241, 147.817, 274.794, 560.728", \
            "68.6889, 90.8029, 147.901, 274.832, 560.718", \
            "68.776, 90.8404, 147.839, 274.856, 560.715" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "231.672, 236.731, 245.843, 258.96, 277.52", \
            "266.011, 270.775, 280.115, 293.163, 311.636", \
            "356.981, 361.854, 371.003, 384.058, 402.706", \
            "500.839, 505.664, 515.007, 528.143, 546.834", \
            "786.582, 791.68, 801.006, 814.1, 832.96" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "28.8425, 30.1873, 33.4869, 38.4431, 48.9188", \
            "28.8599, 30.5638, 33.2948, 38.6099, 49.1243", \
            "28.9364, 30.5449, 33.6662, 38.4411, 48.8953", \
            "29.0354, 30.4719, 33.4795, 38.7674, 49.0536", \
            "29.6235, 30.959, 33.9802, 38.8832, 49.5126" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.137172, 0.138896, 0.143989, 0.149514, 0.155419", \
            "0.125848, 0.128649, 0.134287, 0.140202, 0.147167", \
            "0.113828, 0.116451, 0.122353, 0.127748, 0.134678", \
            "0.106837, 0.110008, 0.115796, 0.121031, 0.127181", \
            "0.103854, 0.106488, 0.110836, 0.116591, 0.121946" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.51984, 1.52545, 1.53115, 1.53852, 1.5437", \
            "1.51102, 1.51649, 1.52119, 1.52945, 1.53219", \
            "1.5001, 1.50516, 1.51048, 1.51822, 1.52186", \
            "1.49141, 1.49452, 1.50032, 1.50675, 1.51216", \
            "1.48189, 1.48494, 1.4903, 1.49657, 1.50328" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.162");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "324.698, 341.312, 383.699, 477.409, 687.183", \
            "346.734, 363.427, 405.969, 499.553, 709.07", \
            "425.365, 442.065, 484.482, 578.039, 787.558", \
            "564.273, 580.905, 623.289, 716.878, 926.334", \
            "850.473, 867.13, 909.41, 1002.9, 1212.23" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.162");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "68.6852, 90.828, 147.795, 274.795, 560.727", \
            "68.7587, 90.827, 147.823, 274.797, 560.728", \
            "68.8006, 90.831, 147.851, 274.797, 560.727", \
            "68.749, 90.8485, 147.862, 274.784, 560.71", \
            "68.8167, 90.8848, 147.882, 274.829, 560.77" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.162");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "224.921, 229.987, 239.111, 252.248, 270.745", \
            "262.298, 267.241, 276.349, 289.57, 308.062", \
            "354.803, 359.542, 368.966, 381.974, 400.527", \
            "499.646, 504.361, 513.676, 526.885, 545.423", \
            "785.441, 790.366, 799.907, 812.852, 831.948" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.162");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "28.9114, 30.1277, 33.4714, 38.4843, 48.907", \
            "28.8529, 30.1971, 33.5787, 38.6253, 49.1726", \
            "28.9273, 30.1944, 33.5025, 38.5216, 48.9635", \
            "28.9788, 30.461, 33.8996, 38.792, 49.0669", \
            "29.6628, 31.1953, 33.9776, 39.0033, 49.3162" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.162");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.299379, 0.303598, 0.308053, 0.313443, 0.320703", \
            "0.290943, 0.294515, 0.299519, 0.305069, 0.311804", \
            "0.279476, 0.282425, 0.287455, 0.293175, 0.29995", \
            "0.273284, 0.275729, 0.281618, 0.287224, 0.293294", \
            "0.270472, 0.272532, 0.277357, 0.283092, 0.288373" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.162");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.3588, 1.36324, 1.37009, 1.37745, 1.38098", \
            "1.34713, 1.35094, 1.35782, 1.36594, 1.36845", \
            "1.33544, 1.33924, 1.34674, 1.35358, 1.3575", \
            "1.32611, 1.32936, 1.33496, 1.34149, 1.34667", \
            "1.31668, 1.3198, 1.32507, 1.33145, 1.33814" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("28.0364, 84.1091, 224.291, 448.582, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "420.649, 437.401, 479.841, 573.454, 782.983", \
            "451.692, 468.412, 510.863, 604.443, 813.985", \
            "534.813, 551.508, 593.925, 687.521, 897.041", \
            "670.268, 686.988, 729.45, 823.025, 1032.56", \
            "943.562, 960.275, 1002.68, 1096.31, 1305.79" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.0364, 84.1091, 224.291, 448.582, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "68.7051, 90.7929, 147.81, 274.796, 560.73", \
            "68.7136, 90.8325, 147.821, 274.797, 560.721", \
            "68.773, 90.7921, 147.803, 274.791, 560.723", \
            "68.7342, 90.8388, 147.838, 274.834, 560.741", \
            "68.7511, 90.7904, 147.966, 274.844, 560.771" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.0364, 84.1091, 224.291, 448.582, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "402.259, 407.305, 416.402, 429.455, 448.023", \
            "435.157, 440.063, 449.202, 462.347, 480.885", \
            "521.241, 526.018, 535.23, 548.299, 567.03", \
            "660.85, 665.484, 674.673, 687.749, 706.733", \
            "938.445, 943.056, 952.301, 965.156, 984.326" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("28.0364, 84.1091, 224.291, 448.582, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "28.847, 30.1593, 33.4977, 38.4932, 48.9184", \
            "28.8441, 30.1724, 33.5869, 38.2214, 48.9902", \
            "28.8817, 30.146, 33.5842, 38.6378, 49.3572", \
            "28.9373, 30.1682, 33.5999, 38.6011, 49.2062", \
            "28.8994, 30.1799, 33.7429, 38.3342, 49.3986" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("28.0364, 84.1091, 224.291, 448.582, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.3174, 1.31859, 1.32531, 1.33115, 1.3377", \
            "1.30152, 1.30547, 1.31019, 1.31599, 1.32325", \
            "1.2891, 1.29232, 1.2976, 1.30316, 1.31021", \
            "1.27967, 1.28271, 1.28805, 1.29418, 1.3003", \
            "1.27082, 1.27375, 1.27914, 1.28622, 1.29113" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.0364, 84.1091, 224.291, 448.582, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2.33796, 2.34157, 2.34848, 2.35597, 2.35947", \
            "2.32278, 2.3263, 2.33302, 2.34065, 2.34451", \
            "2.31084, 2.31545, 2.32155, 2.32963, 2.33347", \
            "2.30609, 2.3101, 2.31676, 2.32355, 2.32729", \
            "2.30226, 2.30604, 2.31284, 2.31958, 2.32368" \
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
