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
      capacitance : 10.1289;
      rise_capacitance : 10.1289;
      fall_capacitance : 6.05129;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 11.5469;
      rise_capacitance : 8.08175;
      fall_capacitance : 11.5469;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 9.71351;
      rise_capacitance : 9.71351;
      fall_capacitance : 9.55286;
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
            "32.4382, 36.7086, 47.2438", \
            "36.1804, 40.4498, 50.9865", \
            "48.7596, 53.0271, 63.5703" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "7.5245, 9.3528, 17.3518", \
            "7.52664, 9.35402, 17.3534", \
            "7.53884, 9.35854, 17.3679" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "56.4662, 59.9137, 67.3695", \
            "54.3437, 57.7954, 65.2588", \
            "48.6657, 52.155, 59.6723" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "6.50784, 7.48629, 10.2411", \
            "6.52019, 7.49866, 10.2512", \
            "6.62086, 7.59298, 10.3231" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0315369, -0.0207542, 0.0120885", \
            "-0.0367711, -0.0260156, 0.00691919", \
            "-0.0765694, -0.0657177, -0.0334962" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.867757, 6.94205, 27.7682");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.92598, 1.9168, 1.9117", \
            "1.955, 1.9457, 1.94056", \
            "2.0274, 2.01734, 2.01028" \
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
            "210.964, 224.183, 255.476", \
            "205.432, 218.655, 249.964", \
            "195.468, 208.712, 240.072" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "27.2379, 34.3232, 45.0929", \
            "27.252, 34.3391, 45.1106", \
            "27.3658, 34.4502, 45.2187" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "114.024, 124.96, 150.084", \
            "120.913, 131.792, 156.856", \
            "150.51, 161.401, 186.471" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "21.7965, 26.2329, 33.486", \
            "21.7791, 26.2205, 33.4654", \
            "21.8204, 26.2338, 33.4913" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.05854, 1.03151, 0.980318", \
            "1.04915, 1.02214, 0.970967", \
            "1.02444, 0.99742, 0.945952" \
          );
        }
        fall_power (energy_template) {
          index_1 ("2.25569, 18.0455, 72.182");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.17329, 2.12349, 2.03443", \
            "2.00222, 1.9498, 1.85594", \
            "1.99308, 1.94091, 1.84825" \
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
            "217.355, 230.554, 261.808", \
            "221.474, 234.695, 265.998", \
            "250.514, 263.757, 295.102" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "27.1879, 34.2646, 45.0324", \
            "27.2505, 34.3279, 45.1039", \
            "27.3538, 34.429, 45.2127" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "101.642, 112.603, 137.766", \
            "109.545, 120.434, 145.502", \
            "120.746, 131.652, 156.753" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "21.7882, 26.2223, 33.4676", \
            "21.7714, 26.2052, 33.4373", \
            "21.8109, 26.2142, 33.4395" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.429398, 0.402601, 0.35191", \
            "0.388535, 0.361625, 0.310712", \
            "0.353488, 0.326666, 0.275211" \
          );
        }
        fall_power (energy_template) {
          index_1 ("2.2525, 18.02, 72.0801");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.44964, 1.38582, 1.2673", \
            "1.46963, 1.40541, 1.28562", \
            "1.47744, 1.41416, 1.29769" \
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
      capacitance : 2.77546;
      rise_capacitance : 2.77546;
      fall_capacitance : 2.77188;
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
          index_1 ("0.740619, 5.92495, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.15996, 3.71364, 11.5168", \
            "5.07014, 6.59527, 14.4284", \
            "11.5276, 15.6277, 24.5693" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.740619, 5.92495, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.75378, 3.85998, 14.8123", \
            "2.07709, 3.87113, 14.8124", \
            "7.53738, 8.49214, 15.219" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.740619, 5.92495, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.23942, 1.86618, 5.0354", \
            "4.35874, 5.12486, 8.32596", \
            "11.5829, 14.291, 19.6749" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.740619, 5.92495, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.658049, 1.43057, 5.44851", \
            "1.17165, 1.60029, 5.44962", \
            "4.52879, 5.12878, 6.67962" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.740619, 5.92495, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.595275, 0.606049, 0.612398", \
            "0.569065, 0.578849, 0.597184", \
            "0.584987, 0.582032, 0.582843" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.740619, 5.92495, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0623865, -0.0514873, -0.044593", \
            "-0.100572, -0.0838574, -0.0580151", \
            "-0.0962813, -0.0941533, -0.0773441" \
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
      /* rise_capacitance with A1&!S, fall_capacitance with A1&!S */
      capacitance : 6.3953;
      rise_capacitance : 6.39357;
      fall_capacitance : 6.3953;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 6.55996;
      rise_capacitance : 6.55904;
      fall_capacitance : 6.55996;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.89646;
      rise_capacitance : 5.89646;
      fall_capacitance : 5.89024;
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
            "12.454, 14.0321, 21.8886", \
            "14.7205, 16.2973, 24.1489", \
            "25.1859, 26.7584, 34.5943" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.93383, 3.98046, 14.9026", \
            "1.93908, 3.98161, 14.9027", \
            "1.94236, 3.98992, 14.904" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "9.64951, 10.5273, 13.8985", \
            "12.4817, 13.3587, 16.7269", \
            "23.279, 24.1511, 27.5222" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.2534, 1.94594, 5.7514", \
            "1.26413, 1.95201, 5.75305", \
            "1.28396, 1.96883, 5.7551" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.111918, 0.125595, 0.145922", \
            "0.0908254, 0.104291, 0.123895", \
            "0.0843415, 0.0978469, 0.113286" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.745139, 5.96111, 23.8444");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.65542, 1.67717, 1.70179", \
            "1.63624, 1.65714, 1.68057", \
            "1.64063, 1.65747, 1.67965" \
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
            "12.753, 14.331, 22.1867", \
            "14.8655, 16.442, 24.2933", \
            "25.2811, 26.8527, 34.6899" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.93425, 3.98065, 14.9025", \
            "1.9398, 3.98111, 14.9027", \
            "1.948, 3.9862, 14.904" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "9.18436, 10.0628, 13.4338", \
            "12.2784, 13.1561, 16.5238", \
            "23.2026, 24.0768, 27.4477" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.25332, 1.9457, 5.75142", \
            "1.26522, 1.95206, 5.75312", \
            "1.28051, 1.9719, 5.75633" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.308827, 0.322491, 0.342466", \
            "0.29052, 0.303071, 0.322993", \
            "0.283373, 0.294943, 0.311852" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.745128, 5.96102, 23.8441");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.46362, 1.48568, 1.5104", \
            "1.44186, 1.46265, 1.48588", \
            "1.44466, 1.46147, 1.48378" \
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
            "14.9431, 16.5211, 24.3768", \
            "18.1048, 19.681, 27.5355", \
            "28.4927, 30.0714, 37.922" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.93395, 3.98052, 14.9026", \
            "1.93794, 3.98154, 14.9028", \
            "1.9374, 3.98896, 14.9038" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "14.3854, 15.2622, 18.6314", \
            "17.258, 18.1363, 21.5064", \
            "27.3506, 28.2302, 31.5996" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.25379, 1.94672, 5.75168", \
            "1.26989, 1.95764, 5.7535", \
            "1.26975, 1.96132, 5.75436" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.40852, 1.42162, 1.43964", \
            "0.26246, 0.274959, 0.297992", \
            "0.242064, 0.257429, 0.278817" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.745144, 5.96115, 23.8446");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.57431, 2.59539, 2.619", \
            "2.53507, 2.55487, 2.57888", \
            "2.53538, 2.55632, 2.57923" \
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
