[[deck]]
cell = "on12_inv_1_pin_off_track"
