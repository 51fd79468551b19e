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
      capacitance : 1.77219;
      rise_capacitance : 1.77219;
      fall_capacitance : 1.77083;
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
          index_1 ("9.01343, 27.0403, 72.1074, 144.215, 288.43");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "21.0961, 25.9338, 38.2299, 65.4253, 124.118", \
            "31.8462, 36.6847, 49.0051, 76.2199, 136.758", \
            "58.7734, 63.693, 75.981, 103.198, 164.296", \
            "93.2645, 102.79, 119.162, 146.402, 207.521", \
            "139.436, 158.154, 190.785, 232.284, 293.976" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9.01343, 27.0403, 72.1074, 144.215, 288.43");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "19.5628, 26.8224, 45.4851, 86.9597, 180.268", \
            "19.5729, 26.8272, 45.4845, 86.9583, 180.267", \
            "25.5585, 30.4057, 46.1603, 86.9552, 180.265", \
            "48.3695, 49.8767, 57.9725, 89.6642, 180.264", \
            "96.4355, 99.7356, 104.305, 117.385, 186.11" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9.01343, 27.0403, 72.1074, 144.215, 288.43");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "20.7577, 25.1559, 36.3194, 60.9183, 116.152", \
            "32.8764, 37.3152, 48.5561, 73.2608, 128.552", \
            "63.6985, 68.1101, 79.3543, 104.13, 159.518", \
            "111.715, 117.538, 128.964, 153.711, 209.142", \
            "194.707, 206.284, 226.203, 253.152, 308.534" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9.01343, 27.0403, 72.1074, 144.215, 288.43");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "16.5455, 22.6486, 38.3438, 73.2298, 151.72", \
            "16.5394, 22.6557, 38.3456, 73.2315, 151.72", \
            "17.7353, 23.0465, 38.3515, 73.2243, 151.721", \
            "27.5777, 30.2511, 40.9665, 73.2392, 151.724", \
            "55.8292, 57.4191, 60.5868, 80.9148, 151.739" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("9.01343, 27.0403, 72.1074, 144.215, 288.43");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "0.434499, 0.435654, 0.436918, 0.437597, 0.136327", \
            "0.430141, 0.431921, 0.434311, 0.4359, 0.329802", \
            "0.424975, 0.426795, 0.42967, 0.432718, 0.429733", \
            "0.422146, 0.423947, 0.42639, 0.429468, 0.432413", \
            "0.422465, 0.422823, 0.42408, 0.42636, 0.429017" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9.01343, 27.0403, 72.1074, 144.215, 288.43");
          index_2 ("0.5, 1.2, 3, 7, 16");
          values ( \
            "-0.0153217, -0.012884, -0.0106774, -0.00890337, -0.0100436", \
            "-0.0245219, -0.0212644, -0.0165305, -0.0123856, -0.0102577", \
            "-0.0338166, -0.030712, -0.0251731, -0.0188982, -0.0136386", \
            "-0.0388853, -0.0363111, -0.0315707, -0.0251689, -0.0183562", \
            "-0.0408197, -0.0394297, -0.0359792, -0.031032, -0.024272" \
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
