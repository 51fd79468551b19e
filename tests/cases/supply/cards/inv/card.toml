# inv: an inverter of minimum devices, for tests of the supply search
name = "inv"
sites = 3
function = "Y = !A"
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

# the first slot of the supply search, in ns
[window."A>Y"]
tt_025C_0v50 = 100
