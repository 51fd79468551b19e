# a kit cell whose pilot did not cross at ss

[[unswitched]]
cell = "sky130_fd_sc_hd__inv_1"
corner = "ss_n40C_0v50"
arc = "A>Y"
doublings = 12
last_window_ns = 204800
