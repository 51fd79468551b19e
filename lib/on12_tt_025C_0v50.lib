/* on12_tt_025C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_tt_025C_0v50) {
  delay_model : table_lookup;
  in_place_swap_mode : match_footprint;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 0.5;
  operating_conditions (tt_025C_0v50) {
    process : 1;
    temperature : 25;
    voltage : 0.5;
  }
  default_operating_conditions : tt_025C_0v50;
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
    cell_leakage_power : 2.16078;
    leakage_power () {
      when : "!A";
      value : 0.113905;
    }
    leakage_power () {
      when : "A";
      value : 4.20765;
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
      capacitance : 1.77209;
      rise_capacitance : 1.77158;
      fall_capacitance : 1.77209;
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
          index_1 ("9.0134, 27.0402, 72.1072, 144.214, 288.429");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "21.0971, 25.9338, 38.229, 65.4229, 126.475", \
            "31.8475, 36.6831, 48.9985, 76.2113, 137.283", \
            "58.7639, 63.6943, 75.9615, 103.189, 164.289", \
            "93.2635, 102.763, 119.166, 146.405, 207.515", \
            "139.402, 158.124, 190.738, 232.269, 293.971" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9.0134, 27.0402, 72.1072, 144.214, 288.429");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "19.5663, 26.8171, 45.4824, 86.9543, 180.268", \
            "19.5785, 26.8219, 45.4817, 86.9523, 180.266", \
            "25.5789, 30.4362, 46.1849, 86.9493, 180.265", \
            "48.4033, 49.9403, 57.992, 89.657, 180.263", \
            "96.4436, 99.7359, 104.272, 117.409, 186.125" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9.0134, 27.0402, 72.1072, 144.214, 288.429");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "20.7699, 25.148, 36.324, 60.9319, 116.147", \
            "32.8809, 37.3, 48.5494, 73.2513, 128.538", \
            "63.6942, 68.0957, 79.3449, 104.108, 159.497", \
            "111.683, 117.551, 128.935, 153.691, 209.125", \
            "194.747, 206.248, 226.21, 253.154, 308.523" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9.0134, 27.0402, 72.1072, 144.214, 288.429");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "16.558, 22.6424, 38.3439, 73.2279, 151.72", \
            "16.5361, 22.6399, 38.3405, 73.2304, 151.721", \
            "17.7584, 23.0448, 38.3416, 73.2333, 151.719", \
            "27.6862, 30.1639, 40.9889, 73.2293, 151.73", \
            "55.8306, 57.3978, 60.7168, 80.9434, 151.731" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("9.0134, 27.0402, 72.1072, 144.214, 288.429");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.434734, 0.435429, 0.436704, 0.437422, 0.434268", \
            "0.430117, 0.431902, 0.434046, 0.43599, 0.435575", \
            "0.424781, 0.426765, 0.429615, 0.432554, 0.434324", \
            "0.422036, 0.423472, 0.42653, 0.429183, 0.432133", \
            "0.4222, 0.423414, 0.424165, 0.4266, 0.428863" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9.0134, 27.0402, 72.1072, 144.214, 288.429");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "-0.0149406, -0.0131065, -0.0107429, -0.00888764, -0.00768045", \
            "-0.0244396, -0.0212012, -0.0164921, -0.0124057, -0.00971647", \
            "-0.0339802, -0.0305821, -0.0251638, -0.018914, -0.0136206", \
            "-0.0389325, -0.0363141, -0.031523, -0.0251713, -0.0183592", \
            "-0.0408421, -0.0393373, -0.0360002, -0.0310336, -0.0243126" \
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
