# creep_inv: an inverter with a slow inner node
name = "creep_inv"
ports = "A VGND VPWR Y"

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "Y"
direction = "output"
function = "!A"

[[pin]]
name = "VPWR"
direction = "inout"
use = "power"

[[pin]]
name = "VGND"
direction = "inout"
use = "ground"
