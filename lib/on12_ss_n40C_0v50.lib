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
    cell_leakage_power : 0.000107553;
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
      value : 7.80625e-05;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.000137043;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 7.80625e-05;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.000137043;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 7.80625e-05;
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
      capacitance : 5.61808;
      rise_capacitance : 5.61808;
      fall_capacitance : 5.61722;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 5.78394;
      rise_capacitance : 5.78365;
      fall_capacitance : 5.78394;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.1235;
      rise_capacitance : 5.12304;
      fall_capacitance : 5.1235;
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
            "33499.2, 35683.7, 41281.9, 53668.4, 81448", \
            "37780.8, 39963.4, 45565.5, 57953.9, 85743.9", \
            "49946.9, 52140.1, 57734.8, 70120.1, 97912.6", \
            "70475.9, 72661.2, 78255.9, 90646.9, 118433", \
            "112341, 114512, 120102, 132481, 160269" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "9327.78, 12296.4, 19959.5, 37004.4, 75356", \
            "9324.54, 12295.5, 19960.4, 37003.3, 75355.3", \
            "9325.9, 12295.4, 19961.2, 37005.6, 75356.8", \
            "9343.2, 12291.7, 19965.4, 37002.1, 75357.6", \
            "9327.95, 12295, 19975.2, 37013.6, 75356.7" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "25738.6, 26141.9, 26929.5, 28014.5, 29327.8", \
            "30884.8, 31287.8, 32079.2, 33153.2, 34484.2", \
            "43956.6, 44396.3, 45168.1, 46222.5, 47537.8", \
            "65012.4, 65457.8, 66249.8, 67316.7, 68629.5", \
            "107200, 107634, 108451, 109532, 110848" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3048.68, 3145.91, 3322.59, 3567.21, 3832.4", \
            "3049.94, 3152.97, 3340.72, 3581.56, 3816.96", \
            "3030.19, 3168.15, 3335.74, 3593.68, 3848.54", \
            "3031.54, 3173.74, 3357.4, 3564.38, 3824.45", \
            "3067.2, 3165.93, 3379.58, 3563.4, 3818.15" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.166201, 0.168216, 0.170947, 0.174287, 0.178472", \
            "0.160841, 0.162539, 0.165964, 0.169369, 0.173484", \
            "0.15356, 0.155315, 0.158895, 0.161885, 0.16578", \
            "0.147414, 0.149138, 0.152147, 0.155892, 0.159467", \
            "0.141003, 0.142614, 0.145249, 0.149924, 0.152354" \
          );
        }
        fall_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.4557, 1.45639, 1.46063, 1.46272, 1.46348", \
            "1.44623, 1.44892, 1.45342, 1.45461, 1.45535", \
            "1.43977, 1.44112, 1.44429, 1.44674, 1.44873", \
            "1.43342, 1.43497, 1.43745, 1.44007, 1.44286", \
            "1.42612, 1.42774, 1.42974, 1.43249, 1.4358" \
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
            "34034.8, 36223.2, 41820, 54157.6, 82018.2", \
            "38068.8, 40255.7, 45857.5, 58238.2, 86015.7", \
            "50173.1, 52358.7, 57951.6, 70339.8, 98129.4", \
            "70680, 72857.5, 78448.3, 90833.9, 118625", \
            "112521, 114700, 120286, 132672, 160452" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "9327.84, 12296.4, 19959.9, 37002.7, 75356.8", \
            "9324.74, 12295.3, 19960.5, 37003.4, 75355.7", \
            "9330.81, 12289.7, 19962.4, 37002.9, 75357.3", \
            "9325.31, 12292.3, 19956.6, 37005.5, 75356.7", \
            "9322.69, 12293.9, 19968.5, 37013.5, 75357.1" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "25547.8, 25970.7, 26752.3, 27809.6, 29124.4", \
            "30735.6, 31160.7, 31955.8, 33015.3, 34324.3", \
            "43874.8, 44316.5, 45085.1, 46177.6, 47477", \
            "64957.7, 65387.3, 66140, 67251.6, 68546.7", \
            "107147, 107609, 108374, 109479, 110784" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3049.98, 3164.97, 3355.3, 3589.3, 3843.62", \
            "3048.56, 3139.83, 3344.89, 3587.75, 3849.37", \
            "3039.44, 3170.49, 3368.94, 3575.46, 3834.57", \
            "3049.79, 3173.85, 3343.7, 3565.34, 3836.1", \
            "3066.46, 3190.86, 3360.79, 3562.25, 3827.95" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.30285, 0.304971, 0.307626, 0.311106, 0.315236", \
            "0.298671, 0.300484, 0.303699, 0.306719, 0.310909", \
            "0.291565, 0.293245, 0.29677, 0.299805, 0.303485", \
            "0.285636, 0.287357, 0.290477, 0.293817, 0.297557", \
            "0.279412, 0.281096, 0.283611, 0.288426, 0.290821" \
          );
        }
        fall_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.31898, 1.3197, 1.3226, 1.32531, 1.32712", \
            "1.30977, 1.3116, 1.31454, 1.31745, 1.31846", \
            "1.30189, 1.30358, 1.30616, 1.30909, 1.31113", \
            "1.29526, 1.29677, 1.29883, 1.30169, 1.30419", \
            "1.28816, 1.28893, 1.29086, 1.29473, 1.29715" \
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
            "46114.1, 48300.2, 53896.1, 66274.7, 94068.7", \
            "50964.5, 53147.9, 58742.5, 71128.6, 98928", \
            "63468.5, 65651.4, 71244.1, 83626.9, 111424", \
            "83629.8, 85818.1, 91407.3, 103803, 131593", \
            "124125, 126309, 131906, 144298, 172082" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "9327.9, 12296.4, 19959.7, 37002.3, 75356.1", \
            "9325.44, 12295.2, 19960.2, 37003.2, 75355.7", \
            "9331.62, 12295.7, 19960.9, 37003.7, 75355.7", \
            "9336.18, 12290.8, 19965.6, 37002.7, 75355.4", \
            "9337.32, 12295.9, 19971.6, 37013.9, 75356" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "46889.3, 47298.2, 48088.1, 49149.9, 50471", \
            "51955.6, 52384.9, 53170.5, 54224.8, 55546.4", \
            "64990.2, 65420.3, 66211.3, 67257.8, 68575.9", \
            "85990.7, 86425.2, 87223.4, 88280.1, 89589.9", \
            "128169, 128612, 129379, 130481, 131758" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3049.02, 3143.71, 3319.59, 3573.55, 3848.97", \
            "3031.16, 3166, 3341.68, 3576.44, 3849.69", \
            "3027.11, 3159, 3366.66, 3570.6, 3844.97", \
            "3028.39, 3153.53, 3337.57, 3589.31, 3844.64", \
            "3021.36, 3159.43, 3313.74, 3553.48, 3850.51" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.29454, 1.29657, 1.29921, 1.30269, 1.30677", \
            "1.28533, 1.28687, 1.29029, 1.29346, 1.29752", \
            "1.27565, 1.27735, 1.28101, 1.28398, 1.28811", \
            "1.26773, 1.26938, 1.27244, 1.27631, 1.2799", \
            "1.25866, 1.26045, 1.26322, 1.26821, 1.27098" \
          );
        }
        fall_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2.24166, 2.24364, 2.24621, 2.24871, 2.24952", \
            "2.23131, 2.23509, 2.23627, 2.24062, 2.24083", \
            "2.22375, 2.22562, 2.22858, 2.23129, 2.23221", \
            "2.2184, 2.22037, 2.2235, 2.22633, 2.22699", \
            "2.21333, 2.21516, 2.21854, 2.22116, 2.22176" \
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
