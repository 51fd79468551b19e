# ts_buf_garbled: ts_buf with its three-state function left open
name = "ts_buf_garbled"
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
three_state = "!(EN"

[[pin]]
name = "VPWR"
direction = "inout"
use = "power"

[[pin]]
name = "VGND"
direction = "inout"
use = "ground"
