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
    cell_leakage_power : 0.282937;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.277526;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.289128;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.277193;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.288683;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.277082;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.288795;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.27674;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.288349;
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
      /* rise_capacitance with A1&!S, fall_capacitance with !A1&!S */
      capacitance : 6.66995;
      rise_capacitance : 6.66526;
      fall_capacitance : 6.66995;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 6.83593;
      rise_capacitance : 6.83593;
      fall_capacitance : 6.83484;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.74534;
      rise_capacitance : 5.74534;
      fall_capacitance : 5.74528;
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
          index_1 ("28.0363, 84.1089, 224.29, 448.581, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "263.161, 279.913, 322.188, 416.172, 625.91", \
            "291.839, 308.544, 351.063, 444.775, 654.391", \
            "376.725, 393.436, 435.953, 529.653, 739.226", \
            "520.575, 537.255, 579.788, 673.477, 882.988", \
            "810.493, 827.192, 869.619, 963.177, 1172.56" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.0363, 84.1089, 224.29, 448.581, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "68.426, 90.625, 147.719, 274.765, 560.728", \
            "68.4503, 90.6384, 147.715, 274.763, 560.72", \
            "68.4243, 90.6576, 147.729, 274.791, 560.727", \
            "68.4446, 90.6615, 147.79, 274.802, 560.707", \
            "68.5181, 90.6736, 147.907, 274.843, 560.735" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.0363, 84.1089, 224.29, 448.581, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "233.023, 238.096, 247.198, 260.383, 278.906", \
            "266.833, 271.819, 280.903, 294.09, 312.664", \
            "358.112, 362.747, 372.166, 385.002, 403.744", \
            "502.196, 507.28, 516.277, 529.176, 548.181", \
            "788.319, 793.151, 802.398, 815.594, 834.592" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("28.0363, 84.1089, 224.29, 448.581, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "28.8318, 30.1827, 33.2209, 38.4816, 48.7997", \
            "28.7325, 30.5042, 33.5136, 38.6509, 49.169", \
            "28.9132, 30.1402, 33.5823, 38.6921, 48.8229", \
            "28.9674, 30.6169, 33.9077, 38.6604, 49.1636", \
            "29.4995, 31.1751, 34.0961, 39.0276, 49.4508" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("28.0363, 84.1089, 224.29, 448.581, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "-0.031098, -0.026676, -0.022326, -0.0164461, -0.00830617", \
            "-0.0412663, -0.0382333, -0.0339478, -0.0273378, -0.0195729", \
            "-0.0539775, -0.0503262, -0.045948, -0.0403522, -0.0329773", \
            "-0.0617608, -0.0588863, -0.0530353, -0.0479804, -0.0416505", \
            "-0.0664924, -0.0647194, -0.0591699, -0.052275, -0.0491801" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.0363, 84.1089, 224.29, 448.581, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.69217, 1.69405, 1.7, 1.70919, 1.71412", \
            "1.67987, 1.6843, 1.69141, 1.69762, 1.70214", \
            "1.67033, 1.67391, 1.68007, 1.68862, 1.69184", \
            "1.66162, 1.66461, 1.67054, 1.67678, 1.6821", \
            "1.65312, 1.65522, 1.66107, 1.66747, 1.6741" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("28.0363, 84.1089, 224.29, 448.581, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "267.984, 284.645, 327.298, 420.949, 630.834", \
            "294.535, 311.262, 353.833, 447.476, 657.098", \
            "378.434, 395.142, 437.698, 531.328, 740.903", \
            "521.976, 538.689, 581.25, 674.883, 884.388", \
            "812.056, 828.641, 871.076, 964.615, 1173.98" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.0363, 84.1089, 224.29, 448.581, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "68.4356, 90.5978, 147.725, 274.774, 560.723", \
            "68.4062, 90.6395, 147.741, 274.784, 560.729", \
            "68.4508, 90.6516, 147.738, 274.787, 560.729", \
            "68.4315, 90.6476, 147.694, 274.765, 560.739", \
            "68.5158, 90.6661, 147.842, 274.794, 560.729" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.0363, 84.1089, 224.29, 448.581, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "225.628, 230.606, 239.697, 252.824, 271.366", \
            "262.858, 267.767, 276.886, 290.024, 308.631", \
            "355.575, 360.659, 369.564, 382.689, 401.244", \
            "500.572, 505.397, 514.426, 527.855, 546.495", \
            "787.114, 792.312, 801.44, 814.341, 833.484" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("28.0363, 84.1089, 224.29, 448.581, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "28.8178, 30.1523, 33.4902, 38.4454, 48.9326", \
            "28.8341, 30.1471, 33.559, 38.2629, 49.1675", \
            "28.9251, 30.5739, 33.6293, 38.4905, 48.9827", \
            "29.026, 30.4144, 33.6444, 38.768, 49.3895", \
            "29.7608, 31.3655, 33.9513, 38.9747, 49.3457" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("28.0363, 84.1089, 224.29, 448.581, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.141878, 0.145709, 0.150573, 0.157418, 0.164698", \
            "0.133671, 0.136773, 0.141754, 0.147424, 0.154849", \
            "0.121472, 0.124063, 0.129685, 0.136059, 0.141884", \
            "0.114437, 0.117318, 0.122933, 0.128253, 0.134659", \
            "0.109594, 0.112968, 0.117991, 0.123182, 0.127662" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.0363, 84.1089, 224.29, 448.581, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.51951, 1.52317, 1.52993, 1.53705, 1.54121", \
            "1.50678, 1.51116, 1.51807, 1.52456, 1.52813", \
            "1.49505, 1.49921, 1.50634, 1.51335, 1.51721", \
            "1.48635, 1.48979, 1.49564, 1.50204, 1.50774", \
            "1.47753, 1.4809, 1.48595, 1.4925, 1.49892" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("28.0363, 84.1088, 224.29, 448.58, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "328.393, 345.126, 387.67, 481.385, 690.995", \
            "360.841, 377.575, 420.141, 513.854, 723.457", \
            "445.564, 462.283, 504.842, 598.55, 808.165", \
            "582.923, 599.642, 642.219, 735.933, 945.517", \
            "858.74, 875.469, 918.032, 1011.74, 1221.23" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("28.0363, 84.1088, 224.29, 448.58, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "68.4225, 90.6396, 147.716, 274.78, 560.722", \
            "68.4311, 90.6178, 147.725, 274.786, 560.724", \
            "68.4388, 90.6453, 147.732, 274.784, 560.73", \
            "68.427, 90.6365, 147.758, 274.793, 560.742", \
            "68.4447, 90.5897, 147.92, 274.839, 560.732" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("28.0363, 84.1088, 224.29, 448.58, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "419.075, 424.084, 433.176, 446.198, 464.79", \
            "451.9, 456.779, 465.951, 479.117, 497.648", \
            "538.018, 542.75, 552.055, 565.063, 583.742", \
            "677.548, 682.42, 691.455, 704.479, 723.195", \
            "956.769, 961.391, 970.897, 983.754, 1002.41" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("28.0363, 84.1088, 224.29, 448.58, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "28.5775, 30.1325, 33.4972, 38.2485, 48.8976", \
            "28.8788, 30.3563, 33.5852, 38.5923, 49.1715", \
            "28.8945, 30.1688, 33.598, 38.6535, 49.4549", \
            "28.8977, 30.4459, 33.6831, 38.6157, 49.003", \
            "28.8536, 30.2632, 33.6602, 38.6225, 49.0059" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("28.0363, 84.1088, 224.29, 448.58, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.29793, 1.30064, 1.30672, 1.3122, 1.3193", \
            "1.28277, 1.28599, 1.29091, 1.29749, 1.3039", \
            "1.26853, 1.27225, 1.27695, 1.28256, 1.28967", \
            "1.25684, 1.25979, 1.26579, 1.27114, 1.27795", \
            "1.2463, 1.24782, 1.25519, 1.2603, 1.26678" \
          );
        }
        fall_power (energy_template) {
          index_1 ("28.0363, 84.1088, 224.29, 448.58, 897.161");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2.51877, 2.52311, 2.52867, 2.53735, 2.54041", \
            "2.50418, 2.50848, 2.51432, 2.52186, 2.52544", \
            "2.49337, 2.4969, 2.50442, 2.51184, 2.51552", \
            "2.48848, 2.49265, 2.4992, 2.5059, 2.50971", \
            "2.48497, 2.48915, 2.4961, 2.50257, 2.50655" \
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
