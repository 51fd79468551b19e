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
      /* rise_capacitance with !A1&!S, fall_capacitance with !A1&!S */
      capacitance : 9.25292;
      rise_capacitance : 9.25292;
      fall_capacitance : 5.33087;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 10.2056;
      rise_capacitance : 6.9478;
      fall_capacitance : 10.2056;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 8.57877;
      rise_capacitance : 8.57877;
      fall_capacitance : 8.46418;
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
            "505.091, 522.973, 566.315, 660.134, 869.819", \
            "542.565, 560.45, 603.788, 697.599, 907.279", \
            "635.974, 653.858, 697.205, 791.001, 1000.66", \
            "785.284, 803.195, 846.47, 940.257, 1149.9", \
            "1084.11, 1102.1, 1145.29, 1239.11, 1448.73" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.1742, 84.5227, 225.394, 450.788, 901.575");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "82.2858, 101.171, 153.855, 278.167, 563.505", \
            "82.3396, 101.221, 153.856, 278.144, 563.493", \
            "82.6265, 101.428, 153.938, 278.175, 563.494", \
            "83.1995, 101.665, 154.077, 278.197, 563.506", \
            "83.3171, 102.373, 154.443, 278.162, 563.512" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.1742, 84.5227, 225.394, 450.788, 901.575");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3919.96, 3994.97, 4132.66, 4318.97, 4547.56", \
            "3897.39, 3972.39, 4110.06, 4296.36, 4524.94", \
            "3846.15, 3921.15, 4058.83, 4245.1, 4473.69", \
            "3778.8, 3853.81, 3991.3, 4177.63, 4406.28", \
            "3678.65, 3753.7, 3891.56, 4078.2, 4306.91" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("28.1742, 84.5227, 225.394, 450.788, 901.575");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "450.879, 467.939, 494.385, 523.927, 556.142", \
            "450.872, 467.939, 494.388, 523.93, 556.144", \
            "450.789, 467.864, 494.367, 523.934, 556.142", \
            "450.832, 467.887, 494.667, 524.245, 556.463", \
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
            "-0.0169797, -0.0138597, -0.00874331, -0.00192678, 0.00606324", \
            "-0.0168099, -0.0140769, -0.00873854, -0.00207203, 0.00594737", \
            "-0.0202802, -0.0177567, -0.0119848, -0.00521834, 0.00296742", \
            "-0.0243631, -0.0220416, -0.0167574, -0.0117109, -0.00349", \
            "-0.0391434, -0.0328011, -0.0300117, -0.0236898, -0.0155843" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.1742, 84.5227, 225.394, 450.788, 901.575");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.86908, 1.86669, 1.8633, 1.86077, 1.86056", \
            "1.87393, 1.87155, 1.86817, 1.86564, 1.86542", \
            "1.88498, 1.88261, 1.87925, 1.87675, 1.87652", \
            "1.90159, 1.89918, 1.89568, 1.8931, 1.89284", \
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
            "5615.58, 5736.78, 5966.96, 6293.22, 6721.14", \
            "5578.3, 5699.53, 5929.72, 6256.02, 6683.98", \
            "5509.17, 5630.38, 5860.6, 6186.95, 6614.95", \
            "5426.36, 5547.66, 5777.97, 6104.42, 6532.56", \
            "5311.82, 5432.93, 5663.31, 5989.98, 6418.49" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("53.76, 161.28, 430.08, 860.161, 1720.32");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "722.632, 765.234, 836.563, 926.891, 1073.74", \
            "722.62, 765.237, 836.628, 926.963, 1073.8", \
            "722.992, 765.583, 836.875, 927.17, 1074", \
            "723.543, 766.01, 837.366, 927.69, 1074.49", \
            "724.335, 767.018, 838.408, 928.644, 1075.5" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("53.76, 161.28, 430.08, 860.161, 1720.32");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3114.3, 3236.83, 3465.04, 3772.95, 4144.64", \
            "3127.09, 3249.16, 3476.81, 3784.2, 4155.53", \
            "3249.18, 3370.85, 3597.86, 3904.77, 4275.7", \
            "3494.19, 3615.59, 3842.61, 4149.12, 4520.22", \
            "4027.21, 4148.72, 4375.41, 4682.05, 5052.75" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("53.76, 161.28, 430.08, 860.161, 1720.32");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "696.14, 737.076, 793.051, 838.128, 873.825", \
            "694.229, 735.202, 791.372, 836.939, 873.107", \
            "692.305, 733.275, 789.786, 835.875, 872.303", \
            "690.898, 732.611, 789.485, 835.726, 872.485", \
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
            "0.649188, 0.646142, 0.641187, 0.636025, 0.632399", \
            "0.647083, 0.644027, 0.639042, 0.633879, 0.630263", \
            "0.641808, 0.638752, 0.633797, 0.628639, 0.625034", \
            "0.633971, 0.630885, 0.62594, 0.620788, 0.617122", \
            "0.620983, 0.617772, 0.614092, 0.607459, 0.603669" \
          );
        }
        fall_power (energy_template) {
          index_1 ("53.76, 161.28, 430.08, 860.161, 1720.32");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.85448, 1.85074, 1.84463, 1.83931, 1.83661", \
            "1.84953, 1.84551, 1.83971, 1.83433, 1.83165", \
            "1.83979, 1.83582, 1.82981, 1.81988, 1.81723", \
            "1.817, 1.81335, 1.80737, 1.80198, 1.79943", \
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
            "5825.44, 5946.39, 6176.11, 6501.81, 6929.16", \
            "5829.68, 5950.74, 6180.65, 6506.63, 6934.2", \
            "5944.78, 6065.92, 6295.99, 6622.16, 7049.99", \
            "6189.45, 6310.57, 6540.81, 6867.2, 7295.16", \
            "6723, 6844.31, 7074.88, 7401.5, 7829.74" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("53.6815, 161.044, 429.452, 858.904, 1717.81");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "720.79, 763.369, 834.722, 925.185, 1072.37", \
            "721.507, 764.089, 835.429, 925.853, 1072.95", \
            "722.404, 764.994, 836.297, 926.639, 1073.58", \
            "723.105, 765.762, 836.988, 927.402, 1074.1", \
            "724.385, 766.696, 838.154, 928.419, 1075.24" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("53.6815, 161.044, 429.452, 858.904, 1717.81");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3835.59, 3910.52, 4048.09, 4234.26, 4462.69", \
            "3877.24, 3952.18, 4089.75, 4275.93, 4504.4", \
            "4016.33, 4091.29, 4228.77, 4415.07, 4643.54", \
            "4258.17, 4333.03, 4470.73, 4657.07, 4885.65", \
            "4755.38, 4830.33, 4968.04, 5154.39, 5383.09" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("53.6815, 161.044, 429.452, 858.904, 1717.81");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "450.36, 467.426, 493.894, 523.477, 555.749", \
            "450.481, 467.548, 494.025, 523.609, 555.861", \
            "450.507, 467.541, 494.185, 523.81, 556.12", \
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
            "0.158935, 0.155892, 0.150963, 0.145856, 0.142292", \
            "0.135806, 0.132768, 0.127844, 0.122722, 0.119134", \
            "0.113056, 0.110007, 0.105058, 0.0999009, 0.0962879", \
            "0.0969171, 0.0938476, 0.0888725, 0.0837454, 0.0800825", \
            "0.0801023, 0.0772465, 0.0726206, 0.0678986, 0.0630959" \
          );
        }
        fall_power (energy_template) {
          index_1 ("53.6815, 161.044, 429.452, 858.904, 1717.81");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2.26663, 2.26438, 2.26128, 2.25913, 2.25938", \
            "2.26583, 2.26359, 2.26048, 2.25831, 2.25854", \
            "2.27735, 2.27507, 2.2719, 2.26968, 2.26986", \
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
      capacitance : 2.45422;
      rise_capacitance : 2.45318;
      fall_capacitance : 2.45422;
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
            "78.8209, 95.6337, 138.331, 232.179, 441.778", \
            "112.397, 129.095, 171.616, 265.317, 475.002", \
            "199.016, 215.48, 257.746, 351.201, 560.679", \
            "328.784, 352.251, 397.065, 490.175, 699.42", \
            "531.931, 576.658, 658.417, 769.558, 978.254" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.257, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "67.8316, 90.073, 147.265, 274.359, 560.32", \
            "67.824, 90.0726, 147.265, 274.358, 560.32", \
            "74.9037, 93.1131, 147.274, 274.354, 560.321", \
            "120.591, 128.803, 164.253, 275.374, 560.337", \
            "231.942, 241.785, 258.095, 321.491, 562.765" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.257, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "23.0162, 23.9573, 26.2904, 31.4414, 43.0039", \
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
            "4.40254, 5.27595, 7.77485, 14.2291, 29.0248", \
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
            "0.520552, 0.523807, 0.529417, 0.536343, 0.54309", \
            "0.510885, 0.51386, 0.518775, 0.52504, 0.532556", \
            "0.504436, 0.507006, 0.510636, 0.515976, 0.522517", \
            "0.502111, 0.504061, 0.507306, 0.511042, 0.516227", \
            "0.504403, 0.504912, 0.505942, 0.509112, 0.512142" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.016, 84.0481, 224.128, 448.257, 896.513");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "-0.035309, -0.032775, -0.0303823, -0.0285198, -0.0273383", \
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
      /* rise_capacitance with A1&!S, fall_capacitance with A1&!S */
      capacitance : 5.86918;
      rise_capacitance : 5.86918;
      fall_capacitance : 5.86659;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 6.03563;
      rise_capacitance : 6.03563;
      fall_capacitance : 6.03075;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.38998;
      rise_capacitance : 5.38918;
      fall_capacitance : 5.38998;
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
            "318.674, 335.391, 377.889, 471.508, 681.062", \
            "343.62, 360.333, 402.825, 496.432, 705.979", \
            "423.13, 439.787, 482.278, 575.837, 785.363", \
            "562.268, 578.974, 621.353, 714.897, 924.396", \
            "848.575, 865.209, 907.476, 1000.91, 1210.29" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "68.6799, 90.7892, 147.81, 274.793, 560.721", \
            "68.6907, 90.7914, 147.81, 274.795, 560.726", \
            "68.759, 90.835, 147.804, 274.791, 560.726", \
            "68.6889, 90.8029, 147.901, 274.832, 560.718", \
            "68.776, 90.8404, 147.839, 274.856, 560.715" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "231.975, 236.918, 246.089, 259.119, 277.603", \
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
            "28.3313, 29.9417, 32.9758, 37.9505, 48.4941", \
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
            "0.136093, 0.139017, 0.144195, 0.150106, 0.157003", \
            "0.126032, 0.129147, 0.134093, 0.140014, 0.146937", \
            "0.114109, 0.117326, 0.121949, 0.127575, 0.134394", \
            "0.10684, 0.109999, 0.115797, 0.121033, 0.127191", \
            "0.103861, 0.106501, 0.110852, 0.116603, 0.121951" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.52093, 1.52505, 1.53183, 1.53893, 1.54277", \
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
            "325.325, 342.039, 384.536, 478.151, 687.698", \
            "347.247, 363.955, 406.443, 500.049, 709.588", \
            "425.421, 442.096, 484.556, 578.153, 787.637", \
            "564.273, 580.905, 623.289, 716.878, 926.334", \
            "850.473, 867.13, 909.41, 1002.9, 1212.23" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.162");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "68.6814, 90.79, 147.811, 274.794, 560.725", \
            "68.6769, 90.7914, 147.81, 274.796, 560.726", \
            "68.7198, 90.8341, 147.826, 274.783, 560.726", \
            "68.749, 90.8485, 147.862, 274.784, 560.71", \
            "68.8167, 90.8848, 147.882, 274.829, 560.77" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.162");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "225.173, 230.116, 239.286, 252.313, 270.797", \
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
            "28.3328, 29.9416, 32.977, 37.9551, 48.4991", \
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
            "0.299635, 0.302519, 0.307609, 0.313631, 0.320488", \
            "0.290977, 0.293855, 0.298845, 0.304717, 0.311685", \
            "0.279373, 0.283025, 0.287451, 0.293307, 0.299621", \
            "0.273288, 0.275739, 0.281619, 0.287226, 0.293299", \
            "0.270465, 0.272527, 0.277358, 0.283104, 0.288378" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.581, 897.162");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.35938, 1.36324, 1.37009, 1.37687, 1.38051", \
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
            "420.957, 437.671, 480.163, 573.773, 783.313", \
            "451.921, 468.627, 511.121, 604.728, 814.268", \
            "534.845, 551.511, 593.98, 687.564, 897.107", \
            "670.32, 687.01, 729.458, 823.049, 1032.56", \
            "943.569, 960.298, 1002.69, 1096.32, 1305.79" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.582, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "68.6822, 90.7916, 147.811, 274.794, 560.723", \
            "68.6855, 90.7904, 147.813, 274.794, 560.726", \
            "68.7554, 90.7946, 147.812, 274.784, 560.726", \
            "68.7058, 90.8298, 147.875, 274.8, 560.745", \
            "68.7497, 90.8154, 147.954, 274.847, 560.771" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.582, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "402.911, 407.846, 417.01, 430.033, 448.519", \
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
            "28.3337, 29.9418, 32.9826, 37.9564, 48.5008", \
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
            "1.3173, 1.32015, 1.32514, 1.33115, 1.33795", \
            "1.30237, 1.30509, 1.31017, 1.31621, 1.323", \
            "1.28983, 1.29282, 1.29724, 1.30341, 1.31022", \
            "1.28011, 1.28302, 1.28854, 1.29369, 1.30066", \
            "1.27115, 1.27449, 1.27859, 1.28579, 1.29129" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.0363, 84.109, 224.291, 448.582, 897.163");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2.33875, 2.34256, 2.3492, 2.35588, 2.35998", \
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
