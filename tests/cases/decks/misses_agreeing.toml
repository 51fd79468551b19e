[[deck]]
cell = "on12_inv_1_pin_off_track"
reason = "a pin off its li1 track breaks a template rule that neither deck checks"

[[deck]]
cell = "on12_inv_1"
reason = "listed, though every verdict is pass"
