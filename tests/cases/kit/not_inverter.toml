[[pair]]
ours = "on12_buf_2"
kit = "sky130_fd_sc_hd__buf_2"
made = true
outputs = { X = "A" }
