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
  cell (on12_inv_1) {
    area : 5.6304;
    cell_leakage_power : 0.0448423;
    leakage_power () {
      when : "!A";
      value : 1.56125e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.089669;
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
      capacitance : 1.70835;
      rise_capacitance : 1.70833;
      fall_capacitance : 1.70835;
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
          index_1 ("2203.51, 17628.1, 70512.4");
          index_2 ("0.5, 3, 16");
          values ( \
            "1177, 1502.7, 2062.05", \
            "2696.51, 5165.28, 9517.19", \
            "-4937.63, 3834.85, 20088.9" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("2203.51, 17628.1, 70512.4");
          index_2 ("0.5, 3, 16");
          values ( \
            "626.162, 679.113, 1263.71", \
            "4881.92, 5277.5, 5711.8", \
            "17701.8, 19588.7, 21834.6" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("2203.51, 17628.1, 70512.4");
          index_2 ("0.5, 3, 16");
          values ( \
            "5221.68, 9563.97, 31908.2", \
            "16354.8, 20668, 42977.5", \
            "53222.8, 59169.4, 81416.5" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("2203.51, 17628.1, 70512.4");
          index_2 ("0.5, 3, 16");
          values ( \
            "4736.47, 11080.5, 44070.3", \
            "4828.59, 11082.2, 44070.1", \
            "11144.5, 13523.3, 44066.6" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("2203.51, 17628.1, 70512.4");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.432069, 0.432935, 0.154174", \
            "0.427239, 0.428818, 0.424898", \
            "0.43224, 0.429613, 0.426996" \
          );
        }
        fall_power (energy_template) {
          index_1 ("2203.51, 17628.1, 70512.4");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0531591, -0.0474062, -0.0478039", \
            "-0.0633132, -0.059427, -0.0524254", \
            "-0.0620457, -0.0616857, -0.0586999" \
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
