# rc_buf: 650 Mohm into 0.1 fF and the load, so its pilot starts at R times the largest load
name = "rc_buf"
ports = "A VGND VPWR Y"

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
