/* on12_fs_n40C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_fs_n40C_0v50) {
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
  operating_conditions (fs_n40C_0v50) {
    process : 1;
    temperature : -40;
    voltage : 0.5;
  }
  default_operating_conditions : fs_n40C_0v50;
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
    cell_leakage_power : 0.0158694;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.000584275;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.000653395;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.000612355;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.0137304;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.050686;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.000653125;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.0506845;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.00935105;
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
      capacitance : 8.85886;
      rise_capacitance : 8.85886;
      fall_capacitance : 5.23441;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 9.82853;
      rise_capacitance : 6.00754;
      fall_capacitance : 9.82853;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 7.81294;
      rise_capacitance : 7.80802;
      fall_capacitance : 7.81294;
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
          index_1 ("344.553, 2756.42, 11025.7");
          index_2 ("0.5, 3, 16");
          values ( \
            "10700.4, 11704, 14767", \
            "12350.3, 13354.2, 16419", \
            "17974.9, 18980.3, 22044.9" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("344.553, 2756.42, 11025.7");
          index_2 ("0.5, 3, 16");
          values ( \
            "1882.32, 2328.1, 5659.02", \
            "1881.9, 2331.34, 5659.57", \
            "1887.14, 2335.7, 5661.38" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("344.553, 2756.42, 11025.7");
          index_2 ("0.5, 3, 16");
          values ( \
            "57966.3, 60586.1, 65475.5", \
            "57090.8, 59713.6, 64603.8", \
            "55211.1, 57834.8, 62731.1" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("344.553, 2756.42, 11025.7");
          index_2 ("0.5, 3, 16");
          values ( \
            "5719.32, 6155.06, 6882.55", \
            "5721.98, 6156.9, 6883.76", \
            "5729.07, 6161.56, 6888.22" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("344.553, 2756.42, 11025.7");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.0120008, 0.0169566, 0.0238101", \
            "0.000276151, 0.00410745, 0.016261", \
            "-0.0258004, -0.0202675, -0.014269" \
          );
        }
        fall_power (energy_template) {
          index_1 ("344.553, 2756.42, 11025.7");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.67893, 1.68345, 1.69192", \
            "1.67452, 1.67862, 1.68718", \
            "1.67058, 1.67481, 1.68309" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.1109e+06, 1.16177e+06, 1.27426e+06", \
            "1.08218e+06, 1.13311e+06, 1.24573e+06", \
            "1.0452e+06, 1.09617e+06, 1.20889e+06" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "121611, 142675, 173485", \
            "121763, 142748, 173631", \
            "121913, 142917, 173776" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "41641.1, 44083.6, 48564.7", \
            "83314.7, 85758.1, 90238.4", \
            "225122, 228160, 233201" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "5116.32, 5426.6, 5978.73", \
            "5115.3, 5426.86, 5982.61", \
            "6845.25, 6682.59, 6502.18" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.790306, 0.766386, 0.724278", \
            "0.771059, 0.74639, 0.704318", \
            "0.750988, 0.726249, 0.684024" \
          );
        }
        fall_power (energy_template) {
          index_1 ("8671.83, 69374.6, 277499");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.68072, 1.68558, 1.69548", \
            "1.66532, 1.67014, 1.67902", \
            "1.65041, 1.65304, 1.65982" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.1301e+06, 1.18098e+06, 1.29337e+06", \
            "1.15763e+06, 1.20854e+06, 1.3211e+06", \
            "1.29555e+06, 1.34648e+06, 1.45914e+06" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "121553, 142596, 173397", \
            "121682, 142674, 173541", \
            "121804, 142795, 173670" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "60063.6, 62685.4, 67576.2", \
            "94401.7, 97054.1, 101984", \
            "200739, 205153, 212808" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "5721.38, 6155.39, 6881.99", \
            "5797.87, 6223.45, 6935.24", \
            "10098.1, 10282.5, 10422.4" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.209421, 0.184141, 0.146306", \
            "0.190169, 0.165538, 0.123545", \
            "0.172194, 0.146822, 0.105669" \
          );
        }
        fall_power (energy_template) {
          index_1 ("8672.67, 69381.4, 277526");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.02925, 2.03365, 2.04214", \
            "2.08211, 2.0862, 2.0942", \
            "2.34735, 2.34903, 2.35429" \
          );
        }
      }
    }
  }
  cell (on12_inv_1) {
    area : 5.6304;
    cell_leakage_power : 0.000273219;
    leakage_power () {
      when : "!A";
      value : 3.62124e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.000510225;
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
      capacitance : 2.3217;
      rise_capacitance : 2.3217;
      fall_capacitance : 2.32142;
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
          index_1 ("270.267, 2162.14, 8648.56");
          index_2 ("0.5, 3, 16");
          values ( \
            "736.044, 1291.57, 4139.57", \
            "1972.48, 2525.15, 5376.16", \
            "5678.55, 6732.25, 9650.02" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("270.267, 2162.14, 8648.56");
          index_2 ("0.5, 3, 16");
          values ( \
            "638.914, 1408.03, 5405.36", \
            "673.603, 1408.41, 5405.37", \
            "1927.03, 2156.2, 5405.73" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("270.267, 2162.14, 8648.56");
          index_2 ("0.5, 3, 16");
          values ( \
            "284.815, 366.232, 786.089", \
            "1605.34, 1749.29, 2176.88", \
            "5280.78, 5851.49, 6898.71" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("270.267, 2162.14, 8648.56");
          index_2 ("0.5, 3, 16");
          values ( \
            "88.3197, 193.712, 743.119", \
            "241.817, 278.879, 743.189", \
            "988.614, 1075.22, 1196.48" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("270.267, 2162.14, 8648.56");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.523344, 0.528854, 0.534067", \
            "0.511442, 0.516542, 0.524051", \
            "0.505757, 0.510597, 0.515945" \
          );
        }
        fall_power (energy_template) {
          index_1 ("270.267, 2162.14, 8648.56");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0558033, -0.0528508, -0.0509601", \
            "-0.0695756, -0.0634801, -0.0551874", \
            "-0.0779344, -0.0727171, -0.0632076" \
          );
        }
      }
    }
  }
  cell (on12_mux2_1) {
    area : 20.6448;
    cell_leakage_power : 0.00081532;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.000577665;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.00105297;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.000577665;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.00105297;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.000577665;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.00105297;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.000577665;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.00105297;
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
      capacitance : 5.59192;
      rise_capacitance : 5.58938;
      fall_capacitance : 5.59192;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 5.7552;
      rise_capacitance : 5.7552;
      fall_capacitance : 5.75336;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.14738;
      rise_capacitance : 5.14663;
      fall_capacitance : 5.14738;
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
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "1986.17, 2544.41, 5399.02", \
            "3230.34, 3786.93, 6640.44", \
            "7687.83, 8244.36, 11097" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "648.041, 1416.01, 5413.31", \
            "648.647, 1415.94, 5413.19", \
            "651.697, 1417.66, 5413.17" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "2639.16, 2779.54, 3250.89", \
            "3937.88, 4078.33, 4549.7", \
            "8524.35, 8664.63, 9136.47" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "273.325, 362.418, 860.18", \
            "274.069, 362.909, 860.311", \
            "275.305, 364.163, 860.515" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.17582, 0.18186, 0.190357", \
            "0.156784, 0.162781, 0.170601", \
            "0.141428, 0.146804, 0.154499" \
          );
        }
        fall_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.42034, 1.42838, 1.43651", \
            "1.40608, 1.41386, 1.42177", \
            "1.39615, 1.40309, 1.41188" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "2009.14, 2566.19, 5421.04", \
            "3240.49, 3797.68, 6650.62", \
            "7695.41, 8252.12, 11104" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "648.032, 1416.24, 5413.3", \
            "647.401, 1416.33, 5413.32", \
            "650.59, 1416.95, 5413.17" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "2533.44, 2673.78, 3145.01", \
            "3898.41, 4038.81, 4509.8", \
            "8506.44, 8646.93, 9118.81" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "273.322, 362.393, 860.196", \
            "273.838, 363.223, 860.182", \
            "275.003, 364.01, 860.288" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.311752, 0.317877, 0.326199", \
            "0.295106, 0.30121, 0.308635", \
            "0.27971, 0.284948, 0.292768" \
          );
        }
        fall_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.26");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.2846, 1.29283, 1.30033", \
            "1.26882, 1.2766, 1.2843", \
            "1.25858, 1.26529, 1.27413" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "2322.12, 2879.12, 5732.95", \
            "3709.85, 4266.44, 7121.17", \
            "8040.55, 8596.87, 11450.6" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "648.027, 1415.87, 5413.3", \
            "648.61, 1416.01, 5413.19", \
            "652.607, 1417.54, 5413.16" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "4340.34, 4480.75, 4952.06", \
            "5570.11, 5710.59, 6181.84", \
            "9858.15, 9998.58, 10469.9" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "274.027, 363.235, 860.261", \
            "273.88, 363.331, 860.185", \
            "273.991, 362.974, 860.362" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.314418, 0.319963, 0.328108", \
            "0.290586, 0.296623, 0.305555", \
            "0.270075, 0.275925, 0.284071" \
          );
        }
        fall_power (energy_template) {
          index_1 ("270.664, 2165.31, 8661.25");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.2592, 2.26747, 2.27509", \
            "2.24039, 2.24835, 2.25605", \
            "2.22871, 2.2367, 2.24423" \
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
