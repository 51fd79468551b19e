[[pair]]
ours = "on12_inv_1"
kit = "sky130_fd_sc_hd__inv_1"
made = true
outputs = { Y = "!A" }
paths = ["A>Y"]

[[pair]]
ours = "on12_inv_1"
kit = "sky130_fd_sc_hd__inv_2"
made = false
