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
          index_1 ("500, 50");
          index_2 ("3, 0.5");
          values ("2600, 2500", "2100, 2000");
        }
        fall_transition (delay_template) {
          index_1 ("500, 50");
          index_2 ("3, 0.5");
          values ("750, 700", "650, 600");
        }
      }
    }
  }
}
