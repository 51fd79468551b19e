# ts_buf with a first slot for the supply search; the netlist is the characteriser case's
name = "ts_buf"
sites = 4
function = "Z = A"
ports = "A EN VGND VPWR Z"

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "EN"
direction = "input"

[[pin]]
name = "Z"
direction = "output"
function = "A"
three_state = "!EN"

[[pin]]
name = "VPWR"
direction = "inout"
use = "power"

[[pin]]
name = "VGND"
direction = "inout"
use = "ground"

# the first slot of the supply search, in ns
[window."A>Z"]
tt_025C_0v50 = 1000

[window."EN>Z"]
tt_025C_0v50 = 1000
