# ts_buf: a three-state buffer for tests of the characteriser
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
