# rc_buf: settles to 90% about 3 us after its input edge, so a 0.5 ns pilot would need a 13th doubling
name = "rc_slow"
ports = "A VGND VPWR Y"

[characterize]
pilot_start_ns = 0.5

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "Y"
direction = "output"
function = "A"

[[pin]]
name = "VPWR"
direction = "inout"
use = "power"

[[pin]]
name = "VGND"
direction = "inout"
use = "ground"
