/* on12_sf_n40C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_sf_n40C_0v50) {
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
  operating_conditions (sf_n40C_0v50) {
    process : 1;
    temperature : -40;
    voltage : 0.5;
  }
  default_operating_conditions : sf_n40C_0v50;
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
    cell_leakage_power : 0.00182146;
    leakage_power () {
      when : "!A";
      value : 0.00363772;
    }
    leakage_power () {
      when : "A";
      value : 5.20415e-06;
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
      capacitance : 2.44812;
      rise_capacitance : 2.44739;
      fall_capacitance : 2.44812;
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
          index_1 ("9415.32, 75322.6, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "23697.7, 42165.8, 137397", \
            "69996.3, 88321.3, 183433", \
            "221700, 248271, 342947" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9415.32, 75322.6, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "22778.7, 49476.8, 188306", \
            "23405.2, 49475.9, 188304", \
            "52867.7, 63479.2, 188295" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9415.32, 75322.6, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "1793.52, 2396.01, 3518.88", \
            "-37.1262, 4835.73, 13603.8", \
            "-37012.9, -17629.1, 17026.8" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9415.32, 75322.6, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "1080.38, 1187.77, 1308.18", \
            "8914.44, 9464.35, 9993.98", \
            "35857.4, 37797.6, 39370.5" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("9415.32, 75322.6, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.473034, 0.477586, 0.220562", \
            "0.465883, 0.468389, 0.472665", \
            "0.473053, 0.471604, 0.470803" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9415.32, 75322.6, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0302494, -0.0288541, -0.0280174", \
            "-0.0364809, -0.0339276, -0.0304107", \
            "-0.0348413, -0.0343041, -0.0328544" \
          );
        }
      }
    }
  }
  cell (on12_mux2_1) {
    area : 20.6448;
    cell_leakage_power : 0.00545961;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.0072737;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.00364118;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.0072737;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.00364465;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.00728065;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.00364118;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.00727715;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.00364465;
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
      /* rise_capacitance with A1&!S, fall_capacitance with !A1&!S */
      capacitance : 6.52432;
      rise_capacitance : 6.52432;
      fall_capacitance : 6.5242;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with !A0&S */
      capacitance : 6.77128;
      rise_capacitance : 6.69192;
      fall_capacitance : 6.77128;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.72639;
      rise_capacitance : 5.72639;
      fall_capacitance : 5.722;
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
          index_1 ("9416.65, 75333.2, 301333");
          index_2 ("0.5, 3, 16");
          values ( \
            "32195.2, 50648.9, 145912", \
            "39752.4, 58141.1, 153166", \
            "21387.8, 39772.6, 134743" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9416.65, 75333.2, 301333");
          index_2 ("0.5, 3, 16");
          values ( \
            "22801.6, 49475.3, 188335", \
            "23186.8, 49641.2, 188305", \
            "23753.5, 50005.1, 188445" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9416.65, 75333.2, 301333");
          index_2 ("0.5, 3, 16");
          values ( \
            "41614.7, 44270.7, 49365.8", \
            "87150.2, 89743.1, 94904.8", \
            "245550, 248955, 254615" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9416.65, 75333.2, 301333");
          index_2 ("0.5, 3, 16");
          values ( \
            "6564.31, 7137.92, 8021.88", \
            "6565.41, 7110.93, 8043.57", \
            "8851.13, 8745.94, 8642.66" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("9416.65, 75333.2, 301333");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0649074, -0.0598657, -0.0519485", \
            "-0.0783652, -0.07327, -0.0656844", \
            "-0.0876132, -0.0824536, -0.0767629" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9416.65, 75333.2, 301333");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.65968, 1.66558, 1.66694", \
            "1.63446, 1.63822, 1.64164", \
            "1.62659, 1.62913, 1.63334" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("9416.64, 75333.1, 301332");
          index_2 ("0.5, 3, 16");
          values ( \
            "33717, 52170.4, 147496", \
            "40418.3, 58786.3, 153813", \
            "21466.2, 39872.9, 134838" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9416.64, 75333.1, 301332");
          index_2 ("0.5, 3, 16");
          values ( \
            "22794.2, 49465.5, 188334", \
            "23205.5, 49645.1, 188301", \
            "23780.3, 50033.6, 188442" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9416.64, 75333.1, 301332");
          index_2 ("0.5, 3, 16");
          values ( \
            "41587.3, 44256.5, 49304.7", \
            "87070.7, 89670.1, 94807.1", \
            "245461, 248791, 254498" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9416.64, 75333.1, 301332");
          index_2 ("0.5, 3, 16");
          values ( \
            "6572.98, 7153.76, 8027.25", \
            "6578.49, 7139.48, 8028.38", \
            "8766.85, 8721.24, 8668.43" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("9416.64, 75333.1, 301332");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.106146, 0.111245, 0.118985", \
            "0.0933754, 0.097999, 0.105334", \
            "0.0842824, 0.0889739, 0.0954993" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9416.64, 75333.1, 301332");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.48902, 1.49551, 1.49184", \
            "1.46278, 1.46664, 1.46984", \
            "1.45366, 1.45635, 1.46058" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("9416.72, 75333.8, 301335");
          index_2 ("0.5, 3, 16");
          values ( \
            "67335.1, 85770.1, 181028", \
            "112650, 131088, 226337", \
            "270076, 288482, 383731" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9416.72, 75333.8, 301335");
          index_2 ("0.5, 3, 16");
          values ( \
            "22779.3, 49463.7, 188333", \
            "22787.8, 49451.3, 188335", \
            "22780, 49470.5, 188344" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9416.72, 75333.8, 301335");
          index_2 ("0.5, 3, 16");
          values ( \
            "78754.7, 81441.7, 86531.7", \
            "124747, 127505, 132547", \
            "284374, 287157, 292154" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9416.72, 75333.8, 301335");
          index_2 ("0.5, 3, 16");
          values ( \
            "6516.98, 7125.17, 8023.27", \
            "6537.39, 7148.03, 7974.1", \
            "6541.82, 7142.72, 8021.38" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("9416.72, 75333.8, 301335");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.20586, 1.21147, 1.22002", \
            "1.1892, 1.19473, 1.20254", \
            "1.18308, 1.18795, 1.19581" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9416.72, 75333.8, 301335");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.41326, 2.41896, 2.41834", \
            "2.40012, 2.40389, 2.40545", \
            "2.39948, 2.40305, 2.40417" \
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
