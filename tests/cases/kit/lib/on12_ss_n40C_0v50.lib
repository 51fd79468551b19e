/* the same kit cell left out at ss, where its pilot does not cross */
library (on12_ss_n40C_0v50) {
  leakage_power_unit : "1pW";
  cell (on12_inv_1) {
    area : 5.6304;
    leakage_power () {
      when : "!A";
      value : 2.4e-05;
    }
  }
}
