# held: Y names B but never follows it
name = "held"
sites = 3
function = "Y = (A&B)|(A&!B)"
ports = "A B VGND VPWR Y"

[[pin]]
name = "A"
direction = "input"

[[pin]]
name = "B"
direction = "input"

[[pin]]
name = "Y"
direction = "output"
function = "(A&B)|(A&!B)"

[[pin]]
name = "VPWR"
direction = "inout"
use = "power"

[[pin]]
name = "VGND"
direction = "inout"
use = "ground"
