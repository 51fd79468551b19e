# an entry without its last window

[[unswitched]]
cell = "sky130_fd_sc_hd__inv_1"
corner = "ss_n40C_0v50"
arc = "A>Y"
doublings = 12
