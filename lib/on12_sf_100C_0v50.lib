/* on12_sf_100C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_sf_100C_0v50) {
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
  operating_conditions (sf_100C_0v50) {
    process : 1;
    temperature : 100;
    voltage : 0.5;
  }
  default_operating_conditions : sf_100C_0v50;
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
    cell_leakage_power : 14.4199;
    leakage_power () {
      when : "!A";
      value : 21.5127;
    }
    leakage_power () {
      when : "A";
      value : 7.3271;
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
      capacitance : 2.64226;
      rise_capacitance : 2.64226;
      fall_capacitance : 2.63356;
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
          index_1 ("4.3776, 35.0208, 140.083");
          index_2 ("0.5, 3, 16");
          values ( \
            "12.7164, 22.2585, 70.5294", \
            "30.4352, 39.6869, 87.7101", \
            "77.4345, 97.6829, 149.392" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.3776, 35.0208, 140.083");
          index_2 ("0.5, 3, 16");
          values ( \
            "10.8261, 23.1994, 87.5524", \
            "12.5053, 23.2244, 87.5538", \
            "36.8022, 43.7181, 88.727" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.3776, 35.0208, 140.083");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.2745, 3.83643, 6.34793", \
            "12.7357, 16.609, 24.3277", \
            "21.3617, 35.2322, 63.3138" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.3776, 35.0208, 140.083");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.883481, 1.2917, 4.42345", \
            "6.80846, 7.51731, 9.02043", \
            "24.922, 28.2909, 32.52" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("4.3776, 35.0208, 140.083");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.527014, 0.542684, 0.564434", \
            "0.51534, 0.519997, 0.533693", \
            "0.56418, 0.554247, 0.540571" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.3776, 35.0208, 140.083");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0172123, -0.0103892, -0.00561338", \
            "-0.0362107, -0.0284556, -0.0146016", \
            "0.0022059, -0.00657663, -0.0136491" \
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
