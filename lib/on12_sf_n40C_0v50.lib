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
      capacitance : 8.92735;
      rise_capacitance : 8.92735;
      fall_capacitance : 5.80206;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with !A0&S, fall_capacitance with !A0&S */
      capacitance : 9.6459;
      rise_capacitance : 7.14746;
      fall_capacitance : 9.6459;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 8.49674;
      rise_capacitance : 8.49674;
      fall_capacitance : 8.26666;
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
          index_1 ("1.29016e+06, 1.03213e+07, 4.12851e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "921987, 940491, 1.03546e+06", \
            "5.07793e+06, 5.10386e+06, 5.20167e+06", \
            "1.51877e+07, 1.526e+07, 1.54217e+07" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.29016e+06, 1.03213e+07, 4.12851e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "23777.1, 50001.5, 188376", \
            "53189.2, 69325.3, 194028", \
            "162154, 187353, 271990" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.29016e+06, 1.03213e+07, 4.12851e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.49568e+08, 3.50787e+08, 3.56664e+08", \
            "3.50718e+08, 3.5197e+08, 3.5781e+08", \
            "3.56272e+08, 3.57567e+08, 3.63408e+08" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.29016e+06, 1.03213e+07, 4.12851e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.3588e+07, 2.3688e+07, 2.5683e+07", \
            "2.35856e+07, 2.3691e+07, 2.56896e+07", \
            "2.3571e+07, 2.36865e+07, 2.56951e+07" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("1.29016e+06, 1.03213e+07, 4.12851e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0545614, -0.0688409, -0.0455507", \
            "0.0373499, 0.0401346, 0.040078", \
            "0.644096, 0.635955, 0.624178" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.29016e+06, 1.03213e+07, 4.12851e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "287.576, 287.255, 285.821", \
            "295.363, 295.047, 293.605", \
            "320.824, 320.517, 319.084" \
          );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("24945.3, 199562, 798250");
          index_2 ("0.5, 3, 16");
          values ( \
            "56033.1, 74461.1, 169599", \
            "49514.2, 67901.5, 162967", \
            "-14692.7, 3646.65, 98538" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("24945.3, 199562, 798250");
          index_2 ("0.5, 3, 16");
          values ( \
            "23409.3, 49929.9, 188541", \
            "23721.2, 50029.8, 188558", \
            "26729, 51245.9, 189101" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("24945.3, 199562, 798250");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.66159e+06, 1.81112e+06, 2.13367e+06", \
            "1.40389e+06, 1.55037e+06, 1.8679e+06", \
            "1.85837e+06, 2.00579e+06, 2.32344e+06" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("24945.3, 199562, 798250");
          index_2 ("0.5, 3, 16");
          values ( \
            "379952, 433046, 500153", \
            "372014, 424652, 491772", \
            "372830, 425373, 492403" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("24945.3, 199562, 798250");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.356699, 0.360759, 0.366869", \
            "0.344157, 0.347173, 0.353953", \
            "0.334907, 0.347386, 0.350631" \
          );
        }
        fall_power (energy_template) {
          index_1 ("24945.3, 199562, 798250");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.85593, 1.77186, 1.7139", \
            "1.76553, 1.71317, 1.4631", \
            "1.86607, 1.81705, 1.74581" \
          );
        }
      }
      timing () {
        related_pin : "S";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("1.28961e+06, 1.03169e+07, 4.12674e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "825983, 844471, 939448", \
            "4.58417e+06, 4.6059e+06, 4.70164e+06", \
            "1.61154e+07, 1.61535e+07, 1.62637e+07" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("1.28961e+06, 1.03169e+07, 4.12674e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "23833, 50137, 188416", \
            "39833.7, 59616.8, 191115", \
            "83214.6, 99634.8, 209266" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("1.28961e+06, 1.03169e+07, 4.12674e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "3.50374e+08, 3.51607e+08, 3.57453e+08", \
            "3.56784e+08, 3.5807e+08, 3.63907e+08", \
            "3.79108e+08, 3.80357e+08, 3.86203e+08" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("1.28961e+06, 1.03169e+07, 4.12674e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.35534e+07, 2.36628e+07, 2.56791e+07", \
            "2.35579e+07, 2.36778e+07, 2.57082e+07", \
            "2.35567e+07, 2.36769e+07, 2.56982e+07" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("1.28961e+06, 1.03169e+07, 4.12674e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.709512, 0.710134, 0.718527", \
            "0.785707, 0.786045, 0.787832", \
            "1.09364, 1.09233, 1.08817" \
          );
        }
        fall_power (energy_template) {
          index_1 ("1.28961e+06, 1.03169e+07, 4.12674e+07");
          index_2 ("0.5, 3, 16");
          values ( \
            "287.703, 287.376, 285.938", \
            "293.479, 293.167, 291.738", \
            "312.747, 312.429, 310.988" \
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
      capacitance : 2.448;
      rise_capacitance : 2.448;
      fall_capacitance : 2.4471;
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
          index_1 ("9415.41, 75323.2, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "23711.5, 42165.3, 137398", \
            "69976.5, 88304.3, 183407", \
            "221646, 248262, 342922" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9415.41, 75323.2, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "22745.8, 49472.2, 188306", \
            "23539.9, 49477.9, 188305", \
            "52975.9, 63556.7, 188301" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9415.41, 75323.2, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "1808.41, 2408.61, 3535.46", \
            "117.938, 4966.85, 13714.1", \
            "-36778.1, -17472, 17270.4" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9415.41, 75323.2, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "1061.63, 1169.13, 1295.1", \
            "8824.69, 9328.79, 9910.24", \
            "35769, 37542.8, 39212.8" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_template) {
          index_1 ("9415.41, 75323.2, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.47304, 0.477763, 0.485328", \
            "0.466209, 0.469131, 0.474781", \
            "0.472519, 0.470651, 0.470274" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9415.41, 75323.2, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "-0.0300722, -0.028793, -0.0279971", \
            "-0.0363945, -0.0333705, -0.029775", \
            "-0.0345884, -0.0346951, -0.0324018" \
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
      /* rise_capacitance with A1&!S, fall_capacitance with A1&!S */
      capacitance : 5.72781;
      rise_capacitance : 5.72781;
      fall_capacitance : 5.7158;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (A1) {
      direction : input;
      /* rise_capacitance with A0&S, fall_capacitance with A0&S */
      capacitance : 5.89382;
      rise_capacitance : 5.89382;
      fall_capacitance : 5.89126;
      related_power_pin : VPWR;
      related_ground_pin : VGND;
    }
    pin (S) {
      direction : input;
      /* rise_capacitance with A0&!A1, fall_capacitance with A0&!A1 */
      capacitance : 5.3735;
      rise_capacitance : 5.37258;
      fall_capacitance : 5.3735;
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
            "41677, 44346.4, 49411.3", \
            "87241.1, 89910.3, 94983.3", \
            "245682, 249020, 254673" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9415.31, 75322.5, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "6457.48, 7032.08, 7908.99", \
            "6482.15, 7054.79, 7910.44", \
            "8706.96, 8640.61, 8514.85" \
          );
        }
      }
      internal_power () {
        related_pin : "A0";
        rise_power (energy_template) {
          index_1 ("9415.31, 75322.5, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.110159, 0.115199, 0.123349", \
            "0.0983729, 0.103151, 0.110645", \
            "0.0889512, 0.0936452, 0.100679" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9415.31, 75322.5, 301290");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.48244, 1.48651, 1.48821", \
            "1.45981, 1.46324, 1.46664", \
            "1.45092, 1.45356, 1.45773" \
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
            "41654.6, 44325.9, 49389.6", \
            "87134.3, 89805.5, 94879.4", \
            "245582, 248924, 254587" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9415.42, 75323.3, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "6457.52, 7031.48, 7908.58", \
            "6481.3, 7054.07, 7910.19", \
            "8725.83, 8655.46, 8523.95" \
          );
        }
      }
      internal_power () {
        related_pin : "A1";
        rise_power (energy_template) {
          index_1 ("9415.42, 75323.3, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "0.271303, 0.276413, 0.284238", \
            "0.26041, 0.264963, 0.272617", \
            "0.251412, 0.256159, 0.262948" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9415.42, 75323.3, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.32217, 1.32603, 1.32775", \
            "1.29646, 1.2995, 1.30285", \
            "1.28789, 1.29038, 1.29456" \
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
            "98021.5, 116446, 211607", \
            "143926, 162345, 257501", \
            "304048, 322500, 417603" \
          );
        }
        rise_transition (delay_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "22942.5, 49520.5, 188306", \
            "22914.5, 49532.7, 188304", \
            "23088.3, 49504.8, 188312" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "75695, 78361.2, 83426.2", \
            "121743, 124410, 129475", \
            "280792, 283458, 288522" \
          );
        }
        fall_transition (delay_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "6458.99, 7037.03, 7910.84", \
            "6458.65, 7036.42, 7910.82", \
            "6459.24, 7037.54, 7909.77" \
          );
        }
      }
      internal_power () {
        related_pin : "S";
        rise_power (energy_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "1.22194, 1.22715, 1.23507", \
            "1.20657, 1.21175, 1.21957", \
            "1.20411, 1.20867, 1.21705" \
          );
        }
        fall_power (energy_template) {
          index_1 ("9415.42, 75323.4, 301293");
          index_2 ("0.5, 3, 16");
          values ( \
            "2.22775, 2.23159, 2.23281", \
            "2.21434, 2.21796, 2.21944", \
            "2.21355, 2.21735, 2.21863" \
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
