/* on12_fs_100C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_fs_100C_0v50) {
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
  operating_conditions (fs_100C_0v50) {
    process : 1;
    temperature : 100;
    voltage : 0.5;
  }
  default_operating_conditions : fs_100C_0v50;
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
    cell_leakage_power : 1172.65;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 250.981;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 252.489;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 251.058;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 1745.29;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 2749;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 251.811;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 2748.97;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 1131.59;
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
      capacitance : 9.28825;
      rise_capacitance : 9.28825;
      fall_capacitance : 7.28488;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 9.61209;
      rise_capacitance : 9.61209;
      fall_capacitance : 9.45992;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 9.29633;
      rise_capacitance : 9.17339;
      fall_capacitance : 9.29633;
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
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "102.558, 117.772, 155.091", \
            "110.888, 126.085, 163.362", \
            "146.856, 162.049, 199.294" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "28.3745, 35.3737, 52.2672", \
            "28.3524, 35.3492, 52.2058", \
            "28.3633, 35.3482, 52.2003" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "43.389, 48.0784, 68.9272", \
            "39.9488, 44.6627, 65.5868", \
            "24.7727, 29.7553, 50.8215" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "6.5823, 10.9347, 35.8444", \
            "6.65151, 10.9684, 35.8473", \
            "7.61186, 11.5758, 36.0601" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0132238, 0.0135569, 0.0930496", \
            "-0.0189542, 0.00872377, 0.0902826", \
            "-0.0485902, -0.0208558, 0.06082" \
          );
        }
        fall_power (energy_template) {
          index_1 ("2.61347, 20.9077, 83.631");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.90403, 1.90266, 1.87292", \
            "1.97579, 1.97416, 1.94513", \
            "2.0004, 1.99726, 1.96363" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "2031.99, 2102.66, 2318.68", \
            "1994.85, 2065.18, 2281.41", \
            "1961.55, 2031.99, 2248.88" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "208.67, 258.137, 390.132", \
            "208.823, 258.244, 390.225", \
            "209.398, 258.381, 390.354" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "98.5312, 107.086, 132.71", \
            "187.826, 196.717, 222.243", \
            "452.437, 463.621, 494.394" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "15.227, 19.2822, 40.1358", \
            "15.8764, 20.0132, 40.3305", \
            "24.2183, 29.7254, 45.8792" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.27689, 5.26504, 5.26187", \
            "5.38964, 5.37808, 5.37657", \
            "5.59149, 5.57949, 5.58222" \
          );
        }
        fall_power (energy_template) {
          index_1 ("19.5048, 156.038, 624.154");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.7564, 1.74923, 1.73392", \
            "1.91735, 1.91599, 1.88619", \
            "1.97864, 1.95775, 1.90291" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "2051.53, 2122.8, 2340.12", \
            "2135.9, 2206.28, 2422.83", \
            "2437.42, 2507.73, 2724.58" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "208.724, 258.167, 390.139", \
            "208.882, 258.248, 390.134", \
            "209.469, 258.26, 390.198" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "97.1171, 105.702, 131.195", \
            "169.02, 177.603, 203.153", \
            "342.618, 351.006, 376.029" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "14.9142, 19.0134, 40.0011", \
            "15.1549, 19.2106, 40.0691", \
            "15.7976, 19.695, 39.8959" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.57319, 4.56347, 4.56231", \
            "4.65754, 4.64539, 4.64482", \
            "4.82167, 4.81013, 4.8128" \
          );
        }
        fall_power (energy_template) {
          index_1 ("19.5073, 156.058, 624.232");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.24978, 1.22493, 1.16871", \
            "1.23199, 1.20483, 1.14749", \
            "1.30093, 1.27534, 1.21829" \
          );
        }
      }
    }
  }
  cell (on12_inv_1) {
    area : 5.6304;
    cell_leakage_power : 123.85;
    leakage_power () {
      when : "!A";
      value : 1.60146;
    }
    leakage_power () {
      when : "A";
      value : 246.099;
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
      capacitance : 2.69054;
      rise_capacitance : 2.69054;
      fall_capacitance : 2.68963;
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
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.31242, 3.41241, 9.03753", \
            "7.66347, 10.0502, 16.0004", \
            "10.9713, 20.0865, 37.8477" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.25758, 2.71378, 10.2604", \
            "4.23969, 4.67095, 10.2902", \
            "16.2568, 18.6153, 20.7945" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.73691, 9.81486, 30.0708", \
            "13.3865, 17.3919, 37.7876", \
            "39.0214, 45.0297, 65.2692" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.2317, 9.14342, 34.69", \
            "4.27658, 9.14619, 34.6909", \
            "10.4317, 12.2388, 34.6927" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.614915, 0.621667, 0.617626", \
            "0.595764, 0.60199, 0.608055", \
            "0.607631, 0.602577, 0.59352" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.7345, 13.876, 55.5041");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.088091, -0.0677921, -0.0462484", \
            "-0.12901, -0.115091, -0.0813079", \
            "-0.119384, -0.119083, -0.106466" \
          );
        }
      }
    }
  }
  cell (on12_mux2_1) {
    area : 20.6448;
    cell_leakage_power : 372.366;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 250.537;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 495.034;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 250.068;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 495.053;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 250.555;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 494.566;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 249.306;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 493.804;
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
      capacitance : 6.43372;
      rise_capacitance : 6.42279;
      fall_capacitance : 6.43372;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with !A0&S, fall_capacitance with !A0&S */
      capacitance : 6.59895;
      rise_capacitance : 6.5906;
      fall_capacitance : 6.59895;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.74496;
      rise_capacitance : 5.7387;
      fall_capacitance : 5.74496;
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
          index_1 ("1.74529, 13.9623, 55.8494");
          index_2 ("0.5, 3, 16");
          values ( \
            "20.1827, 22.0316, 28.1432", \
            "26.9921, 28.8391, 34.9479", \
            "53.4765, 55.3296, 61.4561" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.74529, 13.9623, 55.8494");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.16971, 4.21099, 10.8554", \
            "3.18477, 4.22941, 10.8612", \
            "3.27946, 4.31494, 10.8808" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.74529, 13.9623, 55.8494");
          index_2 ("0.5, 3, 16");
          values ( \
            "20.2714, 24.3689, 44.7831", \
            "26.2303, 30.3137, 50.6823", \
            "50.8596, 54.8554, 75.1333" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.74529, 13.9623, 55.8494");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.48741, 9.36823, 34.9056", \
            "4.49468, 9.37119, 34.9065", \
            "4.57066, 9.40595, 34.91" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1.74529, 13.9623, 55.8494");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.154484, 0.166269, 0.178229", \
            "0.126947, 0.139281, 0.150156", \
            "0.0998024, 0.106874, 0.119554" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.74529, 13.9623, 55.8494");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.61351, 1.63214, 1.66157", \
            "1.59842, 1.61607, 1.64094", \
            "1.5832, 1.59242, 1.61083" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8496");
          index_2 ("0.5, 3, 16");
          values ( \
            "20.665, 22.5132, 28.6267", \
            "27.23, 29.074, 35.1822", \
            "53.4967, 55.3788, 61.4993" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8496");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.17885, 4.21031, 10.8548", \
            "3.18802, 4.23014, 10.8594", \
            "3.28893, 4.30003, 10.8728" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8496");
          index_2 ("0.5, 3, 16");
          values ( \
            "19.9246, 24.023, 44.4338", \
            "26.0882, 30.1745, 50.5398", \
            "50.8305, 54.829, 75.1021" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8496");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.48744, 9.36704, 34.906", \
            "4.4914, 9.36698, 34.9068", \
            "4.57573, 9.41312, 34.9082" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1.7453, 13.9624, 55.8496");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.326633, 0.339893, 0.350763", \
            "0.302248, 0.314143, 0.325183", \
            "0.274998, 0.282003, 0.295588" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.7453, 13.9624, 55.8496");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.44238, 1.46096, 1.4903", \
            "1.42631, 1.44336, 1.46845", \
            "1.4107, 1.42039, 1.43841" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "32.304, 34.147, 40.2562", \
            "39.7338, 41.584, 47.6936", \
            "67.5487, 69.4339, 75.5467" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.18762, 4.21936, 10.8557", \
            "3.19865, 4.23333, 10.8607", \
            "3.19501, 4.24176, 10.8697" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "24.0943, 28.193, 48.6062", \
            "31.7501, 35.8497, 56.2582", \
            "59.6118, 63.7069, 84.0931" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.48259, 9.36805, 34.906", \
            "4.48226, 9.36975, 34.9064", \
            "4.49856, 9.38002, 34.9086" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.292493, 0.307994, 0.313956", \
            "0.229615, 0.24343, 0.254762", \
            "0.220608, 0.231623, 0.249231" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.7453, 13.9624, 55.8495");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.25285, 1.27686, 1.30255", \
            "1.18405, 1.20363, 1.23733", \
            "1.16846, 1.18745, 1.21966" \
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
