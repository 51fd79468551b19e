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
  cell (on12_gdimux2_1) {
    area : 26.2752;
    cell_leakage_power : 0.000283248;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.000163335;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.00026693;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.000950355;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.000112215;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.000198626;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.000267256;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.000198626;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.000108637;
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
      capacitance : 8.85963;
      rise_capacitance : 8.85963;
      fall_capacitance : 4.88516;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 9.52491;
      rise_capacitance : 6.25751;
      fall_capacitance : 9.52491;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 7.8065;
      rise_capacitance : 7.8065;
      fall_capacitance : 7.74438;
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
          index_1 ("40732.5, 122198, 325860, 651720, 1.30344e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "64061.7, 66251, 71853.2, 84249, 112054", \
            "121760, 123968, 129579, 141980, 169773", \
            "262526, 264739, 270296, 282674, 310461", \
            "460951, 463148, 468758, 481136, 508921", \
            "807492, 809902, 815669, 828078, 855827" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("40732.5, 122198, 325860, 651720, 1.30344e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "9416, 12382.9, 20044.1, 37085.3, 75435.7", \
            "9445.01, 12417.8, 20064, 37087.6, 75434.2", \
            "9578.92, 12446.6, 20102.2, 37110.6, 75443.8", \
            "10183.1, 12937.4, 20366.7, 37317.4, 75593.8", \
            "12457, 14724, 21540.4, 37857.4, 75967.2" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("40732.5, 122198, 325860, 651720, 1.30344e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "5.39109e+06, 5.48975e+06, 5.67522e+06, 5.93122e+06, 6.24666e+06", \
            "5.37778e+06, 5.47645e+06, 5.66191e+06, 5.9179e+06, 6.23334e+06", \
            "5.36273e+06, 5.46141e+06, 5.64684e+06, 5.90286e+06, 6.21828e+06", \
            "5.35727e+06, 5.45594e+06, 5.64144e+06, 5.89738e+06, 6.21285e+06", \
            "5.37575e+06, 5.47444e+06, 5.65988e+06, 5.9158e+06, 6.23143e+06" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("40732.5, 122198, 325860, 651720, 1.30344e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "656182, 685212, 729657, 774654, 814263", \
            "656177, 685216, 729642, 774644, 814245", \
            "656102, 685253, 729648, 774658, 814250", \
            "656185, 685072, 729466, 774614, 814206", \
            "656657, 685487, 729992, 775055, 814609" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("40732.5, 122198, 325860, 651720, 1.30344e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.00865823, 0.010423, 0.0126673, 0.0163578, 0.0210042", \
            "0.00852805, -0.000581654, -0.0179435, 0.00880366, 0.0136497", \
            "-0.0151661, -0.0141226, -0.00897621, -0.0100006, -0.00566414", \
            "-0.0281028, -0.0211762, -0.0204204, -0.0142497, -0.0219033", \
            "-0.0340519, -0.0370093, -0.0270955, -0.0240798, -0.0223684" \
          );
        }
        fall_power (energy_template) {
          index_1 ("40732.5, 122198, 325860, 651720, 1.30344e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2.6305, 2.62442, 2.61394, 2.60131, 2.58861", \
            "2.68086, 2.67483, 2.66442, 2.65195, 2.6395", \
            "2.80158, 2.7957, 2.78539, 2.77317, 2.76112", \
            "2.98744, 2.98157, 2.97144, 2.95935, 2.94766", \
            "3.32789, 3.32212, 3.31232, 3.30022, 3.28904" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("6124.08, 18372.2, 48992.6, 97985.2, 195970");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "797548, 810335, 833884, 866798, 911897", \
            "794180, 806966, 830514, 863428, 908523", \
            "787878, 800671, 824218, 857129, 902226", \
            "780400, 793166, 816713, 849618, 894719", \
            "769733, 782530, 806069, 839009, 884120" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("6124.08, 18372.2, 48992.6, 97985.2, 195970");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "82066.3, 84726.3, 90048.7, 99569.9, 122261", \
            "82052.6, 84715.7, 90039.8, 99561.2, 122252", \
            "82048.2, 84704.3, 90026.9, 99548.2, 122259", \
            "82052.7, 84705, 90051.1, 99596.4, 122313", \
            "82135.1, 84824.2, 90109.4, 99680, 122373" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("6124.08, 18372.2, 48992.6, 97985.2, 195970");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "375869, 385008, 401922, 425885, 458605", \
            "378770, 387894, 404774, 428705, 461380", \
            "395542, 404661, 421533, 445446, 478086", \
            "427074, 436187, 453060, 476959, 509577", \
            "494639, 503747, 520613, 544511, 577106" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("6124.08, 18372.2, 48992.6, 97985.2, 195970");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "59357.5, 61579.8, 66151.2, 74098, 86606", \
            "59302.5, 61521.5, 66085.1, 74015.1, 86486.8", \
            "59250.4, 61462.7, 66028.1, 73959.6, 86392.2", \
            "59275.1, 61499.5, 66065, 73957.4, 86372.9", \
            "59285.4, 61480.1, 66055, 73918.1, 86315.9" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("6124.08, 18372.2, 48992.6, 97985.2, 195970");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.516166, 0.516889, 0.518371, 0.520596, 0.523494", \
            "0.515286, 0.516014, 0.5175, 0.51972, 0.522604", \
            "0.512766, 0.513524, 0.515011, 0.517181, 0.520059", \
            "0.509118, 0.509726, 0.511027, 0.513337, 0.516206", \
            "0.50222, 0.503053, 0.5062, 0.507225, 0.509823" \
          );
        }
        fall_power (energy_template) {
          index_1 ("6124.08, 18372.2, 48992.6, 97985.2, 195970");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.80728, 1.80827, 1.81021, 1.81304, 1.81667", \
            "1.77598, 1.78606, 1.80266, 1.80531, 1.80793", \
            "1.77253, 1.77353, 1.77545, 1.77829, 1.78206", \
            "1.77956, 1.781, 1.78256, 1.78552, 1.78892", \
            "1.76336, 1.76404, 1.76628, 1.76881, 1.77278" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("40724.1, 122172, 325793, 651586, 1.30317e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "840306, 853089, 876628, 909533, 954626", \
            "892738, 905489, 929036, 961939, 1.00706e+06", \
            "1.03246e+06, 1.04526e+06, 1.0688e+06, 1.10174e+06, 1.14685e+06", \
            "1.25748e+06, 1.27027e+06, 1.29384e+06, 1.32675e+06, 1.37189e+06", \
            "1.70299e+06, 1.71578e+06, 1.73937e+06, 1.77231e+06, 1.81746e+06" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("40724.1, 122172, 325793, 651586, 1.30317e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "82002.1, 84669, 89996.2, 99529.7, 122245", \
            "82069.8, 84748.3, 90091.6, 99627.5, 122330", \
            "82132.5, 84819.4, 90098.4, 99677.8, 122374", \
            "82206.1, 84844.5, 90184.4, 99656.2, 122338", \
            "82321.6, 84950, 90259.8, 99720.6, 122329" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("40724.1, 122172, 325793, 651586, 1.30317e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "5.41945e+06, 5.51811e+06, 5.70364e+06, 5.95962e+06, 6.27503e+06", \
            "5.47471e+06, 5.57334e+06, 5.75883e+06, 6.01482e+06, 6.33022e+06", \
            "5.61455e+06, 5.71329e+06, 5.89873e+06, 6.15471e+06, 6.47013e+06", \
            "5.84027e+06, 5.9389e+06, 6.12431e+06, 6.38044e+06, 6.69572e+06", \
            "6.2954e+06, 6.39408e+06, 6.58054e+06, 6.83548e+06, 7.15124e+06" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("40724.1, 122172, 325793, 651586, 1.30317e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "656180, 685210, 729655, 774654, 814261", \
            "656192, 685215, 729639, 774642, 814246", \
            "656118, 685228, 729640, 774650, 814241", \
            "656130, 685096, 729608, 774491, 814363", \
            "656618, 685573, 729952, 774863, 814692" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("40724.1, 122172, 325793, 651586, 1.30317e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.0701809, 0.0709057, 0.0723895, 0.0745372, 0.0773948", \
            "0.0549826, 0.0559464, 0.0573633, 0.0589909, 0.0616985", \
            "0.0386176, 0.0401464, 0.0409777, 0.0430353, 0.045938", \
            "0.0262536, 0.0271379, 0.0298447, 0.0337723, 0.0337849", \
            "0.0139843, 0.0158841, 0.0167775, 0.0195651, 0.0211127" \
          );
        }
        fall_power (energy_template) {
          index_1 ("40724.1, 122172, 325793, 651586, 1.30317e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3.01513, 3.00918, 2.99845, 2.98591, 2.97323", \
            "3.04951, 3.04356, 3.03308, 3.02055, 3.00814", \
            "3.13387, 3.12797, 3.11767, 3.10533, 3.09316", \
            "3.26586, 3.25994, 3.24973, 3.23766, 3.2258", \
            "3.51509, 3.50918, 3.49924, 3.48714, 3.47561" \
          );
        }
      }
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
      capacitance : 2.3099;
      rise_capacitance : 2.3099;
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
          index_1 ("3767.01, 11301, 30136.1, 60272.1, 120544");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "10427.3, 12624.1, 18234.4, 30632.3, 58434.3", \
            "15585.4, 17777.3, 23380.4, 35769.6, 63562.7", \
            "28674.4, 30855.8, 36445.9, 48824.1, 76609.2", \
            "49681.6, 51894.3, 57462.8, 69827.5, 97597.6", \
            "88489.7, 92394.1, 99554.8, 111951, 139686" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("3767.01, 11301, 30136.1, 60272.1, 120544");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "9290, 12273, 19943.3, 36988.6, 75340.5", \
            "9288.94, 12273, 19943.6, 36988.5, 75340.4", \
            "9381.64, 12278.9, 19943.4, 36988.4, 75340.4", \
            "11705.7, 13786.2, 20265.9, 36992.2, 75337.5", \
            "20704.5, 21614.8, 25113, 38154.4, 75340.2" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("3767.01, 11301, 30136.1, 60272.1, 120544");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2325.16, 2407.69, 2559.39, 2765.11, 3017.85", \
            "5824.2, 6071.01, 6518.84, 7117.28, 7841.36", \
            "12838.3, 13501, 14693.3, 16268.1, 18150.1", \
            "21912, 23246.6, 25636.1, 28772.7, 32495.2", \
            "36350.8, 39040.6, 43836.1, 50098.7, 57490.5" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("3767.01, 11301, 30136.1, 60272.1, 120544");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "417.191, 439.424, 473.739, 510.231, 554.362", \
            "1256.27, 1310.67, 1393.65, 1480.14, 1561.98", \
            "3406.57, 3524.46, 3701.47, 3883.03, 4050.91", \
            "6919.49, 7121.81, 7421.94, 7724.21, 7998.84", \
            "14070.9, 14413.4, 14918.3, 15420, 15865.4" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("3767.01, 11301, 30136.1, 60272.1, 120544");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.497725, 0.49939, 0.502245, 0.505881, 0.510099", \
            "0.492339, 0.493914, 0.496419, 0.499685, 0.503563", \
            "0.487816, 0.489512, 0.491897, 0.494618, 0.4986", \
            "0.485252, 0.486148, 0.488343, 0.491109, 0.494371", \
            "0.482604, 0.48356, 0.48615, 0.488756, 0.490798" \
          );
        }
        fall_power (energy_template) {
          index_1 ("3767.01, 11301, 30136.1, 60272.1, 120544");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "-0.0240889, -0.0234926, -0.0225219, -0.0219174, -0.0217133", \
            "-0.0279522, -0.0266764, -0.0248923, -0.0233659, -0.0223643", \
            "-0.0324662, -0.0309854, -0.0285446, -0.025937, -0.0238577", \
            "-0.0356158, -0.0342108, -0.031757, -0.0287313, -0.0258013", \
            "-0.0384145, -0.0371494, -0.0348906, -0.0319272, -0.028546" \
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
      capacitance : 5.61741;
      rise_capacitance : 5.61741;
      fall_capacitance : 5.61521;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 5.78335;
      rise_capacitance : 5.78335;
      fall_capacitance : 5.78269;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.12294;
      rise_capacitance : 5.12252;
      fall_capacitance : 5.12294;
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
            "33547.5, 35736.7, 41335.5, 53723.8, 81517.1", \
            "37809, 39997.9, 45596.5, 57985, 85777.8", \
            "49967.3, 52154.3, 57750.9, 70131.1, 97926.5", \
            "70475.9, 72661.2, 78255.9, 90646.9, 118433", \
            "112341, 114512, 120102, 132481, 160269" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "9323.85, 12297.8, 19960, 37003.8, 75356", \
            "9323.69, 12297.6, 19959.8, 37003.6, 75356.4", \
            "9330.17, 12292, 19958.8, 37003.6, 75356.3", \
            "9343.2, 12291.7, 19965.4, 37002.1, 75357.6", \
            "9327.95, 12295, 19975.2, 37013.6, 75356.7" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "25738.7, 26171, 26959, 28023.9, 29342.2", \
            "30893.3, 31326, 32114, 33179.5, 34498", \
            "43993.7, 44426.3, 45214.3, 46279.6, 47599.2", \
            "65051.1, 65484, 66273.6, 67341.1, 68662.8", \
            "107264, 107700, 108492, 109564, 110888" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2989.76, 3105.95, 3297.65, 3527.9, 3791.3", \
            "2990.35, 3105.83, 3298.95, 3528.33, 3791.55", \
            "2992.92, 3110.41, 3301.38, 3529.8, 3790.26", \
            "3004.29, 3120.77, 3310.76, 3536.01, 3793.02", \
            "3027.73, 3141.05, 3324.56, 3543.67, 3797.03" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.166773, 0.168514, 0.171398, 0.174968, 0.179076", \
            "0.161148, 0.162823, 0.166134, 0.169319, 0.17333", \
            "0.153473, 0.15557, 0.158366, 0.161656, 0.165701", \
            "0.147414, 0.149137, 0.152147, 0.155892, 0.159467", \
            "0.141003, 0.142614, 0.145244, 0.149924, 0.15235" \
          );
        }
        fall_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.45444, 1.45624, 1.45943, 1.46195, 1.46253", \
            "1.44739, 1.44933, 1.45226, 1.45509, 1.45611", \
            "1.4406, 1.4425, 1.44516, 1.44818, 1.44987", \
            "1.43424, 1.43561, 1.43796, 1.44085, 1.44353", \
            "1.42676, 1.42823, 1.4305, 1.43338, 1.43664" \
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
            "34173.8, 36362.8, 41961.5, 54349.6, 82142.7", \
            "38135.3, 40323.4, 45921.6, 58311.1, 86103.5", \
            "50186.3, 52372.4, 57968.9, 70354.7, 98138.8", \
            "70680, 72857.5, 78448.3, 90833.9, 118625", \
            "112521, 114700, 120286, 132672, 160452" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "9323.83, 12297.9, 19960, 37003.8, 75356", \
            "9324.1, 12298, 19960.1, 37003.6, 75356.4", \
            "9329.93, 12296.1, 19959, 37003.9, 75356.3", \
            "9325.31, 12292.3, 19956.6, 37005.5, 75356.7", \
            "9322.69, 12293.9, 19968.5, 37013.5, 75357.1" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "25550, 25982.5, 26768.4, 27833.6, 29151.7", \
            "30764.9, 31197.5, 31985.6, 33050.8, 34369.4", \
            "43910.1, 44341.7, 45129.3, 46195.9, 47515.7", \
            "64988.9, 65421.3, 66210.7, 67279.1, 68600.6", \
            "107214, 107650, 108443, 109514, 110838" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2989.13, 3105.51, 3298.04, 3528.32, 3791.53", \
            "2990.65, 3106.38, 3299.02, 3528.77, 3791.66", \
            "2992.15, 3109.57, 3302.83, 3530.39, 3791.56", \
            "3003.91, 3120.01, 3311.59, 3535.93, 3793.64", \
            "3028.14, 3141.09, 3325.08, 3544.76, 3797.32" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.303616, 0.305366, 0.308252, 0.311817, 0.31589", \
            "0.298665, 0.300215, 0.303145, 0.30688, 0.310715", \
            "0.29111, 0.2932, 0.29598, 0.29925, 0.303135", \
            "0.285636, 0.287357, 0.290477, 0.293817, 0.297558", \
            "0.279413, 0.281096, 0.283611, 0.288421, 0.290822" \
          );
        }
        fall_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.31787, 1.3197, 1.32285, 1.32527, 1.32602", \
            "1.30991, 1.31188, 1.31516, 1.31759, 1.31885", \
            "1.30249, 1.30453, 1.30706, 1.31001, 1.31168", \
            "1.29584, 1.29737, 1.29969, 1.30252, 1.30536", \
            "1.28824, 1.28944, 1.29197, 1.2949, 1.29798" \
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
            "46147.1, 48336, 53934.5, 66322.5, 94115.5", \
            "50989.9, 53178.1, 58777.4, 71165.1, 98957.3", \
            "63466.3, 65649.7, 71248.7, 83640.3, 111428", \
            "83625.2, 85816.7, 91408.1, 103798, 131593", \
            "124119, 126308, 131905, 144298, 172086" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "9323.93, 12297.8, 19960.1, 37003.8, 75356", \
            "9323.74, 12298, 19960.4, 37004, 75356.4", \
            "9326.92, 12293.1, 19957, 37003.4, 75356.3", \
            "9343.36, 12292.5, 19965.7, 37004.5, 75356.2", \
            "9337.3, 12295.9, 19971.6, 37013.9, 75358.5" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "46930.3, 47362.6, 48150.6, 49215.2, 50534", \
            "52025.5, 52457.6, 53245.6, 54310.4, 55629.1", \
            "65059.6, 65492.7, 66280.5, 67344.8, 68663.4", \
            "86067.2, 86500.3, 87288, 88352.4, 89670.9", \
            "128233, 128666, 129454, 130518, 131837" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2989.19, 3106.3, 3298.28, 3528.1, 3790.88", \
            "2990.1, 3106.34, 3299.05, 3529, 3791.85", \
            "2990.32, 3107.1, 3298.03, 3527.88, 3790.38", \
            "2990.2, 3107.06, 3298.2, 3527.67, 3790.61", \
            "2990.48, 3107.15, 3297.75, 3528.17, 3790.68" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.2951, 1.29683, 1.29972, 1.30329, 1.30734", \
            "1.2855, 1.28721, 1.29057, 1.29394, 1.29757", \
            "1.27587, 1.27792, 1.28076, 1.28407, 1.28831", \
            "1.26763, 1.26937, 1.27241, 1.27609, 1.27985", \
            "1.25867, 1.26029, 1.2633, 1.26822, 1.27103" \
          );
        }
        fall_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2.24115, 2.24308, 2.24619, 2.24883, 2.24966", \
            "2.23209, 2.23451, 2.23766, 2.23997, 2.24117", \
            "2.2249, 2.22642, 2.22965, 2.23252, 2.23319", \
            "2.21952, 2.22126, 2.22438, 2.22715, 2.22802", \
            "2.21452, 2.21625, 2.21948, 2.22214, 2.22302" \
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
