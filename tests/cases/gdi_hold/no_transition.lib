library (hold_case) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  cell (on12_gdimux2_1) {
    area : 1;
    pin (X) {
      direction : output;
      timing () {
        related_pin : "S";
        cell_fall (delay_template) {
          index_1 ("50, 500");
          index_2 ("0.5, 3");
          values ("2000, 2100", "2500, 2600");
        }
      }
    }
  }
}
