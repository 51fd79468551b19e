/* on12_inv_1 with its cell_fall table left out */
library (on12_sf_n40C_0v50) {
  time_unit : "1ns";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, ff);
  nom_voltage : 0.5;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  cell (on12_inv_1) {
    leakage_power () {
      when : "!A";
      value : 0.0131471;
    }
    leakage_power () {
      when : "A";
      value : 6.15825e-05;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("2450.45, 19603.6, 78414.5");
          index_2 ("0.5, 3, 16");
          values ( \
            "5118.33, 9390.49, 31454", \
            "16544.7, 20755.4, 42767.9", \
            "49441.4, 58784.9, 81933.9" \
          );
        }
      }
    }
  }
}
