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
    cell_leakage_power : 372.573;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 251.123;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 495.621;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 250.361;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 495.005;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 250.507;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 494.859;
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
      capacitance : 7.33233;
      rise_capacitance : 7.32781;
      fall_capacitance : 7.33233;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with !A0&S, fall_capacitance with !A0&S */
      capacitance : 7.50553;
      rise_capacitance : 7.49578;
      fall_capacitance : 7.50553;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 6.1822;
      rise_capacitance : 6.1822;
      fall_capacitance : 6.17121;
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
          index_1 ("1.74527, 13.9622, 55.8486");
          index_2 ("0.5, 3, 16");
          values ( \
            "19.8964, 21.7262, 27.8186", \
            "26.927, 28.7539, 34.8461", \
            "53.4368, 55.3094, 61.405" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.74527, 13.9622, 55.8486");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.14165, 4.1702, 10.8434", \
            "3.13867, 4.19614, 10.8493", \
            "3.23558, 4.24807, 10.8607" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.74527, 13.9622, 55.8486");
          index_2 ("0.5, 3, 16");
          values ( \
            "21.2611, 25.3569, 45.7644", \
            "27.0367, 31.1199, 51.4903", \
            "51.7627, 55.7654, 76.0394" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.74527, 13.9622, 55.8486");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.4912, 9.36973, 34.9053", \
            "4.49732, 9.37224, 34.9066", \
            "4.57342, 9.40547, 34.908" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1.74527, 13.9622, 55.8486");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0212935, -0.00902514, 0.0033061", \
            "-0.0482385, -0.0363321, -0.0255859", \
            "-0.0767115, -0.0693262, -0.0559849" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.74527, 13.9622, 55.8486");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.78568, 1.80308, 1.83241", \
            "1.77133, 1.7882, 1.81476", \
            "1.75858, 1.76881, 1.78614" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1.74529, 13.9623, 55.8493");
          index_2 ("0.5, 3, 16");
          values ( \
            "20.6402, 22.4676, 28.5629", \
            "27.2862, 29.1114, 35.2047", \
            "53.5429, 55.3774, 61.4757" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.74529, 13.9623, 55.8493");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.13153, 4.17257, 10.8443", \
            "3.13968, 4.20389, 10.8479", \
            "3.2302, 4.24891, 10.8673" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.74529, 13.9623, 55.8493");
          index_2 ("0.5, 3, 16");
          values ( \
            "20.8266, 24.9127, 45.3274", \
            "26.8644, 30.9461, 51.3138", \
            "51.7155, 55.7158, 75.9913" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.74529, 13.9623, 55.8493");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.49101, 9.36978, 34.9055", \
            "4.49938, 9.37291, 34.9061", \
            "4.56201, 9.4056, 34.9083" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("1.74529, 13.9623, 55.8493");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.160928, 0.173863, 0.184564", \
            "0.138382, 0.152424, 0.161436", \
            "0.109708, 0.117368, 0.130449" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.74529, 13.9623, 55.8493");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.60407, 1.62326, 1.65244", \
            "1.58901, 1.60605, 1.63236", \
            "1.57631, 1.58614, 1.60383" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1.74529, 13.9623, 55.8492");
          index_2 ("0.5, 3, 16");
          values ( \
            "33.2266, 35.0502, 41.1429", \
            "40.6771, 42.5041, 48.5984", \
            "68.5074, 70.369, 76.4577" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.74529, 13.9623, 55.8492");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.13181, 4.17381, 10.8421", \
            "3.13994, 4.19217, 10.8454", \
            "3.15299, 4.19132, 10.8626" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.74529, 13.9623, 55.8492");
          index_2 ("0.5, 3, 16");
          values ( \
            "25.4098, 29.5099, 49.9198", \
            "32.9412, 37.0389, 57.4461", \
            "60.7411, 64.8345, 85.2239" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.74529, 13.9623, 55.8492");
          index_2 ("0.5, 3, 16");
          values ( \
            "4.48941, 9.36967, 34.9056", \
            "4.48749, 9.36922, 34.9054", \
            "4.50099, 9.38025, 34.9067" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1.74529, 13.9623, 55.8492");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.196122, 0.211423, 0.220599", \
            "0.135054, 0.147564, 0.16015", \
            "0.125616, 0.137417, 0.152726" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.74529, 13.9623, 55.8492");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.3518, 1.37372, 1.40748", \
            "1.28886, 1.30801, 1.34209", \
            "1.27321, 1.29206, 1.32419" \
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
