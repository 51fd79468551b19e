# ts_buf_unknown_enable: ts_buf disabled by a pin it does not have
name = "ts_buf_unknown_enable"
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
three_state = "!OE"

[[pin]]
name = "VPWR"
direction = "inout"
use = "power"

[[pin]]
name = "VGND"
direction = "inout"
use = "ground"
