/* a kit cell at tt with its area and leakage only, for the comparison's readers */
library (on12_tt_025C_0v50) {
  leakage_power_unit : "1pW";
  cell (sky130_fd_sc_hd__inv_1) {
    area : 3.7536;
    leakage_power () {
      when : "!A";
      value : 0.0125;
    }
    leakage_power () {
      when : "A";
      value : 0.0009;
    }
  }
}
