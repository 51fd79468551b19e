# the waiting mux names Y, which its kit cell's outputs do not have
[[pair]]
ours = "on12_inv_1"
kit = "sky130_fd_sc_hd__inv_1"
made = true
outputs = { Y = "!A" }
paths = ["A>Y"]

[[pair]]
ours = "on12_mux2_1"
kit = "sky130_fd_sc_hd__mux2_1"
made = false
outputs = { X = "(A0&!S)|(A1&S)" }
paths = ["A0>Y"]
