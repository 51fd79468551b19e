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
      /* rise_capacitance with !A1&!S, fall_capacitance with A1&!S */
      capacitance : 8.86845;
      rise_capacitance : 8.86845;
      fall_capacitance : 4.87475;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 6.73931;
      rise_capacitance : 6.21117;
      fall_capacitance : 6.73931;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 7.77587;
      rise_capacitance : 7.77587;
      fall_capacitance : 7.73033;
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
          index_1 ("40723.4, 122170, 325787, 651575, 1.30315e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "62658.1, 64835.4, 70437.3, 82910.8, 110745", \
            "119218, 121408, 127022, 139427, 167415", \
            "257812, 260082, 267288, 279454, 307076", \
            "463093, 465708, 473736, 486514, 513644", \
            "805961, 809672, 819279, 831173, 858131" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("40723.4, 122170, 325787, 651575, 1.30315e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "9413.13, 12483.9, 20939.5, 38757.8, 75480.8", \
            "9464.98, 12425.1, 20738.1, 39568.2, 75688.1", \
            "28951.4, 26918.3, 28233.3, 39983.8, 75968.8", \
            "20027.8, 22898.4, 29012.6, 41736.4, 75342.8", \
            "23403, 29675.8, 32163.9, 43110.5, 76511.5" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("40723.4, 122170, 325787, 651575, 1.30315e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "5.38794e+06, 5.48652e+06, 5.67242e+06, 5.92847e+06, 6.24372e+06", \
            "5.37506e+06, 5.47299e+06, 5.65886e+06, 5.91486e+06, 6.23021e+06", \
            "5.36044e+06, 5.45962e+06, 5.64468e+06, 5.90096e+06, 6.21584e+06", \
            "5.35553e+06, 5.45472e+06, 5.63964e+06, 5.89563e+06, 6.21093e+06", \
            "5.37481e+06, 5.47335e+06, 5.65882e+06, 5.91494e+06, 6.23022e+06" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("40723.4, 122170, 325787, 651575, 1.30315e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "655911, 685365, 729846, 774993, 814605", \
            "656506, 685279, 730038, 774939, 814645", \
            "656444, 685623, 730137, 775118, 814730", \
            "656405, 685843, 729784, 774968, 814398", \
            "656446, 686167, 730020, 774938, 814638" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("40723.4, 122170, 325787, 651575, 1.30315e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.00604387, 0.00717494, 0.0653551, 0.0113456, 0.0576416", \
            "0.0245908, 0.0934774, -0.0426294, 0.031456, 0.061912", \
            "0.0447049, 0.041699, 0.0086127, 0.0425272, -0.0793522", \
            "0.00310203, 0.00232862, 0.0029279, 0.00285335, 0.00528431", \
            "-0.0298986, -0.0847245, -0.104547, -0.0305467, -0.0291858" \
          );
        }
        fall_power (energy_template) {
          index_1 ("40723.4, 122170, 325787, 651575, 1.30315e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2.62995, 2.62314, 2.61082, 2.60208, 2.5883", \
            "2.68112, 2.67389, 2.66374, 2.65327, 2.63834", \
            "2.80219, 2.79619, 2.78569, 2.77387, 2.7613", \
            "2.98767, 2.98203, 2.971, 2.95897, 2.94729", \
            "3.32889, 3.32251, 3.31246, 3.30023, 3.28874" \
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
            "796590, 809394, 832934, 865891, 910979", \
            "793274, 806052, 829634, 862553, 907742", \
            "786671, 799450, 823085, 855952, 901152", \
            "779838, 792565, 816098, 849048, 894252", \
            "769457, 782226, 805821, 838681, 883885" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("6124.08, 18372.2, 48992.6, 97985.2, 195970");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "82199.1, 84918.4, 90271.9, 99706.3, 122430", \
            "82215.7, 84935.5, 90294.8, 99824.1, 122490", \
            "82325.1, 85004.9, 90300.4, 99844.4, 122448", \
            "82399.3, 85029.3, 90371.8, 99788.8, 122562", \
            "82344.2, 84942.1, 90450.1, 99775.7, 122537" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("6124.08, 18372.2, 48992.6, 97985.2, 195970");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "358103, 367212, 383477, 407687, 440140", \
            "366749, 375263, 391808, 415459, 448204", \
            "388252, 397426, 413975, 437869, 470353", \
            "422838, 431975, 449034, 472839, 505469", \
            "493003, 502293, 519058, 542926, 575556" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("6124.08, 18372.2, 48992.6, 97985.2, 195970");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "59414.7, 61628.3, 66248.1, 74045.7, 86424.5", \
            "59360.6, 61736.1, 66266.8, 74051, 86412.8", \
            "59499.7, 61778, 66345, 74125.8, 86384.3", \
            "59648.7, 61922.4, 66294.6, 74273.8, 86456.4", \
            "59752.9, 61826.1, 66322.4, 74095.7, 86612.3" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("6124.08, 18372.2, 48992.6, 97985.2, 195970");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.519211, 0.522354, 0.525681, 0.528311, 0.528619", \
            "0.517196, 0.519684, 0.523405, 0.52273, 0.529778", \
            "0.516096, 0.513504, 0.520691, 0.517946, 0.528989", \
            "0.510493, 0.510601, 0.514367, 0.520517, 0.525405", \
            "0.50239, 0.506893, 0.509905, 0.518674, 0.517562" \
          );
        }
        fall_power (energy_template) {
          index_1 ("6124.08, 18372.2, 48992.6, 97985.2, 195970");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "1.51655, 1.5168, 1.51922, 1.51411, 1.52928", \
            "1.51687, 1.51793, 1.51723, 1.52742, 1.52455", \
            "1.5167, 1.47107, 1.51926, 1.47006, 1.48236", \
            "1.51458, 1.50922, 1.51292, 1.55259, 1.5602", \
            "1.5326, 1.52374, 1.53044, 1.52542, 1.53934" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("40701.2, 122104, 325610, 651220, 1.30244e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "836379, 848338, 872814, 906270, 951606", \
            "888267, 901078, 924963, 958576, 1.00427e+06", \
            "1.0297e+06, 1.04151e+06, 1.06514e+06, 1.09814e+06, 1.14454e+06", \
            "1.25508e+06, 1.26663e+06, 1.28974e+06, 1.32317e+06, 1.3699e+06", \
            "1.69744e+06, 1.70985e+06, 1.73528e+06, 1.76838e+06, 1.81634e+06" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("40701.2, 122104, 325610, 651220, 1.30244e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "86586.2, 88361.2, 95621.2, 104757, 125783", \
            "87281.5, 88730.3, 95140.7, 105380, 126160", \
            "85830, 90184.3, 94727.1, 103360, 124674", \
            "85344.8, 88466.9, 97974.8, 107128, 126444", \
            "92531, 99770.9, 98622.1, 108998, 129920" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("40701.2, 122104, 325610, 651220, 1.30244e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "4.09164e+06, 4.19059e+06, 4.37581e+06, 4.63125e+06, 4.94698e+06", \
            "4.16074e+06, 4.2589e+06, 4.44404e+06, 4.7004e+06, 5.01572e+06", \
            "4.34396e+06, 4.44157e+06, 4.62808e+06, 4.8846e+06, 5.20043e+06", \
            "4.64324e+06, 4.74191e+06, 4.9271e+06, 5.18348e+06, 5.49883e+06", \
            "5.23856e+06, 5.33744e+06, 5.52257e+06, 5.7787e+06, 6.09433e+06" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("40701.2, 122104, 325610, 651220, 1.30244e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "654968, 684051, 729081, 774260, 814080", \
            "655537, 684615, 729208, 774467, 814256", \
            "655886, 684871, 729700, 774772, 814071", \
            "656501, 685266, 729722, 775032, 814735", \
            "656853, 685305, 730409, 775563, 815012" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("40701.2, 122104, 325610, 651220, 1.30244e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.0342916, 0.0335605, 0.068431, 0.072603, 0.11756", \
            "0.0284748, 0.0231015, 0.03953, 0.0208618, 0.0861485", \
            "0.00553147, 0.0320656, 0.0113793, 0.0218666, 0.0238527", \
            "-0.00154264, -0.00167583, -0.0063582, 0.0496988, 0.0283646", \
            "-0.00624184, -0.00709074, 0.0164449, -0.00287779, 0.025612" \
          );
        }
        fall_power (energy_template) {
          index_1 ("40701.2, 122104, 325610, 651220, 1.30244e+06");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "2.95289, 2.94637, 2.9364, 2.92525, 2.91298", \
            "2.98337, 2.97847, 2.96731, 2.95669, 2.9437", \
            "3.07514, 3.0706, 3.05912, 3.04755, 3.03632", \
            "3.22545, 3.22044, 3.2092, 3.19765, 3.18679", \
            "3.51172, 3.50511, 3.49566, 3.48331, 3.47191" \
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
