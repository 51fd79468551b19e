# B is on neither cell; our card is checked first
[[pair]]
ours = "on12_inv_1"
kit = "sky130_fd_sc_hd__inv_1"
made = true
outputs = { Y = "!A", X = "!B" }
paths = ["B>X"]
