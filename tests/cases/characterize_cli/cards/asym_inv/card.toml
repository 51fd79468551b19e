# asym_inv: an inverter whose input takes more charge rising than falling
name = "asym_inv"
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
