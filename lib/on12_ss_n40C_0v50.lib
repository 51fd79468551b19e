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
      capacitance : 8.85605;
      rise_capacitance : 8.85605;
      fall_capacitance : 4.87204;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 9.56536;
      rise_capacitance : 6.22789;
      fall_capacitance : 9.56536;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 7.77213;
      rise_capacitance : 7.77213;
      fall_capacitance : 7.73575;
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
            "64020.3, 66216, 71834.6, 84238.5, 112037", \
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
            "9417.2, 12383.2, 20040.5, 37082.9, 75436", \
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
            "5.38813e+06, 5.48709e+06, 5.67244e+06, 5.92841e+06, 6.24372e+06", \
            "5.37482e+06, 5.47365e+06, 5.65918e+06, 5.91502e+06, 6.23061e+06", \
            "5.36085e+06, 5.4595e+06, 5.64498e+06, 5.90091e+06, 6.21638e+06", \
            "5.35607e+06, 5.45474e+06, 5.64019e+06, 5.89609e+06, 6.21159e+06", \
            "5.37575e+06, 5.47444e+06, 5.65988e+06, 5.9158e+06, 6.23143e+06" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("40732.5, 122198, 325860, 651720, 1.30344e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "656350, 685133, 729933, 774985, 814545", \
            "656502, 685535, 730025, 774997, 814432", \
            "656592, 685561, 730101, 774866, 814513", \
            "656582, 685474, 729891, 775088, 814659", \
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
            "0.0151679, 0.00315763, 0.0159069, 0.0164082, 0.0205342", \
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
            "2.62998, 2.62395, 2.61346, 2.60078, 2.58812", \
            "2.68094, 2.6749, 2.66438, 2.65222, 2.63973", \
            "2.80161, 2.79555, 2.78529, 2.77302, 2.76106", \
            "2.98695, 2.981, 2.97097, 2.95878, 2.9472", \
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
            "796950, 809749, 833281, 866201, 911350", \
            "793533, 806321, 829864, 862815, 907540", \
            "787417, 800215, 823749, 856676, 901794", \
            "780219, 793004, 816554, 849498, 894616", \
            "769733, 782530, 806069, 839009, 884120" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("6124.08, 18372.2, 48992.6, 97985.2, 195970");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "82109.5, 84795.3, 90126, 99621, 122368", \
            "82145.9, 84823, 90089.2, 99678.3, 122369", \
            "82104.3, 84804.8, 90119.5, 99671, 122374", \
            "82175.6, 84835.7, 90123.2, 99679.4, 122358", \
            "82135.1, 84824.2, 90109.4, 99680, 122373" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("6124.08, 18372.2, 48992.6, 97985.2, 195970");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "367043, 376169, 391078, 438080, 447633", \
            "390069, 399201, 416113, 418559, 472848", \
            "395806, 404646, 420807, 442698, 477344", \
            "426974, 436086, 452957, 476877, 509480", \
            "494639, 503747, 520613, 544511, 577106" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("6124.08, 18372.2, 48992.6, 97985.2, 195970");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "59342.7, 61440.4, 66044.9, 74294.7, 86414", \
            "59428.3, 61645.6, 66269.7, 73922.6, 86749.2", \
            "59337.1, 61527.2, 66082.2, 73975.5, 86423.2", \
            "59302.7, 61501.5, 66074.7, 73946.3, 86350.4", \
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
            "0.518641, 0.51872, 0.522556, 0.523586, 0.525535", \
            "0.516591, 0.517264, 0.518115, 0.520135, 0.523259", \
            "0.512171, 0.512914, 0.514686, 0.519036, 0.519394", \
            "0.509243, 0.510016, 0.513157, 0.514442, 0.516936", \
            "0.50222, 0.503053, 0.5062, 0.507225, 0.509823" \
          );
        }
        fall_power (energy_template) {
          index_1 ("6124.08, 18372.2, 48992.6, 97985.2, 195970");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.84908, 1.87346, 1.78725, 1.83714, 1.79337", \
            "1.67833, 1.68125, 1.68277, 1.73775, 1.69339", \
            "1.77552, 1.77481, 1.79707, 1.74557, 1.8039", \
            "1.76713, 1.76687, 1.76925, 1.76896, 1.77635", \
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
            "839739, 852518, 876078, 908963, 954096", \
            "892640, 905409, 928968, 961862, 1.00699e+06", \
            "1.03246e+06, 1.04526e+06, 1.0688e+06, 1.10174e+06, 1.14685e+06", \
            "1.25748e+06, 1.27027e+06, 1.29384e+06, 1.32675e+06, 1.37189e+06", \
            "1.70299e+06, 1.71578e+06, 1.73937e+06, 1.77231e+06, 1.81746e+06" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("40724.1, 122172, 325793, 651586, 1.30317e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "82119.3, 84761.1, 90125.3, 99599.6, 122338", \
            "82124.3, 84762.1, 90137.2, 99619.1, 122350", \
            "82132.5, 84819.4, 90098.4, 99677.8, 122374", \
            "82206.1, 84844.5, 90184.4, 99656.2, 122338", \
            "82321.6, 84950, 90259.8, 99720.6, 122329" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("40724.1, 122172, 325793, 651586, 1.30317e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "5.41639e+06, 5.51486e+06, 5.70015e+06, 5.95605e+06, 6.27156e+06", \
            "5.4717e+06, 5.57054e+06, 5.75582e+06, 6.01189e+06, 6.32718e+06", \
            "5.6119e+06, 5.71096e+06, 5.89609e+06, 6.15219e+06, 6.46724e+06", \
            "5.83889e+06, 5.93771e+06, 6.12328e+06, 6.37912e+06, 6.6943e+06", \
            "6.2954e+06, 6.39408e+06, 6.58054e+06, 6.83548e+06, 7.15124e+06" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("40724.1, 122172, 325793, 651586, 1.30317e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "656088, 685364, 729999, 774927, 814606", \
            "656358, 685420, 729913, 774882, 814600", \
            "656352, 685164, 730022, 775059, 814671", \
            "656391, 685281, 729760, 775080, 814694", \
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
            "0.0723258, 0.0727117, 0.07629, 0.0792976, 0.0793953", \
            "0.0551321, 0.056246, 0.0569133, 0.059486, 0.0615636", \
            "0.0386176, 0.0401464, 0.0409777, 0.0430353, 0.045938", \
            "0.0262536, 0.0271379, 0.0298447, 0.0337723, 0.0337849", \
            "0.0139843, 0.0158841, 0.0167775, 0.0195651, 0.0211127" \
          );
        }
        fall_power (energy_template) {
          index_1 ("40724.1, 122172, 325793, 651586, 1.30317e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "3.01409, 3.00867, 2.9979, 2.98485, 2.97235", \
            "3.04678, 3.04078, 3.03037, 3.0178, 3.00522", \
            "3.13376, 3.12857, 3.11858, 3.10548, 3.09399", \
            "3.26566, 3.25994, 3.24944, 3.23762, 3.22564", \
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
      fall_capacitance : 2.3097;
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
            "10412.3, 12606.7, 18215.3, 30609.9, 58397.4", \
            "15578.6, 17763.9, 23365.8, 35753.4, 63545.8", \
            "28673.9, 30853.1, 36439.1, 48818.1, 76602.8", \
            "49681.6, 51894.3, 57462.8, 69827.5, 97597.6", \
            "88489.7, 92394.1, 99554.8, 111951, 139686" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("3767.01, 11301, 30136.1, 60272.1, 120544");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "9286.56, 12273.8, 19944, 36988.2, 75340.7", \
            "9291.01, 12270.8, 19945.1, 36988.8, 75340.4", \
            "9444.7, 12281.6, 19940.6, 36985.6, 75340.3", \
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
            "0.497685, 0.49957, 0.502465, 0.505676, 0.509944", \
            "0.492389, 0.493939, 0.496949, 0.49979, 0.503523", \
            "0.488246, 0.489527, 0.492472, 0.494953, 0.498485", \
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
      capacitance : 5.61809;
      rise_capacitance : 5.61809;
      fall_capacitance : 5.61237;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 5.78365;
      rise_capacitance : 5.78365;
      fall_capacitance : 5.78289;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.12314;
      rise_capacitance : 5.12252;
      fall_capacitance : 5.12314;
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
            "25737.2, 26170.5, 26958.1, 28021.8, 29337.4", \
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
            "2990.32, 3107.04, 3299.11, 3528.44, 3792.27", \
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
            "0.166201, 0.168217, 0.170948, 0.174288, 0.178476", \
            "0.160842, 0.162541, 0.165964, 0.169369, 0.173485", \
            "0.15356, 0.155316, 0.158896, 0.161886, 0.165781", \
            "0.147414, 0.149137, 0.152147, 0.155892, 0.159467", \
            "0.141003, 0.142614, 0.145244, 0.149924, 0.15235" \
          );
        }
        fall_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.8, 60285.5, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.45412, 1.456, 1.4592, 1.46155, 1.46229", \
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
            "25550.4, 25982.3, 26769.9, 27831.6, 29150.6", \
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
            "2989.63, 3106.24, 3297.98, 3529.37, 3792.15", \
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
            "0.30285, 0.304976, 0.307627, 0.311107, 0.315245", \
            "0.298671, 0.300485, 0.3037, 0.306725, 0.31091", \
            "0.291565, 0.293245, 0.29677, 0.299805, 0.303485", \
            "0.285636, 0.287357, 0.290477, 0.293817, 0.297558", \
            "0.279413, 0.281096, 0.283611, 0.288421, 0.290822" \
          );
        }
        fall_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.31783, 1.31991, 1.32296, 1.3255, 1.32613", \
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
            "46113.9, 48299.3, 53895.7, 66281.1, 94068.3", \
            "50964.9, 53145, 58746.9, 71131.2, 98928.2", \
            "63456.2, 65652.7, 71243.4, 83632.9, 111426", \
            "83625.2, 85816.7, 91408.1, 103798, 131593", \
            "124119, 126308, 131905, 144298, 172086" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "9327.9, 12296.4, 19959.7, 37003.2, 75356.2", \
            "9325.91, 12294.8, 19960.2, 37003.2, 75355.9", \
            "9327.85, 12295.3, 19961.2, 37006.8, 75355.3", \
            "9343.36, 12292.5, 19965.7, 37004.5, 75356.2", \
            "9337.3, 12295.9, 19971.6, 37013.9, 75358.5" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "46927.8, 47360, 48147.9, 49213.2, 50531.9", \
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
            "2990.32, 3106.28, 3299.08, 3528.67, 3791.77", \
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
            "1.2945, 1.29654, 1.2992, 1.30273, 1.30674", \
            "1.28531, 1.28695, 1.29033, 1.29341, 1.29752", \
            "1.2758, 1.27741, 1.28101, 1.28404, 1.28801", \
            "1.26763, 1.26937, 1.27241, 1.27609, 1.27985", \
            "1.25867, 1.26029, 1.2633, 1.26822, 1.27103" \
          );
        }
        fall_power (energy_template) {
          index_1 ("3767.84, 11303.5, 30142.7, 60285.4, 120571");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2.24108, 2.24303, 2.24617, 2.2488, 2.2498", \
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
