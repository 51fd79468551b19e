/* on12_ff_100C_0v50: written by characterize (python -m characterize) from the extracted netlists; do not edit */
library (on12_ff_100C_0v50) {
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
  operating_conditions (ff_100C_0v50) {
    process : 1;
    temperature : 100;
    voltage : 0.5;
  }
  default_operating_conditions : ff_100C_0v50;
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
    cell_leakage_power : 107.02;
    leakage_power () {
      when : "!A";
      value : 14.9708;
    }
    leakage_power () {
      when : "A";
      value : 199.069;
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
      capacitance : 2.77004;
      rise_capacitance : 2.77004;
      fall_capacitance : 2.76734;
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
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.15361, 3.70573, 11.5058", \
            "5.06911, 6.59375, 14.4268", \
            "11.5251, 15.6245, 24.5687" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.7558, 3.86114, 14.8124", \
            "2.08392, 3.86982, 14.8123", \
            "7.53202, 8.48714, 15.2202" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.23546, 1.86275, 5.03033", \
            "4.35311, 5.12236, 8.32267", \
            "11.573, 14.2781, 19.6696" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.665058, 1.43639, 5.44983", \
            "1.17079, 1.60949, 5.45095", \
            "4.54353, 5.14587, 6.69506" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.592228, 0.605927, 0.609997", \
            "0.568867, 0.578407, 0.59639", \
            "0.584965, 0.58214, 0.582579" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.74062, 5.92496, 23.6998");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0611725, -0.0544069, -0.0437114", \
            "-0.100015, -0.0840002, -0.0583939", \
            "-0.0965485, -0.0943665, -0.0773399" \
          );
        }
      }
    }
  }
  cell (on12_mux2_1) {
    area : 20.6448;
    cell_leakage_power : 322.089;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 230.846;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 414.944;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 230.093;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 414.3;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 230.203;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 414.19;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 229.019;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 413.117;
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
      capacitance : 7.32287;
      rise_capacitance : 7.31206;
      fall_capacitance : 7.32287;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with !A0&S */
      capacitance : 7.48833;
      rise_capacitance : 7.47979;
      fall_capacitance : 7.48833;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 6.37257;
      rise_capacitance : 6.33655;
      fall_capacitance : 6.37257;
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
          index_1 ("0.745053, 5.96042, 23.8417");
          index_2 ("0.5, 3, 16");
          values ( \
            "10.3863, 11.9645, 19.8205", \
            "13.0274, 14.601, 22.4537", \
            "23.8743, 25.44, 33.2791" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.745053, 5.96042, 23.8417");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.90376, 3.96528, 14.901", \
            "1.90426, 3.96659, 14.9008", \
            "1.91708, 3.97635, 14.9017" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.745053, 5.96042, 23.8417");
          index_2 ("0.5, 3, 16");
          values ( \
            "9.84221, 10.7201, 14.0904", \
            "12.5872, 13.4652, 16.8342", \
            "23.3665, 24.2367, 27.6057" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.745053, 5.96042, 23.8417");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.26409, 1.95496, 5.75243", \
            "1.27157, 1.95806, 5.75439", \
            "1.28792, 1.97987, 5.76372" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("0.745053, 5.96042, 23.8417");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0579679, -0.0451244, -0.0277694", \
            "-0.0856428, -0.0714009, -0.0522009", \
            "-0.097102, -0.0841235, -0.0692535" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.745053, 5.96042, 23.8417");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.83547, 1.85713, 1.88526", \
            "1.81646, 1.83254, 1.861", \
            "1.81902, 1.83528, 1.85792" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.745051, 5.9604, 23.8416");
          index_2 ("0.5, 3, 16");
          values ( \
            "10.6641, 12.2405, 20.0972", \
            "13.1693, 14.7436, 22.5948", \
            "23.9666, 25.5325, 33.3703" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.745051, 5.9604, 23.8416");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.90317, 3.96535, 14.9011", \
            "1.90214, 3.96698, 14.9014", \
            "1.9067, 3.97224, 14.9006" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.745051, 5.9604, 23.8416");
          index_2 ("0.5, 3, 16");
          values ( \
            "9.32762, 10.207, 13.577", \
            "12.3638, 13.2435, 16.6107", \
            "23.2826, 24.154, 27.523" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.745051, 5.9604, 23.8416");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.26338, 1.95343, 5.75312", \
            "1.27385, 1.95799, 5.7555", \
            "1.29304, 1.98594, 5.76513" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("0.745051, 5.9604, 23.8416");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.149766, 0.163846, 0.180531", \
            "0.125473, 0.139235, 0.15858", \
            "0.113387, 0.127409, 0.142339" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.745051, 5.9604, 23.8416");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.63009, 1.65275, 1.68052", \
            "1.60693, 1.62872, 1.65137", \
            "1.61348, 1.62963, 1.65236" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.745044, 5.96036, 23.8414");
          index_2 ("0.5, 3, 16");
          values ( \
            "12.8701, 14.4428, 22.3007", \
            "16.1289, 17.7032, 25.5596", \
            "26.6204, 28.1959, 36.0501" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("0.745044, 5.96036, 23.8414");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.90354, 3.96545, 14.9012", \
            "1.90321, 3.96592, 14.9008", \
            "1.91028, 3.97467, 14.902" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.745044, 5.96036, 23.8414");
          index_2 ("0.5, 3, 16");
          values ( \
            "15.0095, 15.8841, 19.2527", \
            "17.8886, 18.7671, 22.1365", \
            "28.0758, 28.9555, 32.3238" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("0.745044, 5.96036, 23.8414");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.26484, 1.95577, 5.75337", \
            "1.27093, 1.96406, 5.755", \
            "1.27351, 1.97003, 5.76255" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("0.745044, 5.96036, 23.8414");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.224916, 0.23451, 0.249347", \
            "0.174101, 0.188413, 0.209731", \
            "0.153364, 0.168842, 0.189164" \
          );
        }
        fall_power (energy_template) {
          index_1 ("0.745044, 5.96036, 23.8414");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.78243, 2.81118, 2.83234", \
            "2.7456, 2.76742, 2.79005", \
            "2.74684, 2.76628, 2.79035" \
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
