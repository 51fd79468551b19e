library (on12_tt_025C_0v50) {
  cell (sky130_fd_sc_hd__inv_1) {
    area : 3.7536
    leakage_power ( {
