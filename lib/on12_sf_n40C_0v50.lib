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
    cell_leakage_power : 0.00660117;
    leakage_power () {
      when : "!A";
      value : 0.0131419;
    }
    leakage_power () {
      when : "A";
      value : 6.04985e-05;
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
      capacitance : 1.75174;
      rise_capacitance : 1.75156;
      fall_capacitance : 1.75174;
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
          index_1 ("2450.49, 19603.9, 78415.6");
          index_2 ("0.5, 3, 16");
          values ( \
            "5118.08, 9391.04, 31453.2", \
            "16545.5, 20754.9, 42771.9", \
            "49436, 58776.8, 81932.6" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("2450.49, 19603.9, 78415.6");
          index_2 ("0.5, 3, 16");
          values ( \
            "5287.68, 12340.4, 49009.4", \
            "6371.29, 12414.8, 49008.4", \
            "19248, 21540.8, 49472.2" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("2450.49, 19603.9, 78415.6");
          index_2 ("0.5, 3, 16");
          values ( \
            "910.577, 1110.36, 1461.95", \
            "2889.29, 4527.41, 7306", \
            "124.471, 6655.74, 17754.2" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("2450.49, 19603.9, 78415.6");
          index_2 ("0.5, 3, 16");
          values ( \
            "364.428, 401.067, 430.89", \
            "3054.69, 3226.71, 3388.5", \
            "12299.2, 12927.3, 13393.1" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("2450.49, 19603.9, 78415.6");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.386114, 0.39031, 0.113428", \
            "0.380569, 0.382399, 0.381937", \
            "0.393584, 0.390086, 0.386394" \
          );
        }
        fall_power (energy_template) {
          index_1 ("2450.49, 19603.9, 78415.6");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.00763078, -0.00612159, -0.00529914", \
            "-0.0134775, -0.0107958, -0.00648194", \
            "-0.00991712, -0.0109759, -0.00962744" \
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
