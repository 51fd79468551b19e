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
