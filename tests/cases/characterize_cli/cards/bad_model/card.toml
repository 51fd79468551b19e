# bad_model: an inverter whose netlist names a model that does not exist
name = "bad_model"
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
