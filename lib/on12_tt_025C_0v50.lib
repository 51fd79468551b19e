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
      capacitance : 9.23879;
      rise_capacitance : 9.23879;
      fall_capacitance : 5.32232;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 10.2311;
      rise_capacitance : 6.93566;
      fall_capacitance : 10.2311;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 8.57754;
      rise_capacitance : 8.57754;
      fall_capacitance : 8.46542;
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
          index_1 ("28.1742, 84.5227, 225.394, 450.788, 901.575");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "504.419, 522.308, 565.648, 659.453, 869.121", \
            "542.248, 560.134, 603.478, 697.264, 906.935", \
            "635.901, 653.813, 697.103, 790.917, 1000.57", \
            "785.284, 803.195, 846.47, 940.257, 1149.9", \
            "1084.11, 1102.1, 1145.29, 1239.11, 1448.73" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.1742, 84.5227, 225.394, 450.788, 901.575");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "82.525, 101.376, 153.932, 278.169, 563.468", \
            "82.5102, 101.348, 153.932, 278.173, 563.484", \
            "82.8519, 101.562, 153.958, 278.171, 563.481", \
            "83.1995, 101.665, 154.077, 278.197, 563.506", \
            "83.3171, 102.373, 154.443, 278.162, 563.512" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.1742, 84.5227, 225.394, 450.788, 901.575");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3917.79, 3992.73, 4130.37, 4316.68, 4545.27", \
            "3895.53, 3970.55, 4108.12, 4294.38, 4523.04", \
            "3844.8, 3919.91, 4057.57, 4243.82, 4472.5", \
            "3778.12, 3853.08, 3990.83, 4177.31, 4405.9", \
            "3678.65, 3753.7, 3891.56, 4078.2, 4306.91" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("28.1742, 84.5227, 225.394, 450.788, 901.575");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "451.192, 468.279, 494.593, 524.132, 556.463", \
            "451.212, 468.084, 494.645, 524.151, 556.48", \
            "451.284, 468.27, 494.693, 524.243, 556.525", \
            "451.187, 468.482, 494.946, 524.454, 556.516", \
            "451.714, 468.879, 495.382, 524.855, 556.807" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("28.1742, 84.5227, 225.394, 450.788, 901.575");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "-0.0165649, -0.0129969, -0.00780006, -0.00086356, 0.00716121", \
            "-0.0147192, -0.0112817, -0.00706435, 0.000202093, 0.00749328", \
            "-0.0185429, -0.0156238, -0.0109001, -0.00503856, 0.00311717", \
            "-0.0243631, -0.0220416, -0.0167574, -0.0117109, -0.00349", \
            "-0.0391434, -0.0328011, -0.0300117, -0.0236898, -0.0155843" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.1742, 84.5227, 225.394, 450.788, 901.575");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.86819, 1.866, 1.86269, 1.86017, 1.85986", \
            "1.87333, 1.87093, 1.86756, 1.86495, 1.86475", \
            "1.88426, 1.88196, 1.8787, 1.87599, 1.87579", \
            "1.90149, 1.89908, 1.89565, 1.89324, 1.89294", \
            "1.93321, 1.93078, 1.92721, 1.92463, 1.92429" \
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
            "5608.29, 5730.72, 5960.42, 6287.22, 6715.79", \
            "5570.17, 5691.28, 5922.24, 6248.09, 6676.49", \
            "5505.44, 5626.75, 5857.14, 6183.27, 6611.38", \
            "5425.56, 5546.8, 5777.26, 6103.77, 6531.89", \
            "5311.82, 5432.93, 5663.31, 5989.98, 6418.49" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("53.76, 161.28, 430.08, 860.161, 1720.32");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "723.538, 766.029, 837.299, 927.65, 1074.32", \
            "723.078, 765.97, 837.082, 927.228, 1074.68", \
            "723.702, 766.19, 837.371, 927.768, 1074.34", \
            "724.026, 766.338, 837.825, 928.098, 1074.88", \
            "724.335, 767.018, 838.408, 928.644, 1075.5" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("53.76, 161.28, 430.08, 860.161, 1720.32");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3096.34, 3218.63, 3446.33, 3753.45, 4125.02", \
            "3145.45, 3267.16, 3494.82, 3802.29, 4173.86", \
            "3247.35, 3368.76, 3596.02, 3903.24, 4274", \
            "3493.55, 3615.01, 3841.97, 4148.8, 4519.52", \
            "4027.21, 4148.72, 4375.41, 4682.05, 5052.75" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("53.76, 161.28, 430.08, 860.161, 1720.32");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "695.396, 736.278, 792.201, 837.484, 873.786", \
            "694.832, 736.082, 792.1, 837.707, 873.623", \
            "692.753, 733.96, 790.319, 836.345, 872.896", \
            "691.686, 732.932, 789.423, 835.87, 872.631", \
            "690.974, 732.047, 788.748, 835.444, 872.442" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("53.76, 161.28, 430.08, 860.161, 1720.32");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.650063, 0.647413, 0.642768, 0.637705, 0.632805", \
            "0.647392, 0.644391, 0.640367, 0.635063, 0.629333", \
            "0.64188, 0.638669, 0.634314, 0.628661, 0.624761", \
            "0.63441, 0.63134, 0.62566, 0.622307, 0.617117", \
            "0.620983, 0.617772, 0.614092, 0.607459, 0.603669" \
          );
        }
        fall_power (energy_template) {
          index_1 ("53.76, 161.28, 430.08, 860.161, 1720.32");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.85384, 1.84342, 1.84469, 1.84589, 1.82934", \
            "1.75173, 1.74795, 1.74239, 1.7377, 1.73576", \
            "1.8215, 1.81754, 1.81193, 1.80684, 1.80426", \
            "1.81528, 1.81107, 1.80545, 1.80019, 1.79773", \
            "1.81336, 1.80955, 1.80373, 1.79873, 1.79616" \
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
            "5817.41, 5938.33, 6167.89, 6494.27, 6921.86", \
            "5821.3, 5942.25, 6172.23, 6498.24, 6927", \
            "5940.95, 6062.03, 6292.23, 6618.48, 7046.22", \
            "6188.2, 6309.51, 6539.86, 6866.12, 7294.1", \
            "6723, 6844.31, 7074.88, 7401.5, 7829.74" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("53.6815, 161.044, 429.452, 858.904, 1717.81");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "721.163, 764.101, 835.231, 925.81, 1073.03", \
            "722.352, 764.564, 836.275, 926.634, 1073.62", \
            "723.115, 765.365, 836.989, 927.31, 1074.25", \
            "723.666, 766.161, 837.317, 927.662, 1074.29", \
            "724.385, 766.696, 838.154, 928.419, 1075.24" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("53.6815, 161.044, 429.452, 858.904, 1717.81");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3833.12, 3907.39, 4045.3, 4230.91, 4459.4", \
            "3875.48, 3950.54, 4088.16, 4274.27, 4502.85", \
            "4015.73, 4090.57, 4228.23, 4414.56, 4643.08", \
            "4258.17, 4333.03, 4470.73, 4657.07, 4885.65", \
            "4755.38, 4830.33, 4968.04, 5154.39, 5383.09" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("53.6815, 161.044, 429.452, 858.904, 1717.81");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "450.703, 467.709, 494.162, 523.626, 556.085", \
            "450.882, 467.823, 494.363, 523.937, 556.203", \
            "450.912, 468.173, 494.561, 524.097, 556.325", \
            "451.032, 468.3, 494.697, 524.223, 556.421", \
            "451.382, 468.497, 494.755, 524.271, 556.645" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("53.6815, 161.044, 429.452, 858.904, 1717.81");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.159748, 0.157011, 0.151318, 0.147786, 0.142837", \
            "0.135705, 0.132591, 0.127679, 0.123476, 0.119124", \
            "0.113008, 0.110788, 0.105596, 0.100718, 0.0960905", \
            "0.0970977, 0.0937559, 0.0895818, 0.0840747, 0.0802418", \
            "0.0801023, 0.0772465, 0.0726206, 0.0678986, 0.0630959" \
          );
        }
        fall_power (energy_template) {
          index_1 ("53.6815, 161.044, 429.452, 858.904, 1717.81");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2.26686, 2.26454, 2.2611, 2.26014, 2.26038", \
            "2.26571, 2.2635, 2.26024, 2.25813, 2.25833", \
            "2.27765, 2.27523, 2.27207, 2.2698, 2.26999", \
            "2.30277, 2.3005, 2.29743, 2.29527, 2.29528", \
            "2.35586, 2.35359, 2.3505, 2.34828, 2.34829" \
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
      capacitance : 2.45632;
      rise_capacitance : 2.45632;
      fall_capacitance : 2.44888;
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
          index_1 ("28.016, 84.0481, 224.128, 448.257, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "78.6553, 95.4269, 138.124, 231.897, 441.456", \
            "112.323, 128.966, 171.467, 265.16, 474.814", \
            "198.962, 215.435, 257.676, 351.113, 560.607", \
            "328.784, 352.251, 397.065, 490.175, 699.42", \
            "531.931, 576.658, 658.417, 769.558, 978.254" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.257, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "67.85, 90.0802, 147.291, 274.36, 560.321", \
            "67.8687, 90.0486, 147.269, 274.36, 560.324", \
            "75.0999, 93.3113, 147.311, 274.339, 560.322", \
            "120.591, 128.803, 164.253, 275.374, 560.337", \
            "231.942, 241.785, 258.095, 321.491, 562.765" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.257, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "23.0047, 23.9512, 26.2871, 31.4329, 42.9982", \
            "55.9638, 58.6297, 63.5199, 70.1681, 81.7312", \
            "119.718, 126.778, 139.532, 156.582, 177.374", \
            "199.566, 213.537, 238.66, 272.006, 312.301", \
            "322.547, 350.001, 399.331, 464.554, 542.907" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.257, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "4.44001, 5.25294, 7.78201, 14.2316, 29.0252", \
            "12.5132, 13.2032, 14.3417, 17.279, 29.2684", \
            "33.6638, 35.0763, 37.4074, 40.1383, 43.682", \
            "67.9124, 70.2712, 74.0856, 78.5478, 83.3648", \
            "136.128, 140.305, 146.853, 154.274, 162.206" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.257, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.519677, 0.523957, 0.529302, 0.535988, 0.542935", \
            "0.510985, 0.51383, 0.51842, 0.524605, 0.531941", \
            "0.504401, 0.506496, 0.510341, 0.515431, 0.522397", \
            "0.502111, 0.504061, 0.507306, 0.511042, 0.516227", \
            "0.504403, 0.504912, 0.505942, 0.509112, 0.512142" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.257, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "-0.0353289, -0.0329405, -0.0303234, -0.028336, -0.0272516", \
            "-0.0440402, -0.0412685, -0.0366843, -0.0322484, -0.0293558", \
            "-0.0532656, -0.0504841, -0.0453032, -0.0390709, -0.0336228", \
            "-0.0576558, -0.0555321, -0.0513463, -0.0453485, -0.0385597", \
            "-0.0580439, -0.0570156, -0.0545885, -0.0503462, -0.0441887" \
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
      /* rise_capacitance with !A1&!S, fall_capacitance with !A1&!S */
      capacitance : 5.87196;
      rise_capacitance : 5.87196;
      fall_capacitance : 5.86713;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 6.03747;
      rise_capacitance : 6.03747;
      fall_capacitance : 6.03272;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.3883;
      rise_capacitance : 5.388;
      fall_capacitance : 5.3883;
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
            "231.919, 236.856, 246.024, 259.058, 277.547", \
            "266.142, 271.075, 280.241, 293.271, 311.756", \
            "357.246, 362.177, 371.332, 384.369, 402.857", \
            "501.358, 506.285, 515.445, 528.51, 547.029", \
            "786.84, 791.849, 801.138, 814.309, 832.916" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "28.3612, 29.9571, 32.9999, 37.9767, 48.5311", \
            "28.3723, 29.9687, 33.004, 37.9804, 48.5323", \
            "28.3603, 29.9871, 33.0304, 37.9836, 48.5349", \
            "28.4679, 30.1123, 33.1531, 38.0652, 48.5602", \
            "29.2949, 30.7881, 33.6522, 38.3848, 48.6929" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.137157, 0.138889, 0.143995, 0.149501, 0.155492", \
            "0.125854, 0.128655, 0.134288, 0.140214, 0.147187", \
            "0.113833, 0.116457, 0.122359, 0.12775, 0.134684", \
            "0.10684, 0.109999, 0.115797, 0.121033, 0.127191", \
            "0.103861, 0.106501, 0.110852, 0.116603, 0.121951" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.52126, 1.52568, 1.53241, 1.53927, 1.54296", \
            "1.51059, 1.51471, 1.52124, 1.528, 1.53158", \
            "1.50094, 1.50466, 1.51122, 1.51785, 1.52187", \
            "1.49227, 1.49544, 1.50097, 1.50776, 1.51282", \
            "1.483, 1.48578, 1.49081, 1.49756, 1.50392" \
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
            "225.135, 230.072, 239.241, 252.272, 270.764", \
            "262.562, 267.501, 276.668, 289.689, 308.181", \
            "355.104, 360.034, 369.196, 382.214, 400.715", \
            "499.964, 504.888, 514.053, 527.104, 545.635", \
            "785.967, 790.979, 800.264, 813.43, 832.045" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.162");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "28.3564, 29.9589, 33.0131, 37.9852, 48.5267", \
            "28.3498, 29.9722, 32.9956, 37.9788, 48.5207", \
            "28.3796, 29.9733, 33.0192, 38.0059, 48.5215", \
            "28.4925, 30.1041, 33.1385, 38.0784, 48.5469", \
            "29.2916, 30.8229, 33.6608, 38.3804, 48.6782" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.162");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.29937, 0.303614, 0.308074, 0.313455, 0.320752", \
            "0.290951, 0.294515, 0.299515, 0.305072, 0.31182", \
            "0.279475, 0.282425, 0.287456, 0.293182, 0.299961", \
            "0.273288, 0.275739, 0.281619, 0.287226, 0.293299", \
            "0.270465, 0.272527, 0.277358, 0.283104, 0.288378" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.162");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.35927, 1.3628, 1.36994, 1.37689, 1.3807", \
            "1.34664, 1.35025, 1.3583, 1.36491, 1.36851", \
            "1.33609, 1.3402, 1.34645, 1.35311, 1.35722", \
            "1.3274, 1.3308, 1.33626, 1.34282, 1.34797", \
            "1.31775, 1.32077, 1.32575, 1.33235, 1.33876" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.582, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "420.684, 437.392, 479.872, 573.434, 782.992", \
            "451.728, 468.414, 510.881, 604.445, 813.992", \
            "534.826, 551.502, 593.914, 687.522, 897.027", \
            "670.32, 687.01, 729.458, 823.049, 1032.56", \
            "943.569, 960.298, 1002.69, 1096.32, 1305.79" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.582, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "68.7478, 90.8208, 147.832, 274.796, 560.721", \
            "68.7633, 90.8364, 147.817, 274.797, 560.728", \
            "68.7739, 90.8049, 147.845, 274.791, 560.725", \
            "68.7058, 90.8298, 147.875, 274.8, 560.745", \
            "68.7497, 90.8154, 147.954, 274.847, 560.771" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.582, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "402.828, 407.766, 416.927, 429.962, 448.447", \
            "435.7, 440.626, 449.795, 462.813, 481.312", \
            "521.707, 526.639, 535.803, 548.837, 567.324", \
            "661.216, 666.155, 675.315, 688.35, 706.835", \
            "938.794, 943.734, 952.904, 965.921, 984.42" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.582, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "28.3544, 29.977, 33.0152, 37.98, 48.5346", \
            "28.3677, 29.9722, 32.9985, 37.9947, 48.5111", \
            "28.3532, 29.9797, 33.0178, 37.9782, 48.5346", \
            "28.3471, 29.9769, 33.0163, 37.9762, 48.5344", \
            "28.3555, 29.9754, 33.0027, 37.9943, 48.5096" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.582, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.31734, 1.32024, 1.32525, 1.33054, 1.3381", \
            "1.30216, 1.30527, 1.31047, 1.31611, 1.323", \
            "1.28956, 1.2924, 1.2976, 1.30307, 1.31037", \
            "1.28011, 1.28302, 1.28854, 1.29369, 1.30066", \
            "1.27115, 1.27449, 1.27859, 1.28579, 1.29129" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.582, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2.33853, 2.34253, 2.34948, 2.35615, 2.35971", \
            "2.32379, 2.32779, 2.33456, 2.34127, 2.34507", \
            "2.31271, 2.31644, 2.32376, 2.33004, 2.33384", \
            "2.30687, 2.31053, 2.31745, 2.32423, 2.32793", \
            "2.30294, 2.30684, 2.31354, 2.32036, 2.32412" \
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
