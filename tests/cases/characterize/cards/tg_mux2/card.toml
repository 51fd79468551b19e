# tg_mux2: a transmission-gate 2:1 mux for tests of the characteriser, with A0 and A1 as pass inputs
name = "tg_mux2"
sites = 6
function = "Y = (A0&!S)|(A1&S)"
ports = "A0 A1 S VGND VPWR Y"

[[pin]]
name = "A0"
direction = "input"

[[pin]]
name = "A1"
direction = "input"

[[pin]]
name = "S"
direction = "input"

[[pin]]
name = "Y"
direction = "output"
function = "(A0&!S)|(A1&S)"

[[pin]]
name = "VPWR"
direction = "inout"
use = "power"

[[pin]]
name = "VGND"
direction = "inout"
use = "ground"
