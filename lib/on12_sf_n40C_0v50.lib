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
  cell (on12_gdimux2_1) {
    area : 26.2752;
    cell_leakage_power : 0.0118969;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.00251448;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.00470024;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.068604;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.00365094;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.00367848;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.00469763;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.00367848;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.00365073;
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
      capacitance : 8.4218;
      rise_capacitance : 8.4218;
      fall_capacitance : 5.79338;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 7.59049;
      rise_capacitance : 7.58148;
      fall_capacitance : 7.59049;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 8.49815;
      rise_capacitance : 8.49815;
      fall_capacitance : 8.24279;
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
          index_1 ("1.28909e+06, 1.03128e+07, 4.1251e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "906687, 912263, 1.06162e+06", \
            "5.11761e+06, 5.12246e+06, 5.25924e+06", \
            "1.52538e+07, 1.5258e+07, 1.53424e+07" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.28909e+06, 1.03128e+07, 4.1251e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "209237, 215928, 310580", \
            "205805, 211399, 360460", \
            "443552, 448466, 549654" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.28909e+06, 1.03128e+07, 4.1251e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.49209e+08, 3.50458e+08, 3.56286e+08", \
            "3.50394e+08, 3.51612e+08, 3.57515e+08", \
            "3.5623e+08, 3.57559e+08, 3.63384e+08" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.28909e+06, 1.03128e+07, 4.1251e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.36432e+07, 2.37775e+07, 2.58003e+07", \
            "2.36015e+07, 2.37241e+07, 2.58123e+07", \
            "2.37249e+07, 2.37667e+07, 2.58248e+07" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1.28909e+06, 1.03128e+07, 4.1251e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.1275, 0.132402, 0.123135", \
            "0.24631, 0.129076, 0.117865", \
            "0.717451, 0.714671, 0.697519" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.28909e+06, 1.03128e+07, 4.1251e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "287.604, 287.308, 285.844", \
            "295.422, 295.136, 293.683", \
            "320.837, 320.539, 319.096" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("24588.3, 196706, 786824");
          index_2 ("0.5, 3, 16");
          values ( \
            "55945.9, 74440.5, 169553", \
            "50581.3, 68841.2, 163615", \
            "-12303.4, 5336.77, 100106" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("24588.3, 196706, 786824");
          index_2 ("0.5, 3, 16");
          values ( \
            "23734.1, 49884, 188504", \
            "23787.8, 50107, 188560", \
            "29658.4, 52185.2, 189096" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("24588.3, 196706, 786824");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.32145e+06, 1.34509e+06, 1.77129e+06", \
            "1.27039e+06, 1.41626e+06, 1.73086e+06", \
            "1.82484e+06, 1.97206e+06, 2.28928e+06" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("24588.3, 196706, 786824");
          index_2 ("0.5, 3, 16");
          values ( \
            "372829, 421473, 492111", \
            "367123, 419860, 487217", \
            "372112, 424580, 491668" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("24588.3, 196706, 786824");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.317714, 0.325588, 0.329462", \
            "0.31138, 0.307703, 0.322823", \
            "0.31716, 0.314822, 0.328167" \
          );
        }
        fall_power (energy_template) {
          index_1 ("24588.3, 196706, 786824");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.41972, 1.34988, 1.29465", \
            "1.43381, 1.38013, 1.31543", \
            "1.53988, 1.49361, 1.42287" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1.28701e+06, 1.02961e+07, 4.11844e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "824187, 842428, 937146", \
            "4.5686e+06, 4.59519e+06, 4.69321e+06", \
            "1.59301e+07, 1.61006e+07, 1.62115e+07" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.28701e+06, 1.02961e+07, 4.11844e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "26764.1, 51147.7, 188597", \
            "59656.3, 80940.7, 193733", \
            "321768, 294554, 303066" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.28701e+06, 1.02961e+07, 4.11844e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.50368e+08, 3.51604e+08, 3.57473e+08", \
            "3.56639e+08, 3.57868e+08, 3.63785e+08", \
            "3.78957e+08, 3.8021e+08, 3.86025e+08" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.28701e+06, 1.02961e+07, 4.11844e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.36879e+07, 2.37341e+07, 2.58263e+07", \
            "2.36161e+07, 2.37719e+07, 2.58149e+07", \
            "2.37332e+07, 2.37351e+07, 2.58397e+07" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1.28701e+06, 1.02961e+07, 4.11844e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.7577, 0.796897, 0.761935", \
            "0.780582, 0.771985, 0.791185", \
            "1.55735, 1.07652, 0.999754" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.28701e+06, 1.02961e+07, 4.11844e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "287.87, 287.539, 286.113", \
            "293.57, 293.256, 291.83", \
            "312.777, 312.48, 311.02" \
          );
        }
      }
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
    cell_leakage_power : 0.00545962;
    leakage_power () {
      when : "!A0&!A1&!S";
      value : 0.0072789;
    }
    leakage_power () {
      when : "!A0&!A1&S";
      value : 0.00364292;
    }
    leakage_power () {
      when : "!A0&A1&!S";
      value : 0.00727545;
    }
    leakage_power () {
      when : "!A0&A1&S";
      value : 0.00364292;
    }
    leakage_power () {
      when : "A0&!A1&!S";
      value : 0.00727545;
    }
    leakage_power () {
      when : "A0&!A1&S";
      value : 0.00364292;
    }
    leakage_power () {
      when : "A0&A1&!S";
      value : 0.00727545;
    }
    leakage_power () {
      when : "A0&A1&S";
      value : 0.00364292;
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
      capacitance : 5.72859;
      rise_capacitance : 5.72718;
      fall_capacitance : 5.72859;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 5.89702;
      rise_capacitance : 5.89382;
      fall_capacitance : 5.89702;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.37853;
      rise_capacitance : 5.37853;
      fall_capacitance : 5.37175;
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
          index_1 ("9415.31, 75322.5, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "35178.3, 53607.3, 148796", \
            "39419.5, 57785.5, 152850", \
            "21156.2, 39513, 134536" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9415.31, 75322.5, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "22922.8, 49515.6, 188306", \
            "23182.4, 49668.5, 188304", \
            "23659.9, 50040.6, 188457" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9415.31, 75322.5, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "41633.2, 44322.4, 49340.7", \
            "87081.8, 89772.8, 94889.1", \
            "245551, 248868, 254597" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9415.31, 75322.5, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "6559.02, 7154.7, 8031.11", \
            "6566.4, 7135.59, 8053.73", \
            "8760.28, 8776.22, 8645.21" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("9415.31, 75322.5, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.110158, 0.115182, 0.123276", \
            "0.0983708, 0.103138, 0.110578", \
            "0.0889486, 0.0936326, 0.100612" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9415.31, 75322.5, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.48389, 1.48788, 1.48947", \
            "1.45843, 1.46194, 1.46513", \
            "1.44982, 1.45229, 1.45651" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("9415.42, 75323.3, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "37604.1, 56020.2, 151225", \
            "40031.4, 58411.7, 153452", \
            "21253.2, 39631.9, 134604" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9415.42, 75323.3, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "22923.1, 49527.2, 188309", \
            "23213.6, 49678.3, 188298", \
            "23654.1, 50027.3, 188467" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9415.42, 75323.3, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "41557.2, 44248.7, 49328.4", \
            "87080.3, 89693.6, 94780.9", \
            "245385, 248857, 254528" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9415.42, 75323.3, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "6504.97, 7131.4, 7998.24", \
            "6580.31, 7168.02, 8009.26", \
            "8857.46, 8743.44, 8621.04" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("9415.42, 75323.3, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.271301, 0.2764, 0.28417", \
            "0.260408, 0.26495, 0.27255", \
            "0.25141, 0.256146, 0.262881" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9415.42, 75323.3, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.32258, 1.32826, 1.32625", \
            "1.29611, 1.29907, 1.30251", \
            "1.28679, 1.28922, 1.29343" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "98017.3, 116449, 211609", \
            "143918, 162344, 257504", \
            "304048, 322502, 417598" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "22939.4, 49524.3, 188304", \
            "22929.3, 49533.5, 188308", \
            "23088.5, 49498.6, 188297" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "75547.6, 78261.2, 83347.4", \
            "121657, 124321, 129384", \
            "280604, 283371, 288423" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "6544.98, 7145.75, 8018.75", \
            "6554.28, 7139.07, 8019.29", \
            "6544.37, 7138.25, 8004.56" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.22207, 1.22694, 1.23493", \
            "1.20718, 1.21188, 1.2196", \
            "1.20406, 1.20857, 1.21684" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.22725, 2.23101, 2.23228", \
            "2.21412, 2.21759, 2.21899", \
            "2.21244, 2.21634, 2.2178" \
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
