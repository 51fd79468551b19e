# rc_buf: settles to 90% about 3 us after its input edge, so a 1 ns pilot crosses at its 12th doubling
name = "rc_buf"
ports = "A VGND VPWR Y"

[characterize]
pilot_start_ns = 1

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
