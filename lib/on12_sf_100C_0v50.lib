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
  cell (on12_mux2_1) {
    area : 20.6448;
    cell_leakage_power : 44.1739;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 52.176;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 37.9903;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 51.41;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 36.9425;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 51.128;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 37.2242;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 50.353;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 36.1675;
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
      capacitance : 7.17804;
      rise_capacitance : 7.17675;
      fall_capacitance : 7.17804;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with !A0&S */
      capacitance : 7.36507;
      rise_capacitance : 7.33984;
      fall_capacitance : 7.36507;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 6.11087;
      rise_capacitance : 6.11087;
      fall_capacitance : 6.09612;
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
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "38.0239, 47.5188, 95.7481", \
            "53.4266, 62.8993, 111.053", \
            "102.961, 112.291, 160.103" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "11.0116, 23.3271, 87.6397", \
            "11.0256, 23.3362, 87.6401", \
            "12.3187, 23.7618, 87.6704" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "34.5318, 37.1638, 42.9176", \
            "52.0404, 54.7196, 60.4552", \
            "112.978, 116.238, 122.526" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.11819, 5.95067, 8.3097", \
            "5.10007, 5.96865, 8.34628", \
            "6.91992, 7.22833, 8.73223" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0822206, -0.0698222, -0.0515731", \
            "-0.101039, -0.0905816, -0.0742571", \
            "-0.0585051, -0.0547789, -0.045229" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.84373, 1.8539, 1.87124", \
            "1.81472, 1.82626, 1.84151", \
            "1.81722, 1.82275, 1.83605" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "39.1744, 48.6686, 96.8907", \
            "53.8017, 63.2684, 111.422", \
            "103.452, 112.776, 160.593" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "11.0178, 23.329, 87.6403", \
            "11.0307, 23.3377, 87.6406", \
            "12.3008, 23.7515, 87.6683" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "33.584, 36.2257, 41.9674", \
            "51.7502, 54.4113, 60.1423", \
            "112.804, 116.05, 122.38" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.11745, 5.95104, 8.30811", \
            "5.14372, 5.97453, 8.33893", \
            "6.95371, 7.336, 8.7386" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.124908, 0.135109, 0.154748", \
            "0.108269, 0.119336, 0.136205", \
            "0.152216, 0.155991, 0.165671" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.64142, 1.65441, 1.66628", \
            "1.60744, 1.61888, 1.63303", \
            "1.60845, 1.61396, 1.6276" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "54.1393, 63.6326, 111.859", \
            "71.0983, 80.592, 128.817", \
            "132.532, 142.006, 190.19" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "11.0217, 23.329, 87.6414", \
            "11.0259, 23.3335, 87.6406", \
            "11.0232, 23.3349, 87.6435" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "62.5312, 65.1385, 70.8948", \
            "79.8387, 82.4924, 88.245", \
            "141.131, 143.726, 149.444" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "5.09841, 5.93199, 8.30133", \
            "5.11788, 5.91906, 8.33277", \
            "5.14715, 5.94105, 8.30863" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.28631, 1.29766, 1.31442", \
            "1.25538, 1.26719, 1.28738", \
            "1.28222, 1.2932, 1.31208" \
          );
        }
        fall_power (energy_template) {
          index_1 ("4.38205, 35.0564, 140.226");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.66135, 2.67138, 2.68588", \
            "2.63327, 2.64444, 2.66009", \
            "2.66441, 2.67677, 2.69099" \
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
