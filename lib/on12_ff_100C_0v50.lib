/* on12_ff_100C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_ff_100C_0v50) {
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
  operating_conditions (ff_100C_0v50) {
    process : 1;
    temperature : 100;
    voltage : 0.5;
  }
  default_operating_conditions : ff_100C_0v50;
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
    cell_leakage_power : 813.334;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 215.075;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 225.966;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 218.577;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 923.64;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 2010.85;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 225.294;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 2010.57;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 676.71;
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
      capacitance : 10.1253;
      rise_capacitance : 10.1253;
      fall_capacitance : 6.05014;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 9.39378;
      rise_capacitance : 8.05492;
      fall_capacitance : 9.39378;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 9.68035;
      rise_capacitance : 9.68035;
      fall_capacitance : 9.40934;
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
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "32.3938, 36.6623, 47.2033", \
            "36.1632, 40.4312, 50.9709", \
            "48.76, 53.023, 63.5689" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "7.52826, 9.35869, 17.3527", \
            "7.53238, 9.35894, 17.3571", \
            "7.53739, 9.36942, 17.368" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "56.4446, 59.893, 67.3519", \
            "54.3388, 57.7892, 65.2537", \
            "48.6562, 52.1458, 59.6671" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "6.51925, 7.49116, 10.2464", \
            "6.5287, 7.50431, 10.2567", \
            "6.63487, 7.61738, 10.3381" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.030924, -0.0202754, 0.0122639", \
            "-0.0352044, -0.0239422, 0.00813469", \
            "-0.0775015, -0.0666733, -0.0352502" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.92598, 1.91723, 1.91172", \
            "1.95495, 1.94498, 1.94018", \
            "2.02769, 2.01744, 2.01024" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "210.82, 224.039, 255.338", \
            "205.364, 218.578, 249.882", \
            "195.454, 208.7, 240.05" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "27.2669, 34.3413, 45.1149", \
            "27.2926, 34.3476, 45.1339", \
            "27.3668, 34.4749, 45.2497" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "112.766, 123.682, 148.758", \
            "121.895, 132.812, 157.886", \
            "151.275, 162.204, 187.289" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "21.8411, 26.267, 33.5077", \
            "21.8511, 26.2612, 33.5259", \
            "21.8693, 26.3328, 33.5483" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.05882, 1.03164, 0.980125", \
            "1.04953, 1.02235, 0.971085", \
            "1.02543, 0.997788, 0.945875" \
          );
        }
        fall_power (energy_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.94403, 1.89397, 1.80668", \
            "1.9495, 1.89756, 1.82334", \
            "1.98754, 1.93841, 1.85168" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "217.188, 230.6, 261.688", \
            "221.38, 234.603, 265.908", \
            "250.485, 263.73, 295.08" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "27.2059, 34.2859, 45.0487", \
            "27.2806, 34.3521, 45.1295", \
            "27.3886, 34.4329, 45.2308" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "100.115, 111.644, 136.548", \
            "109.522, 120.428, 145.526", \
            "120.736, 131.653, 156.75" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "21.7713, 26.2234, 33.4394", \
            "21.7978, 26.2356, 33.4761", \
            "21.8284, 26.2278, 33.4404" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.431365, 0.405577, 0.353061", \
            "0.38969, 0.362468, 0.311355", \
            "0.354094, 0.327888, 0.274736" \
          );
        }
        fall_power (energy_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.44478, 1.38461, 1.25987", \
            "1.45218, 1.38778, 1.26779", \
            "1.4707, 1.40763, 1.29147" \
          );
        }
      }
    }
  }
  cell (on12_inv_1) {
    area : 5.6304;
    cell_leakage_power : 107.02;
    leakage_power () {
      when : "!A";
      value : 14.9708;
    }
    leakage_power () {
      when : "A";
      value : 199.069;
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
      capacitance : 2.77004;
      rise_capacitance : 2.77004;
      fall_capacitance : 2.76734;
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
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.15361, 3.70573, 11.5058", \
            "5.06911, 6.59375, 14.4268", \
            "11.5251, 15.6245, 24.5687" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.7558, 3.86114, 14.8124", \
            "2.08392, 3.86982, 14.8123", \
            "7.53202, 8.48714, 15.2202" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.23546, 1.86275, 5.03033", \
            "4.35311, 5.12236, 8.32267", \
            "11.573, 14.2781, 19.6696" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.665058, 1.43639, 5.44983", \
            "1.17079, 1.60949, 5.45095", \
            "4.54353, 5.14587, 6.69506" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.592228, 0.605927, 0.609997", \
            "0.568867, 0.578407, 0.59639", \
            "0.584965, 0.58214, 0.582579" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0611725, -0.0544069, -0.0437114", \
            "-0.100015, -0.0840002, -0.0583939", \
            "-0.0965485, -0.0943665, -0.0773399" \
          );
        }
      }
    }
  }
  cell (on12_mux2_1) {
    area : 20.6448;
    cell_leakage_power : 321.793;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 230.261;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 414.358;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 229.793;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 414.001;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 229.903;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 413.891;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 229.02;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 413.118;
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
      capacitance : 6.40133;
      rise_capacitance : 6.38606;
      fall_capacitance : 6.40133;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 6.56204;
      rise_capacitance : 6.55813;
      fall_capacitance : 6.56204;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.89734;
      rise_capacitance : 5.89734;
      fall_capacitance : 5.84316;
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
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "12.4452, 14.0254, 21.8802", \
            "14.7187, 16.295, 24.1473", \
            "25.1859, 26.7584, 34.5943" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.93599, 3.98144, 14.9029", \
            "1.94288, 3.98154, 14.9025", \
            "1.94236, 3.98992, 14.904" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "9.64569, 10.5254, 13.8934", \
            "12.4762, 13.3549, 16.7228", \
            "23.2797, 24.1506, 27.522" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.26376, 1.95433, 5.75292", \
            "1.27068, 1.96324, 5.75507", \
            "1.28672, 1.9796, 5.7648" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.112561, 0.125767, 0.13937", \
            "0.0915345, 0.104108, 0.12378", \
            "0.0843466, 0.0978091, 0.113036" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.65569, 1.67769, 1.70925", \
            "1.63525, 1.65624, 1.67956", \
            "1.64002, 1.65587, 1.67971" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "12.7469, 14.3273, 22.1811", \
            "14.8636, 16.4393, 24.2909", \
            "25.2811, 26.8527, 34.6899" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.93877, 3.98158, 14.9029", \
            "1.93845, 3.98239, 14.9031", \
            "1.948, 3.9862, 14.904" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "9.18013, 10.0597, 13.4267", \
            "12.2731, 13.1512, 16.5187", \
            "23.1985, 24.0772, 27.4469" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.26434, 1.9527, 5.75303", \
            "1.27247, 1.964, 5.75518", \
            "1.28422, 1.98819, 5.76329" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.309259, 0.322613, 0.334956", \
            "0.29037, 0.302958, 0.322675", \
            "0.283368, 0.29488, 0.311598" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.46427, 1.4863, 1.51745", \
            "1.44067, 1.46187, 1.48475", \
            "1.44446, 1.46012, 1.48384" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "14.9395, 16.5174, 24.3712", \
            "18.1025, 19.6799, 27.5336", \
            "28.4927, 30.0714, 37.922" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.9346, 3.98143, 14.9027", \
            "1.93983, 3.98299, 14.9028", \
            "1.9374, 3.98896, 14.9038" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "14.3744, 15.2531, 18.6197", \
            "17.258, 18.1354, 21.5044", \
            "27.3471, 28.2277, 31.5966" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.26438, 1.95317, 5.7532", \
            "1.26534, 1.95874, 5.75523", \
            "1.27291, 1.96856, 5.76131" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.40202, 1.42575, 1.42192", \
            "0.262573, 0.276066, 0.296018", \
            "0.242036, 0.257351, 0.278562" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.57489, 2.59863, 2.63917", \
            "2.53325, 2.55529, 2.58028", \
            "2.53481, 2.55555, 2.57913" \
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
