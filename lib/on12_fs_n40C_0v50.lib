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
    cell_leakage_power : 0.0448455;
    leakage_power () {
      when : "!A";
      value : 2.10335e-05;
    }
    leakage_power () {
      when : "A";
      value : 0.08967;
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
      capacitance : 1.7087;
      rise_capacitance : 1.7087;
      fall_capacitance : 1.7083;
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
          index_1 ("2203.52, 17628.1, 70512.5");
          index_2 ("0.5, 3, 16");
          values ( \
            "1177.14, 1496.59, 2136.67", \
            "2684.54, 5156.73, 9514.34", \
            "-4942.84, 3834.37, 20080.3" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("2203.52, 17628.1, 70512.5");
          index_2 ("0.5, 3, 16");
          values ( \
            "629.876, 686.458, 1195.06", \
            "4878.97, 5297.83, 5716.51", \
            "17720.7, 19596.7, 21854.6" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("2203.52, 17628.1, 70512.5");
          index_2 ("0.5, 3, 16");
          values ( \
            "5221.97, 9564.56, 31907.7", \
            "16358.4, 20663.6, 42975.3", \
            "53203.7, 59166.4, 81409.9" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("2203.52, 17628.1, 70512.5");
          index_2 ("0.5, 3, 16");
          values ( \
            "4732.28, 11080.5, 44069.8", \
            "4815.53, 11081.5, 44069.9", \
            "11155.7, 13556.8, 44068.8" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("2203.52, 17628.1, 70512.5");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.432063, 0.432974, 0.431862", \
            "0.427619, 0.430627, 0.429762", \
            "0.432223, 0.428896, 0.425825" \
          );
        }
        fall_power (energy_template) {
          index_1 ("2203.52, 17628.1, 70512.5");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0532598, -0.0474778, -0.0379233", \
            "-0.0630818, -0.0593361, -0.0522586", \
            "-0.0621086, -0.0617006, -0.0587611" \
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
