[[pair]]
ours = "on12_mux2_1"
kit = "sky130_fd_sc_hd__mux2_1"
made = false
