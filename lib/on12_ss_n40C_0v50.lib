/* on12_ss_n40C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_ss_n40C_0v50) {
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.5;
  operating_conditions (ss_n40C_0v50) {
    process : 1;
    temperature : -40;
    voltage : 0.5;
  }
  default_operating_conditions : ss_n40C_0v50;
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
    cell_leakage_power : 3.67544e-05;
    leakage_power () {
      when : "!A";
      value : 6.72205e-05;
    }
    leakage_power () {
      when : "A";
      value : 6.28835e-06;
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
      capacitance : 2.30984;
      rise_capacitance : 2.30984;
      fall_capacitance : 2.30938;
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
          index_1 ("3767.03, 11301.1, 30136.3, 60272.5, 120545");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "10414.5, 12610.8, 18210.8, 30614.1, 58398.3", \
            "15579.5, 17766, 23369, 35756.2, 63545.9", \
            "28675.5, 30856.3, 36444, 48821.2, 76601.5", \
            "49680.5, 51894.9, 57472.5, 69828.1, 97598.3", \
            "88486.1, 92365.3, 99569.6, 111944, 139685" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("3767.03, 11301.1, 30136.3, 60272.5, 120545");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "9290.69, 12277, 19942, 36988.5, 75340.9", \
            "9289.3, 12274.8, 19941.2, 36987.7, 75340.3", \
            "9410.71, 12283.3, 19946.7, 36986, 75338.9", \
            "11723.7, 13786.1, 20270.7, 36989.1, 75338.6", \
            "20710.6, 21605.2, 25137.7, 38146.7, 75340.2" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("3767.03, 11301.1, 30136.3, 60272.5, 120545");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2322.69, 2399.8, 2552.93, 2759.12, 3010.08", \
            "5812.65, 6061.96, 6498.35, 7098.68, 7832.66", \
            "12793.7, 13464.5, 14669.3, 16215.4, 18081.8", \
            "21876, 23149.6, 25561, 28691.7, 32379.3", \
            "36236.1, 38897.8, 43710.9, 49999.7, 57364.8" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("3767.03, 11301.1, 30136.3, 60272.5, 120545");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "420.143, 445.666, 479.63, 516.74, 560.701", \
            "1266.76, 1326.12, 1401.82, 1501.3, 1579.26", \
            "3443.78, 3573.79, 3761.55, 3894.46, 4086.19", \
            "7009.17, 7127.06, 7514.95, 7798.99, 8050.35", \
            "14198.3, 14548.7, 15040.7, 15465.9, 15929.1" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("3767.03, 11301.1, 30136.3, 60272.5, 120545");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.49775, 0.499655, 0.50244, 0.505721, 0.509988", \
            "0.492409, 0.493924, 0.496794, 0.49987, 0.503762", \
            "0.488131, 0.489482, 0.492417, 0.495108, 0.498479", \
            "0.485092, 0.486138, 0.488423, 0.491094, 0.49394", \
            "0.482624, 0.48356, 0.48573, 0.488706, 0.490807" \
          );
        }
        fall_power (energy_template) {
          index_1 ("3767.03, 11301.1, 30136.3, 60272.5, 120545");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "-0.0243251, -0.0235916, -0.0227091, -0.022073, -0.0217061", \
            "-0.0280669, -0.026847, -0.0249393, -0.0233946, -0.0223491", \
            "-0.0326903, -0.0311348, -0.0293669, -0.0259812, -0.023878", \
            "-0.0356997, -0.0343534, -0.0322192, -0.0288664, -0.0255717", \
            "-0.038726, -0.0375458, -0.0355148, -0.0323358, -0.0290821" \
          );
        }
      }
    }
  }
  cell (on12_mux2_1) {
    area : 20.6448;
    cell_leakage_power : 0.00010842;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.000137043;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 7.80625e-05;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.000137043;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 7.97975e-05;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.000138778;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 7.80625e-05;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.000138778;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 7.97975e-05;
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
      capacitance : 6.39632;
      rise_capacitance : 6.39632;
      fall_capacitance : 6.39342;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with !A0&S */
      capacitance : 6.56263;
      rise_capacitance : 6.56263;
      fall_capacitance : 6.56203;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.4585;
      rise_capacitance : 5.4584;
      fall_capacitance : 5.4585;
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
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "27310.6, 29501.1, 35110.8, 47507.7, 75304.8", \
            "32018.9, 34208.6, 39821.8, 52209.1, 80014.9", \
            "44811.6, 46997.5, 52606.5, 65004.2, 92800.4", \
            "66008.5, 68194.5, 73804.1, 86201.8, 113994", \
            "108778, 110962, 116561, 128962, 156743" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "9306.12, 12293.9, 19957.4, 37005.8, 75356.1", \
            "9307.69, 12289, 19957.7, 37005.7, 75355.8", \
            "9309.69, 12291.1, 19955.6, 37006.4, 75355.6", \
            "9306.18, 12291.2, 19958.5, 37007.4, 75358", \
            "9306.29, 12292.2, 19967.3, 37004.8, 75358.6" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "25763.1, 26174.3, 26954.1, 28047.3, 29361.4", \
            "30909.9, 31325.5, 32115, 33169.6, 34508.4", \
            "44025.3, 44448.8, 45213.4, 46272.7, 47615.8", \
            "65082.9, 65518.6, 66294, 67331.4, 68683.8", \
            "107296, 107734, 108500, 109602, 110882" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3048, 3158.29, 3330.93, 3561.08, 3819.72", \
            "3049.54, 3166.14, 3343.34, 3586.25, 3823.18", \
            "3048.42, 3171.02, 3339.35, 3596.17, 3830.61", \
            "3051.51, 3175.14, 3355.83, 3597.33, 3821.44", \
            "3076.6, 3194.37, 3346.84, 3569.26, 3841.16" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "-0.00408595, -0.00229194, 0.000817066, 0.00417709, 0.00836714", \
            "-0.00937691, -0.00731341, -0.0045464, -0.00111638, 0.00268867", \
            "-0.0172636, -0.0155306, -0.0120901, -0.00895004, -0.00497", \
            "-0.0232709, -0.0215029, -0.0178639, -0.0144839, -0.0110689", \
            "-0.0307757, -0.0291522, -0.0261917, -0.0221116, -0.0193916" \
          );
        }
        fall_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.62741, 1.62816, 1.63231, 1.63457, 1.63528", \
            "1.61854, 1.62056, 1.6232, 1.62612, 1.62742", \
            "1.61131, 1.61305, 1.61597, 1.61893, 1.62102", \
            "1.60566, 1.60718, 1.6098, 1.61214, 1.61511", \
            "1.59831, 1.59982, 1.60192, 1.60501, 1.60804" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "27694.2, 29880.1, 35486.8, 47883, 75659.2", \
            "32193.7, 34382.2, 39992.7, 52382.5, 80171.1", \
            "44945.6, 47132.9, 52745.4, 65142, 92934.1", \
            "66128.6, 68316.1, 73928.5, 86324.8, 114120", \
            "108905, 111090, 116695, 129084, 156872" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "9308.4, 12291.5, 19958.1, 37003.6, 75355.4", \
            "9303.35, 12284.8, 19956.7, 37005.6, 75357.2", \
            "9302.97, 12285.2, 19963.4, 37005.9, 75356.6", \
            "9301.3, 12289.6, 19963.8, 37008.6, 75353.8", \
            "9308.19, 12287.6, 19981.3, 37015.6, 75357.9" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "25534.8, 25979.3, 26742.5, 27808.7, 29142.5", \
            "30742.9, 31181.8, 31972.3, 33032, 34350.3", \
            "43901, 44344.1, 45121.6, 46201.8, 47502.5", \
            "64978.3, 65409.7, 66227, 67244, 68578.4", \
            "107223, 107656, 108436, 109520, 110871" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3035, 3169.23, 3349.82, 3577.14, 3832.21", \
            "3043.48, 3158.81, 3356.56, 3587.28, 3831.07", \
            "3035.67, 3170.37, 3347.75, 3582.84, 3833.74", \
            "3032.25, 3161.67, 3360.67, 3603.06, 3825.4", \
            "3053.27, 3191.08, 3348, 3568.16, 3814.2" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.141711, 0.143676, 0.146446, 0.150016, 0.153986", \
            "0.137912, 0.139774, 0.142839, 0.146034, 0.150054", \
            "0.130594, 0.132378, 0.135884, 0.138919, 0.142329", \
            "0.124233, 0.125938, 0.129466, 0.132741, 0.136411", \
            "0.11709, 0.118575, 0.12175, 0.1254, 0.12847" \
          );
        }
        fall_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.48011, 1.48339, 1.48671, 1.48879, 1.48921", \
            "1.47228, 1.47392, 1.47703, 1.47988, 1.48217", \
            "1.46461, 1.46605, 1.46898, 1.47194, 1.47391", \
            "1.45789, 1.45921, 1.46218, 1.46488, 1.46697", \
            "1.45037, 1.4516, 1.45398, 1.45683, 1.46029" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "35303.2, 37498.8, 43111.6, 55499.8, 83301.1", \
            "40338.8, 42533.3, 48146.9, 60542.7, 88341.1", \
            "53170.8, 55365, 60976.4, 73375.2, 101164", \
            "73819, 76017.7, 81626.7, 94027, 121821", \
            "115261, 117458, 123066, 135474, 163265" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "9311.44, 12293.9, 19961, 37005.5, 75355.9", \
            "9309.72, 12293.6, 19960.1, 37005.9, 75355.9", \
            "9311.51, 12293.7, 19959.8, 37004, 75355.4", \
            "9309.51, 12291.4, 19964, 37007, 75355.1", \
            "9307.37, 12297.5, 19970, 37005.8, 75356.1" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "48805.9, 49243.2, 50017.9, 51093.9, 52428", \
            "53890.1, 54324.1, 55104.1, 56191.6, 57491.6", \
            "66913.8, 67350.4, 68130.1, 69234.8, 70539.5", \
            "87925, 88371.3, 89142.6, 90238.6, 91573.4", \
            "130101, 130545, 131321, 132421, 133746" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3044.28, 3160.48, 3339.16, 3582.72, 3813.58", \
            "3020.72, 3147.95, 3330.61, 3579.61, 3845.44", \
            "3039.97, 3147.71, 3322.51, 3562.59, 3820.87", \
            "3039.5, 3139.07, 3329.17, 3582.7, 3813.59", \
            "3037.29, 3137.16, 3318.89, 3571.86, 3813.06" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.27401, 1.2763, 1.27892, 1.28235, 1.28642", \
            "1.26451, 1.26651, 1.26978, 1.27297, 1.27692", \
            "1.25459, 1.2567, 1.26017, 1.26342, 1.26731", \
            "1.24621, 1.24802, 1.25166, 1.255, 1.2585", \
            "1.23694, 1.2386, 1.24179, 1.24611, 1.24923" \
          );
        }
        fall_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2.41831, 2.41876, 2.42291, 2.42423, 2.42602", \
            "2.40893, 2.41088, 2.41386, 2.41654, 2.41873", \
            "2.40118, 2.40294, 2.40617, 2.4089, 2.40972", \
            "2.39684, 2.39871, 2.40174, 2.40458, 2.40546", \
            "2.39174, 2.39397, 2.39694, 2.39993, 2.40066" \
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
